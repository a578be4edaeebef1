import json

import pytest

from model import bench, duty, fit

# the load step's and the wake deck's figures of a run at tt, transistors and model
TRANSISTORS = {"before": 1.2010, "lowest": 1.1694, "undershoot_mv": 31.585}
MODEL = {"before": 1.2016, "lowest": 1.1690, "undershoot_mv": 32.567}
TRANSISTOR_WAKE = {"inrush_ma": 3.0391, "wake_us": 4.4365}
MODEL_WAKE = {"inrush_ma": 2.7399, "wake_us": 3.3883}


def test_wake_error_against_the_transistors():
    figures = bench.compared(TRANSISTORS, MODEL, TRANSISTOR_WAKE, MODEL_WAKE)

    # (3.3883 - 4.4365) / 4.4365: the model wakes 23.63 % early, and the row reads its size
    assert figures["wake_error_signed_pct"] == pytest.approx(-23.6267, abs=1e-3)
    assert figures["wake_error_pct"] == pytest.approx(23.6267, abs=1e-3)
    assert figures["model_wake_us"] == 3.3883
    assert figures["transistor_wake_us"] == 4.4365


def test_wake_error_of_a_model_that_wakes_late():
    # (4.48 - 4.07) / 4.07, positive, so that a sign dropped before abs shows in the signed figure
    figures = bench.compared(TRANSISTORS, MODEL, {"inrush_ma": 2.9, "wake_us": 4.07}, {"inrush_ma": 2.7, "wake_us": 4.48})
    assert figures["wake_error_signed_pct"] == pytest.approx(10.0737, abs=1e-3)
    assert figures["wake_error_pct"] == pytest.approx(10.0737, abs=1e-3)


def test_wake_error_with_model_and_transistors_swapped_differs():
    # exchanged, the same two wake times read 30.94 %, which the row must not be given
    swapped = bench.compared(MODEL, TRANSISTORS, MODEL_WAKE, TRANSISTOR_WAKE)
    assert swapped["wake_error_pct"] == pytest.approx(30.9358, abs=1e-3)
    assert swapped["model_wake_us"] == 4.4365
    assert bench.compared(TRANSISTORS, MODEL, TRANSISTOR_WAKE, MODEL_WAKE)["wake_error_pct"] != pytest.approx(
        swapped["wake_error_pct"], rel=0.01)


def test_undershoot_error_against_the_transistors():
    figures = bench.compared(TRANSISTORS, MODEL, TRANSISTOR_WAKE, MODEL_WAKE)
    assert figures["undershoot_error_pct"] == pytest.approx(3.1091, abs=1e-3)
    assert figures["undershoot_error_signed_pct"] == pytest.approx(3.1091, abs=1e-3)
    assert figures["model_vout_v"] == 1.2016
    assert figures["transistor_vout_v"] == 1.2010
    assert figures["model_inrush_ma"] == 2.7399
    assert figures["transistor_inrush_ma"] == 3.0391

    # exchanged, 0.982 mV over 32.567 mV
    swapped = bench.compared(MODEL, TRANSISTORS, MODEL_WAKE, TRANSISTOR_WAKE)
    assert swapped["undershoot_error_signed_pct"] == pytest.approx(-3.0153, abs=1e-3)


@pytest.mark.parametrize("missing", ["transistors", "model", "both"])
def test_missing_wake_time_gives_no_wake_error(missing):
    transistor_wake = dict(TRANSISTOR_WAKE, wake_us=None) if missing in ("transistors", "both") else TRANSISTOR_WAKE
    model_wake = dict(MODEL_WAKE, wake_us=None) if missing in ("model", "both") else MODEL_WAKE
    figures = bench.compared(TRANSISTORS, MODEL, transistor_wake, model_wake)
    assert "wake_error_pct" not in figures
    assert "wake_error_signed_pct" not in figures
    assert ("transistor_wake_us" in figures) == (missing == "model")
    assert ("model_wake_us" in figures) == (missing == "transistors")

    # the undershoot is still compared
    assert figures["undershoot_error_pct"] == pytest.approx(3.1091, abs=1e-3)


def test_transistors_without_an_undershoot_fail():
    with pytest.raises(fit.FitError):
        bench.compared(dict(TRANSISTORS, undershoot_mv=0.0), MODEL, TRANSISTOR_WAKE, MODEL_WAKE)


