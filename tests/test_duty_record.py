import functools
import json
import math
import shutil
import struct
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from model import duty
from sizing import ngspice

CASES = Path(__file__).parent / "cases" / "duty_record"
TAU = 0.5e-6
WAKE = TAU * math.log(50)

# the timing and set of good.sp, whose output settles at 1.21 V
CASE_TIMING = {"period": 40e-6, "on_time": 20e-6, "first_wake": 5e-6, "load_lead": 2e-6, "mode_lead": 1e-6}
CASE_SETTINGS = dict(duty.SETS["high_speed"], load_step=12e-6, mode_fall=20e-6)
CASE_FILES = {"header": "header.spice", "card": "ldo_model.spice", "osdi": "ldo.osdi"}


@functools.lru_cache(maxsize=None)
def good_raw():
    """good.sp's binary output, simulated once per test run, since waveforms are not committed."""
    folder = Path(tempfile.mkdtemp(prefix="duty_record_case_"))
    shutil.copy(CASES / "good.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "good.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                   stderr=subprocess.STDOUT, check=True)
    path = folder / "duty.raw"
    if not path.is_file():
        raise RuntimeError("ngspice wrote no duty.raw for good.sp")
    return path


def settling(time, start, final, tau=TAU):
    """An output at zero until start, then settling exponentially to final."""
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def cycles(count, tau=TAU, final=1.21, timing=duty.TIMING):
    """en, the output and the supply current of count cycles on a 10 ns grid; the output falls 0.1 us after en."""
    starts = duty.cycle_starts(count, timing)
    time = np.arange(0, starts[-1] + timing["period"] + 1e-9, 10e-9)
    en = np.zeros_like(time)
    vout = np.zeros_like(time)
    supply = np.full_like(time, 1e-6)
    for start in starts:
        rise = start + timing["load_lead"]
        fall = rise + timing["on_time"]
        awake = (time >= rise) & (time < fall)
        en[awake] = 1.8
        supply[awake] = 1e-3
        held = (time >= rise) & (time < fall + 0.1e-6)
        vout[held] = settling(time[held], rise, final, tau)
    return time, en, vout, supply


def with_bump(time, vout, start, height, width=1e-6):
    """The output with a triangle of height added from start, as a load step leaves it."""
    return vout + height * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)


def test_wake_of_an_exponential_is_its_time_constant_times_ln_50():
    time = np.arange(0, 40e-6, 10e-9)
    vout = settling(time, 5e-6, 1.2)
    wake, settled = duty.wake_time(time, vout, 5e-6, 25e-6, 30e-6)
    assert settled == pytest.approx(1.2, abs=1e-6)
    assert wake == pytest.approx(WAKE, rel=0.005, abs=0)

    # twice the time constant gives twice the wake
    doubled, _ = duty.wake_time(time, settling(time, 5e-6, 1.2, 2 * TAU), 5e-6, 25e-6, 30e-6)
    assert doubled == pytest.approx(2 * WAKE, rel=0.005, abs=0)


def test_wake_after_an_overshoot_counts_its_last_entry_from_above():
    # up to 1.3 V at 1 us, back down to 1.2 V at 3 us, so 1.224 V is crossed at 2.52 us
    time = np.arange(0, 20e-6, 10e-9)
    vout = np.interp(time, [0, 1e-6, 3e-6, 20e-6], [0, 1.3, 1.2, 1.2])
    wake, _ = duty.wake_time(time, vout, 0, 10e-6, 15e-6)
    assert wake == pytest.approx(2.52e-6, rel=0.002, abs=0)


def test_wake_is_none_without_a_regulated_output():
    time = np.arange(0, 40e-6, 10e-9)
    for final in (1.1, 1.3):
        wake, settled = duty.wake_time(time, settling(time, 5e-6, final), 5e-6, 25e-6, 30e-6)
        assert wake is None
        assert settled == pytest.approx(final, abs=1e-6)


