import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "step_margin.py"
sys.path.insert(0, str(ROOT / "benches"))

import step_margin  # noqa: E402


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout


def margin_of(stdout):
    name, value = stdout.strip().split(" = ")
    assert name == "pm_deg"
    return float(value)


def write_step(path, zeta, fn, amplitude=1.0, tau=0.0, offset=2.0e-3, height=-10e-6):
    time = np.linspace(0, 40 / fn if tau == 0 else 8 * tau, 4000)
    response = amplitude * step_margin.second_order_step(zeta, 2 * np.pi * fn, time)
    if tau:
        response += (1 - amplitude) * (1 - np.exp(-time / tau))
    np.savetxt(path, np.column_stack((1e-6 + time, offset + height * response)))


def test_second_order_relation_at_known_points():
    assert abs(step_margin.phase_margin(0.5) - 51.83) < 0.05
    assert abs(step_margin.phase_margin(1.0) - 76.35) < 0.05


def test_synthetic_step_gives_its_margin(tmp_path):
    for zeta in (0.3, 0.5, 0.8):
        path = tmp_path / f"step_{zeta}.txt"
        write_step(path, zeta, 20e6)
        code, stdout = run(path)
        assert code == 0
        assert abs(margin_of(stdout) - step_margin.phase_margin(zeta)) < 2.0


def test_margin_tells_a_factor_of_two_in_damping(tmp_path):
    write_step(tmp_path / "low.txt", 0.3, 20e6)
    write_step(tmp_path / "high.txt", 0.6, 20e6)
    low, high = margin_of(run(tmp_path / "low.txt")[1]), margin_of(run(tmp_path / "high.txt")[1])
    assert high - low > 20


def test_slow_doublet_is_not_read_as_overshoot(tmp_path):
    path = tmp_path / "doublet.txt"
    write_step(path, 0.7, 50e6, amplitude=0.75, tau=120e-9)
    code, stdout = run(path)
    assert code == 0
    assert abs(margin_of(stdout) - step_margin.phase_margin(0.7, 0.75)) < 2.0


def test_falling_step_gives_the_same_margin(tmp_path):
    write_step(tmp_path / "fall.txt", 0.5, 20e6, height=-10e-6)
    write_step(tmp_path / "rise.txt", 0.5, 20e6, height=+10e-6)
    fall, rise = margin_of(run(tmp_path / "fall.txt")[1]), margin_of(run(tmp_path / "rise.txt")[1])
    assert abs(fall - rise) < 0.5


def test_response_read_from_its_end_fails(tmp_path):
    path = tmp_path / "reversed.txt"
    write_step(path, 0.5, 20e6)
    data = np.loadtxt(path)
    np.savetxt(path, data[::-1])
    code, stdout = run(path)
    assert code != 0
    assert "pm_deg" not in stdout


def test_missing_file_fails(tmp_path):
    code, stdout = run(tmp_path / "absent.txt")
    assert code != 0
    assert "pm_deg" not in stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e-6 2e-3\n2e-6 oops\n3e-6\n")
    code, stdout = run(path)
    assert code != 0
    assert "pm_deg" not in stdout


def test_unsettled_response_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    time = np.linspace(0, 1e-6, 500)
    np.savetxt(path, np.column_stack((time, time * 1e3)))
    code, stdout = run(path)
    assert code != 0
    assert "pm_deg" not in stdout