def printed(monkeypatch, capsys, figures):
    monkeypatch.setattr(bench, "environment", lambda: {})
    monkeypatch.setattr(bench, "run", lambda corner: ({"pass_k": 0.88}, figures))
    code = bench.main()
    return code, capsys.readouterr().out.splitlines()


def test_bench_prints_the_wake_error(monkeypatch, capsys):
    code, lines = printed(monkeypatch, capsys, bench.compared(TRANSISTORS, MODEL, TRANSISTOR_WAKE, MODEL_WAKE))
    assert code == 0
    assert "wake_error_pct = 23.6267" in lines
    assert "wake_error_signed_pct = -23.6267" in lines
    assert "model_wake_us = 3.3883" in lines
    assert "transistor_wake_us = 4.4365" in lines


def test_bench_prints_no_wake_error_without_a_wake_time(monkeypatch, capsys):
    figures = bench.compared(TRANSISTORS, MODEL, dict(TRANSISTOR_WAKE, wake_us=None), MODEL_WAKE)
    code, lines = printed(monkeypatch, capsys, figures)
    assert code == 0
    assert not [line for line in lines if line.startswith(("wake_error", "transistor_wake_us"))]
    assert "model_wake_us = 3.3883" in lines


def test_bench_whose_comparison_cannot_run_fails(monkeypatch, capsys):
    def failing(corner):
        return {}, bench.compared(dict(TRANSISTORS, undershoot_mv=0.0), MODEL, TRANSISTOR_WAKE, MODEL_WAKE)
    monkeypatch.setattr(bench, "environment", lambda: {})
    monkeypatch.setattr(bench, "run", failing)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "model bench failed" in captured.err
    assert "wake_error_pct" not in captured.out


def test_model_bench_row_holds_the_wake_error():
    text = (bench.ROOT / "signoff" / "ldo.toml").read_text()
    row = text.split('name = "model_wake_error"')[1].split("[[")[0]
    assert 'figure = "model.wake_error_pct"' in row
    assert "max = 15\n" in row
    assert 'unit = "%"' in row


# the duty record's check against the transistors

def measured_set(wakes, lowest=(1.16, 1.16), highest=(1.23, 1.23), seconds=61.0):
    """A set's measured cycles as duty.measure_set gives them, with the wakes, extremes and no exit."""
    spans = [{"entry": 1e-6, "lowest": low, "highest": high,
              "exit": None if REGULATED_LOW <= low and high <= REGULATED_HIGH else 21e-6}
             for low, high in zip(lowest, highest)]
    return {"wake": list(wakes), "error": [1e-3] * len(wakes), "span": spans, "supply_awake": 1e-3,
            "supply_asleep": 1e-7, "supply_whole": 2e-4, "seconds": seconds, "points": 6100, "supply_volts": 1.8}


REGULATED_LOW, REGULATED_HIGH = duty.REGULATED


def model_record(corner="tt", cycles=1000):
    """A model record of the corner whose first cycles wake in the times of the committed tt record."""
    def entry(wakes, lowest, highest):
        wakes = list(wakes) + [wakes[-1]] * (cycles - len(wakes))
        return {"wake_us": {"cycles": wakes}, "lowest_after_wake_v": {"cycles": [lowest] * cycles},
                "highest_after_wake_v": {"cycles": [highest] * cycles}}
    return {
        "corner": corner,
        "cycles": cycles,
        "sets": {"high_speed": entry([3.3304, 3.4059], 1.1544, 1.2368),
                 "low_power": entry([4.2629, 4.3167], 1.1582, 1.2639)},
        "failures": [{"set": "low_power", "cycle": cycle, "kind": "left 1.15 to 1.25 V after the wake",
                      "left_at_us": 21.024, "lowest_v": 1.1659, "highest_v": 1.2639} for cycle in range(cycles)],
    }


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    """The model bench's folder with the corner's header and cells, and duty's runs replaced by measured_set."""
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.setattr(duty, "MODEL_RUNS", tmp_path / "model")
    calls = []

    def run_set(files, name, settings, work, cycles, timing=duty.TIMING, deck=duty.deck_text):
        calls.append({"name": name, "cycles": cycles, "deck": deck(files, settings, cycles, timing)})
        if name == "high_speed":
            return measured_set([4.4365e-6, 4.4390e-6])
        return measured_set([5.72e-6, 5.55e-6], lowest=(1.1402, 1.1410), highest=(1.2381, 1.2377))
    monkeypatch.setattr(duty, "run_set", run_set)
    return tmp_path, calls