def test_wake_is_none_when_the_output_still_moves_at_the_window_end():
    # averages 1.2 V over the window but ends it at 1.25 V
    time = np.arange(0, 40e-6, 10e-9)
    vout = np.interp(time, [0, 5e-6, 25e-6, 30e-6], [0, 0, 1.15, 1.25])
    wake, settled = duty.wake_time(time, vout, 5e-6, 25e-6, 30e-6)
    assert settled == pytest.approx(1.2, abs=1e-6)
    assert wake is None


@pytest.mark.parametrize("first, second", [(1.23, 1.16), (1.16, 1.23)])
def test_settled_error_is_the_larger_deviation_in_either_order(first, second):
    time = np.arange(0, 10e-6, 10e-9)
    vout = np.where(time < 5e-6, first, second)
    assert duty.settled_error(time, vout, 0, 9e-6) == pytest.approx(0.04, rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [[2.0, None, 3.0], [3.0, None, 2.0]])
def test_worst_and_least_in_either_order(values):
    assert duty.worst(values) == 3.0
    assert duty.least(values) == 2.0
    assert duty.worst([None, None]) is None


def test_measured_cycles_of_a_known_signal():
    time, en, vout, supply = cycles(3)
    measured = duty.measure_set(time, en, vout, supply, 1.8, duty.SETS["high_speed"], 3)
    assert measured["wake"] == pytest.approx([WAKE] * 3, rel=0.005, abs=0)
    assert measured["error"] == pytest.approx([0.01] * 3, rel=0.01, abs=0)
    assert measured["supply_awake"] == pytest.approx(1e-3, rel=1e-3, abs=0)
    assert measured["supply_asleep"] == pytest.approx(1e-6, rel=0.01, abs=0)
    assert measured["supply_whole"] == pytest.approx((60e-6 * 1e-3 + 240e-6 * 1e-6) / 300e-6, rel=0.01, abs=0)


def test_measured_cycles_start_at_the_rising_edge():
    # an inverted en swaps the edges, which must not pass for a wake
    time, en, vout, supply = cycles(3)
    with pytest.raises(duty.MeasureError):
        duty.measure_set(time, 1.8 - en, vout, supply, 1.8, duty.SETS["high_speed"], 3)


def test_measured_cycles_need_every_cycle():
    time, en, vout, supply = cycles(3)
    with pytest.raises(duty.MeasureError, match="not 4"):
        duty.measure_set(time, en, vout, supply, 1.8, duty.SETS["high_speed"], 4)


def test_failures_list_every_slow_wake_missing_wake_and_large_error():
    time, en, vout, supply = cycles(2, tau=1.5e-6)
    measured = duty.measure_set(time, en, vout, supply, 1.8, duty.SETS["high_speed"], 2)
    measured["wake"][0] = None
    measured["error"][1] = 0.051
    kinds = [(failure["cycle"], failure["kind"]) for failure in duty.failures_of("high_speed", measured)]
    assert kinds == [(0, "no regulated wake"), (1, "wake over 5 us"), (1, "settled error over 50 mV")]

    # within both limits nothing fails
    span = {"entry": 1.5e-6, "lowest": 1.15, "highest": 1.25, "exit": None}
    measured = {"wake": [4.99e-6], "error": [0.0499], "span": [span]}
    assert duty.failures_of("high_speed", measured) == []


def test_regulated_span_of_a_settling_output():
    # 1.21 V through 0.5 us enters 1.15 V at 0.5 us ln(1.21 / 0.06) and never leaves
    time = np.arange(0, 40e-6, 10e-9)
    span = duty.regulated_span(time, settling(time, 5e-6, 1.21), 5e-6, 30e-6)
    assert span["entry"] - 5e-6 == pytest.approx(TAU * math.log(1.21 / 0.06), rel=0.002, abs=0)
    assert span["exit"] is None
    assert span["lowest"] == pytest.approx(1.15, abs=0.002)
    assert span["highest"] == pytest.approx(1.21, abs=1e-6)


