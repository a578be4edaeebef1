import pytest

from model import bench


# the model is compiled once for every test that simulates it
@pytest.fixture(scope="session")
def compiled_model(tmp_path_factory):
    return bench.compile_model(tmp_path_factory.mktemp("osdi"))
