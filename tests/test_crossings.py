import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "runs/crossings/run.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

OUTPUT = (ROOT / "tests/cases/crossings/current_limit.txt").read_text()
WINDOW = {"name": "trip_window_mismatch", "figure": "current_limit.trip_ma", "min": 3.0, "max": 5.0, "samples": 20}


def test_nominal_figure_above_the_window_is_listed():
    misses = crossings.nominal_misses([WINDOW], "current_limit", "ss_cold_passives_low", OUTPUT)
    assert misses == ["row trip_window_mismatch, nominal trip_ma 5.2402 outside 3.0 to 5.0 at ss_cold_passives_low"]


@pytest.mark.parametrize("low, high, missed", [(5.3, 6.0, True), (3.0, 5.3, False), (5.24, 5.25, False)])
def test_window_is_checked_on_both_sides(low, high, missed):
    row = {**WINDOW, "min": low, "max": high}
    assert bool(crossings.nominal_misses([row], "current_limit", "ss_cold_passives_low", OUTPUT)) is missed


def test_other_benches_are_left_alone():
    assert crossings.nominal_misses([WINDOW], "wake", "ss_cold_passives_low", OUTPUT) == []


def test_each_point_of_a_row_is_checked():
    row = {"name": "vout_low_mismatch", "figure": "regulation.vout_min_v", "min": 1.15, "samples": 20}
    output = ("regulation ff_hot vdd=1.6: vout_min_v=1.2009, vout_max_v=1.2029\n"
              "regulation ff_hot vdd=1.95: vout_min_v=1.1400, vout_max_v=1.2030\n")
    assert crossings.nominal_misses([row], "regulation", "ff_hot", output) == [
        "row vout_low_mismatch, nominal vout_min_v 1.14 outside 1.15 to  at ff_hot vdd=1.95"]


@pytest.mark.parametrize("output", ["", OUTPUT.replace("trip_ma=5.2402", "trip_ma=5.2.4"), OUTPUT.replace("trip_ma", "trip")])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(ValueError):
        crossings.nominal_misses([WINDOW], "current_limit", "ss_cold_passives_low", output)


def test_the_sign_off_files_hold_sampled_rows():
    names = {row["name"] for row in crossings.sampled_rows()}
    assert {"trip_window_mismatch", "vout_low_mismatch", "gate_boost_idle"} <= names