@pytest.mark.parametrize("height, edge", [(0.09, 1.25), (-0.09, 1.15)])
def test_regulated_span_that_leaves_above_or_below(height, edge):
    # a 1 us triangle of 90 mV from 15 us crosses its edge 0.5 us (0.05 / 0.09) after it starts
    time = np.arange(0, 40e-6, 10e-9)
    vout = with_bump(time, settling(time, 5e-6, 1.2), 15e-6, height)
    span = duty.regulated_span(time, vout, 5e-6, 30e-6)
    assert span["exit"] == pytest.approx(15e-6 + 0.5e-6 * 0.05 / 0.09, abs=2e-9)
    assert (span["highest"] if height > 0 else span["lowest"]) == pytest.approx(1.2 + height, abs=1e-4)
    assert np.interp(span["exit"], time, vout) == pytest.approx(edge, rel=0, abs=1e-4)


def test_regulated_span_counts_an_overshoot_of_the_wake():
    # up to 1.3 V at 1 us: it enters at 1.15 V on the way up and leaves at 1.25 V
    time = np.arange(0, 20e-6, 10e-9)
    vout = np.interp(time, [0, 1e-6, 3e-6, 20e-6], [0, 1.3, 1.2, 1.2])
    span = duty.regulated_span(time, vout, 0, 15e-6)
    assert span["entry"] == pytest.approx(1e-6 * 1.15 / 1.3, abs=2e-9)
    assert span["exit"] == pytest.approx(1e-6 * 1.25 / 1.3, abs=2e-9)
    assert span["highest"] == pytest.approx(1.3, abs=1e-6)


def test_regulated_span_from_above_enters_at_the_upper_edge():
    time = np.arange(0, 20e-6, 10e-9)
    vout = np.interp(time, [0, 2e-6, 20e-6], [1.3, 1.2, 1.2])
    span = duty.regulated_span(time, vout, 0, 15e-6)
    assert span["entry"] == pytest.approx(1e-6, abs=2e-9)
    assert span["exit"] is None
    assert span["highest"] == pytest.approx(1.25, abs=0.001)


def test_cycle_that_leaves_the_band_once_is_a_failure_with_its_figures():
    # cycle 1 rises to 1.30 V at 40 us after en, inside its on-phase but outside the old windows
    time, en, vout, supply = cycles(3)
    rise = duty.cycle_starts(3)[1] + duty.TIMING["load_lead"]
    vout = with_bump(time, vout, rise + 40e-6, 0.09)
    measured = duty.measure_set(time, en, vout, supply, 1.8, duty.SETS["high_speed"], 3)
    failures = duty.failures_of("high_speed", measured)
    assert [(failure["cycle"], failure["kind"]) for failure in failures] == [(1, "left 1.15 to 1.25 V after the wake")]
    assert failures[0]["highest_v"] == pytest.approx(1.30, abs=1e-3)
    assert failures[0]["left_at_us"] == pytest.approx(40 + 0.5 * 0.04 / 0.09, abs=0.01)

    # its settled error and wake, read in their windows, do not see it
    assert measured["error"][1] == pytest.approx(0.01, rel=0.01, abs=0)
    assert measured["wake"][1] == pytest.approx(WAKE, rel=0.005, abs=0)


def test_cycles_that_never_enter_the_band_fail_every_one():
    time, en, vout, supply = cycles(2, final=1.1)
    measured = duty.measure_set(time, en, vout, supply, 1.8, duty.SETS["high_speed"], 2)
    failures = duty.failures_of("high_speed", measured)
    never = [failure for failure in failures if failure["kind"] == "never within 1.15 to 1.25 V while en is high"]
    assert [failure["cycle"] for failure in never] == [0, 1]
    assert never[0]["highest_v"] == pytest.approx(1.1, abs=1e-4)
    assert never[0]["lowest_v"] == pytest.approx(0.0, abs=1e-3)