def test_transistor_deck_holds_the_netlists_and_no_model(tmp_path):
    files = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "top_level": duty.TOP_LEVEL}
    text = duty.transistor_deck_text(files, duty.SETS["low_power"], duty.TRANSISTOR_CYCLES)
    lines = text.splitlines()
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {duty.TOP_LEVEL}"]
    assert ".param cycles=2" in lines
    assert "xdut vin 0 vref en mode vout ldo" in lines
    assert "pre_osdi" not in text
    assert "ldo_model" not in text

    # the model's deck is the same deck, with the model card and its compiled model in place of the netlists
    model_files = {"header": "header.spice", "card": "ldo_model.spice", "osdi": "ldo.osdi"}
    model_lines = duty.deck_text(model_files, duty.SETS["low_power"], duty.TRANSISTOR_CYCLES).splitlines()
    assert [line for line in model_lines if not line.startswith((".include", "pre_osdi"))] == \
        [line for line in lines if not line.startswith(".include")]


def test_wake_differences_in_both_orders():
    assert duty.wake_differences([4.2629, 4.3167], [5.72, 5.55]) == [-25.47, -22.22]
    assert duty.wake_differences([5.72, 5.55], [4.2629, 4.3167]) == [34.18, 28.57]
    assert duty.wake_differences([None, 4.0], [4.0, None]) == [None, None]


def test_transistor_check_beside_the_model_record(bench_folder):
    tmp_path, calls = bench_folder
    record_folder = tmp_path / "record"
    record_folder.mkdir()
    (record_folder / "tt.json").write_text(json.dumps(model_record()))
    record = duty.check_transistors("tt", work=tmp_path / "work", record_folder=record_folder)

    # two cycles of each set, on the transistors' deck
    assert [(call["name"], call["cycles"]) for call in calls] == [("high_speed", 2), ("low_power", 2)]
    assert all("pre_osdi" not in call["deck"] for call in calls)

    # the transistors' wakes and extremes, the model's same cycles, and the model against them
    low_power = record["sets"]["low_power"]
    assert low_power["wake_us"]["cycles"] == [5.72, 5.55]
    assert low_power["model"]["wake_us"] == [4.2629, 4.3167]
    assert low_power["model_against_transistors_pct"] == [-25.47, -22.22]
    assert record["sets"]["high_speed"]["model_against_transistors_pct"] == [-24.93, -23.27]

    # the transistors' band failures are theirs, 1.1402 V after the wake; the model's stay beside them
    assert [(failure["set"], failure["cycle"], failure["kind"]) for failure in record["failures"]] == [
        ("low_power", 0, "wake over 5 us"), ("low_power", 0, "left 1.15 to 1.25 V after the wake"),
        ("low_power", 1, "wake over 5 us"), ("low_power", 1, "left 1.15 to 1.25 V after the wake")]
    assert record["failures"][1]["lowest_v"] == 1.1402
    assert [failure["cycle"] for failure in low_power["model"]["failures"]] == [0, 1]

    written = json.loads((record_folder / "tt_transistors.json").read_text())
    assert written["sets"]["low_power"]["wake_us"]["cycles"] == [5.72, 5.55]
    text = (record_folder / "tt_transistors.md").read_text()
    assert "| low_power | 0 | 5.72 | 4.2629 | -25.47 | 1.1402 | 1.2381 | 1.1582 | 1.2639 | 61.0 |" in text
    assert "Failures on the transistors: 4." in text
    assert "Failures of the model in the same cycles: 2." in text


@pytest.mark.parametrize("record, message", [
    (None, "no model record"),
    (model_record(corner="ss_cold"), "not tt"),
    (model_record(cycles=1), "fewer than 2"),
    ({"corner": "tt", "cycles": 1000, "sets": {}, "failures": []}, "lacks"),
])
def test_transistor_check_without_a_model_record_fails(bench_folder, record, message):
    tmp_path, _ = bench_folder
    record_folder = tmp_path / "record"
    record_folder.mkdir()
    if record is not None:
        (record_folder / "tt.json").write_text(json.dumps(record))
    with pytest.raises(duty.MeasureError, match=message):
        duty.check_transistors("tt", work=tmp_path / "work", record_folder=record_folder)


def test_transistor_check_without_the_bench_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(duty, "MODEL_RUNS", tmp_path)
    with pytest.raises(duty.MeasureError, match="cells.spice"):
        duty.transistor_files("tt")
    assert duty.main(["tt", "--transistors"]) == 1