def test_band_failures_stay_in_the_record(tmp_path, monkeypatch):
    folder = tmp_path / "model" / "tt"
    (folder / "osdi").mkdir(parents=True)
    for name in ("header.spice", "ldo_model.spice", "osdi/ldo.osdi"):
        (folder / name).write_text("")
    (folder / "model_parameters.json").write_text(json.dumps({"corner": "tt", "parameters": {"pass_k": 10.0}}))
    monkeypatch.setattr(duty, "MODEL_RUNS", tmp_path / "model")

    def leaving_set(files, name, settings, folder, count, timing=duty.TIMING):
        time, en, vout, supply = cycles(count)
        rise = duty.cycle_starts(count)[0] + duty.TIMING["load_lead"]
        vout = with_bump(time, vout, rise + 40e-6, 0.09)
        measured = duty.measure_set(time, en, vout, supply, 1.8, settings, count)
        measured.update({"seconds": 1.0, "points": len(time), "supply_volts": 1.8})
        return measured
    monkeypatch.setattr(duty, "run_set", leaving_set)

    record = duty.record_corner("tt", 2, tmp_path / "work", tmp_path / "record")
    assert record["failure_count"] == 2
    assert [(failure["set"], failure["cycle"]) for failure in record["failures"]] == [("high_speed", 0), ("low_power", 0)]
    assert record["sets"]["high_speed"]["highest_after_wake_v"]["max"] == pytest.approx(1.30, abs=1e-3)
    written = json.loads((tmp_path / "record" / "tt.json").read_text())
    assert written["failures"][0]["highest_v"] == pytest.approx(1.30, abs=1e-3)
    text = (tmp_path / "record" / "tt.md").read_text()
    assert "Failures: 2." in text
    line = next(line for line in text.splitlines() if line.startswith("- high_speed, cycle 0:"))
    assert line.startswith("- high_speed, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 40.2")
    assert line.endswith("highest_v 1.3)")


def test_raw_file_of_ngspice_is_read():
    time, en, vout, current = duty.read_raw(good_raw(), reported_points=880)
    assert len(time) == len(en) == len(vout) == len(current) == 880
    assert np.max(vout) == pytest.approx(1.21, abs=1e-3)
    assert np.all(np.diff(time) > 0)


def written(tmp_path, data):
    path = tmp_path / "duty.raw"
    path.write_bytes(data)
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 880", b"No. Points: 88O", "counts"),
        (b"No. Points: 880", b"No. Points: 879", "bytes"),
        (b"\tv(vout)\t", b"\tv(vfb)\t", "holds"),
        (b"Flags: real", b"Flags: complex", "not real"),
        (b"Binary:\n", b"Values:\n", "no binary"),
    ],
)
def test_garbled_raw_header_raises(tmp_path, old, new, message):
    good = (good_raw()).read_bytes()
    with pytest.raises(duty.MeasureError, match=message):
        duty.read_raw(written(tmp_path, good.replace(old, new)))


def test_cut_raw_file_raises(tmp_path):
    good = (good_raw()).read_bytes()
    with pytest.raises(duty.MeasureError, match="bytes"):
        duty.read_raw(written(tmp_path, good[:-100]))


def test_raw_file_with_nan_raises(tmp_path):
    data = bytearray((good_raw()).read_bytes())
    output = data.index(b"Binary:\n") + len(b"Binary:\n") + (400 * 4 + 2) * 8
    data[output:output + 8] = struct.pack("<d", float("nan"))
    with pytest.raises(duty.MeasureError, match="not finite"):
        duty.read_raw(written(tmp_path, bytes(data)))


def test_missing_raw_file_and_wrong_point_count_raise(tmp_path):
    with pytest.raises(duty.MeasureError, match="missing"):
        duty.read_raw(tmp_path / "duty.raw")
    with pytest.raises(duty.MeasureError, match="reported"):
        duty.read_raw(good_raw(), reported_points=881)


def fake_ngspice(log, raw=True):
    def run(text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        if raw:
            shutil.copy(good_raw(), folder / duty.RAW_FILE)
        return 0, (CASES / log).read_text()
    return run


def test_set_run_measures_the_raw_file(tmp_path, monkeypatch):
    monkeypatch.setattr(duty.ngspice, "run", fake_ngspice("good.log"))
    measured = duty.run_set(CASE_FILES, "high_speed", CASE_SETTINGS, tmp_path, 2, CASE_TIMING)
    assert measured["wake"] == pytest.approx([WAKE] * 2, rel=0.01, abs=0)
    assert measured["error"] == pytest.approx([0.01] * 2, rel=0.01, abs=0)
    assert measured["supply_awake"] == pytest.approx(1.001e-3, rel=0.002, abs=0)

    # the falling edge's last 5 ns, from 0.5 mA down, add 1.25 pC to the 18 us of sleep
    assert measured["supply_asleep"] == pytest.approx(1e-6 + 1.25e-12 / 17.995e-6, rel=0.002, abs=0)
    assert not (tmp_path / duty.RAW_FILE).exists()


def test_set_run_with_a_garbled_log_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(duty.ngspice, "run", fake_ngspice("garbled.log"))
    with pytest.raises(ngspice.OutputError, match="garbled"):
        duty.run_set(CASE_FILES, "high_speed", CASE_SETTINGS, tmp_path, 2, CASE_TIMING)


def test_set_run_without_raw_file_or_end_marker_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(duty.ngspice, "run", fake_ngspice("good.log", raw=False))
    with pytest.raises(duty.MeasureError, match="missing"):
        duty.run_set(CASE_FILES, "high_speed", CASE_SETTINGS, tmp_path, 2, CASE_TIMING)
    monkeypatch.setattr(duty.ngspice, "run", fake_ngspice("truncated.log"))
    with pytest.raises(ngspice.OutputError, match="truncated"):
        duty.run_set(CASE_FILES, "high_speed", CASE_SETTINGS, tmp_path, 2, CASE_TIMING)


def test_failed_simulation_is_a_recorded_failure(tmp_path, monkeypatch):
    folder = tmp_path / "model" / "tt"
    (folder / "osdi").mkdir(parents=True)
    for name in ("header.spice", "ldo_model.spice", "osdi/ldo.osdi"):
        (folder / name).write_text("")
    (folder / "model_parameters.json").write_text(json.dumps({"corner": "tt", "parameters": {"pass_k": 10.0}}))
    monkeypatch.setattr(duty, "MODEL_RUNS", tmp_path / "model")
    monkeypatch.setattr(duty.ngspice, "run", fake_ngspice("aborted.log"))

    record = duty.record_corner("tt", 2, tmp_path / "work", tmp_path / "record")
    assert record["failure_count"] == 2
    assert [failure["kind"] for failure in record["failures"]] == ["simulation failed"] * 2
    assert "Timestep too small" in record["sets"]["low_power"]["simulation_failed"]
    assert record["model_parameters"] == {"pass_k": 10.0}
    assert "Failures: 2." in (tmp_path / "record" / "tt.md").read_text()


def test_missing_model_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(duty, "MODEL_RUNS", tmp_path)
    assert duty.main(["tt"]) == 1


def test_deck_loads_the_model_first_and_fixes_the_counts():
    lines = duty.deck_text(CASE_FILES, duty.SETS["low_power"], duty.CYCLES).splitlines()
    assert lines[lines.index(".control") + 1] == "pre_osdi ldo.osdi"
    assert ".param cycles=1000" in lines
    assert ".param period=0.0003" in lines


def test_record_text_keeps_each_list_of_numbers_on_one_line():
    record = {"corner": "tt", "commands": ["make duty-record"], "wake_us": {"cycles": [2.2, None, 2.3]}}
    text = duty.record_text(record)
    assert json.loads(text) == record
    assert '"cycles": [2.2, null, 2.3]' in text
