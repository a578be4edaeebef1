import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from sizing import ngspice

from canned import canned_corner, canned_ngspice, model_alone_deck, replace_line

CASES = Path(__file__).parent / "cases" / "model"

# the known answers of tests/cases/model/generate_limiter.py
DELAY = 1.5e-6
LAG = 0.2e-6
LIMIT = 4.5e-3 * (1 + 150 / 160e3)
DIVIDER = 160e3


def delayed_rise(delay, lag, step=1e-9, stop=5e-6):
    """A first-order rise of time constant lag that starts delay after the edge at zero."""
    time = np.arange(0, stop, step)
    return time, np.where(time > delay, 1 - np.exp(-(time - delay) / lag), 0.0)


def crossing(time, level, share):
    """First time at which level reaches share, by linear interpolation."""
    index = int(np.argmax(level >= share))
    return float(time[index - 1] + (share - level[index - 1]) * (time[index] - time[index - 1])
                 / (level[index] - level[index - 1]))


def half_and_start(time, level):
    return crossing(time, level, 0.5), crossing(time, level, fit.START_SHARE)


def test_delay_and_lag_of_a_delayed_first_order_rise():
    time, level = delayed_rise(DELAY, LAG)
    delay, lag = fit.delay_and_lag(*half_and_start(time, level))
    assert lag == pytest.approx(LAG, rel=0.01, abs=0)
    assert delay == pytest.approx(DELAY, rel=0.01, abs=0)

    # twice the time constant is read as twice, with the same delay
    time, level = delayed_rise(DELAY, 2 * LAG)
    delay, lag = fit.delay_and_lag(*half_and_start(time, level))
    assert lag == pytest.approx(2 * LAG, rel=0.01, abs=0)
    assert delay == pytest.approx(DELAY, rel=0.01, abs=0)


def test_a_lag_from_the_edge_needs_no_delay():
    time, level = delayed_rise(0.0, LAG)
    delay, lag = fit.delay_and_lag(*half_and_start(time, level))
    assert delay == pytest.approx(0, abs=0.001 * LAG)
    assert lag == pytest.approx(LAG, rel=0.01, abs=0)


def test_a_rise_faster_at_its_start_than_a_lag_keeps_its_time_to_start_share():
    # A lag that reaches 0.9 at 0.9 us is half way at 0.27 us. A rise that is half way at 0.2 us
    # would need a negative delay, so the lag alone is fitted to its 0.9 us.
    delay, lag = fit.delay_and_lag(0.2e-6, 0.9e-6)
    assert delay == 0.0
    assert lag == pytest.approx(0.9e-6 / math.log(10), rel=1e-9, abs=0)
    assert fit.share_at(0.9e-6, lag) == pytest.approx(fit.START_SHARE, rel=1e-9, abs=0)


@pytest.mark.parametrize("half, start", [(2e-6, 1e-6), (1e-6, 1e-6), (-1e-7, 1e-6)])
def test_a_rise_in_the_wrong_order_fails(half, start):
    with pytest.raises(fit.FitError):
        fit.delay_and_lag(half, start)


# the reference deck's canned run

def test_reference_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench.ngspice, "run", lambda text, folder: decks.append(text) or
                        canned_ngspice("reference", "reference.log")(text, folder))
    parameters = bench.characterise_reference(canned_corner(tmp_path))

    # the line reaches START_SHARE at the delay, and ilim's own lag follows
    assert parameters["reference_delay"] == pytest.approx(LAG, rel=1e-6, abs=0)
    assert parameters["reference_line_delay"] == pytest.approx(DELAY / math.log(10), rel=1e-6, abs=0)
    assert fit.share_at(DELAY, parameters["reference_line_delay"]) == pytest.approx(fit.START_SHARE, rel=1e-6, abs=0)

    # the deck runs through the corner's header and netlist
    assert f".include {tmp_path / 'header.spice'}" in decks[0]
    assert f".include {tmp_path / 'cells.spice'}" in decks[0]


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("reference_half = ", "reference_half = x"), ngspice.OutputError, "garbled"),
    (lambda text: text.replace("reference_start = 1.96", "reference_start = 1.9.6"), ngspice.OutputError, "garbled"),
    (lambda text: re.sub(r"reference_start = \S+\n", "", text), ngspice.OutputError, "missing"),
    (lambda text: text.replace("end_of_figures = 1\n", ""), ngspice.OutputError, "truncated"),
    (lambda text: text.replace("reference_settled = 1.05", "reference_settled = -1.05"), bench.BenchError, "no reference"),
    (lambda text: text.replace("reference_half = 1.638629436e-06", "reference_half = 2.5e-06"), fit.FitError, "does not rise"),
])
def test_reference_characterisation_of_a_garbled_or_missing_figure_fails(tmp_path, monkeypatch, change, error, message):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("reference", "reference.log", changed={"reference.log": change}))
    with pytest.raises(error, match=message):
        bench.characterise_reference(canned_corner(tmp_path))


def test_reference_deck_times_both_shares_from_en():
    text = (bench.DECKS / "reference.sp").read_text()
    assert "let half_level = 0.5 * settled" in text
    assert f"let start_level = {fit.START_SHARE} * settled" in text
    assert "let reference_half = half_up - en_rise" in text
    assert "let reference_start = start_up - en_rise" in text


# how the held current moves with the output

@pytest.mark.parametrize("foldback", [0.2, -0.25])
def test_foldback_of_a_straight_line_in_either_direction(foldback):
    volts = np.array([1.25, 0.675, 0.31, 0.1])
    currents = 4.5e-3 * (1 + foldback * (volts - 0.675))
    found, fit_error = fit.fit_foldback(volts, currents, 0.675, 4.5e-3, 1.8)
    assert found == pytest.approx(foldback, rel=1e-9, abs=0)
    assert fit_error == pytest.approx(0, abs=1e-9)


def test_foldback_error_is_the_worst_point_off_the_line():
    # 10 % more at 0.1 V alone: the line through the anchor falls by 0.32569 mA per volt, 7.2375 %
    # of 4.5 mA, and misses that point by 5.308 % (4.162 % at 1.25 V, 2.642 % at 0.31 V)
    volts = np.array([1.25, 0.675, 0.31, 0.1])
    currents = np.array([4.5e-3, 4.5e-3, 4.5e-3, 4.95e-3])
    found, fit_error = fit.fit_foldback(volts, currents, 0.675, 4.5e-3, 1.8)
    assert found == pytest.approx(-0.072375, rel=1e-4, abs=0)
    assert fit_error == pytest.approx(5.3077, rel=1e-4, abs=0)


def test_foldback_that_would_turn_the_trip_negative_fails():
    volts = np.array([1.25, 0.675, 0.31, 0.1])
    with pytest.raises(fit.FitError, match="tenth"):
        fit.fit_foldback(volts, 4.5e-3 * (1 + 1.5 * (volts - 0.675)), 0.675, 4.5e-3, 1.8)


def test_foldback_needs_a_span_of_outputs():
    with pytest.raises(fit.FitError, match="span"):
        fit.fit_foldback(np.array([0.7, 0.675, 0.65]), np.full(3, 4.5e-3), 0.675, 4.5e-3, 1.8)
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_foldback(np.array([1.2, 0.675, 0.1]), np.array([4e-3, 4.5e-3, -1e-3]), 0.675, 4.5e-3, 1.8)


def foldback_folder(tmp_path, change=None):
    """The limit case's table in the place where the limit deck's run leaves it."""
    folder = tmp_path / "limit"
    folder.mkdir(parents=True)
    text = (CASES / "limit" / "limit_foldback").read_text()
    (folder / "limit_foldback").write_text(change(text) if change else text)
    return canned_corner(tmp_path)


def test_foldback_characterisation_of_a_canned_table(tmp_path):
    parameters, fit_error = bench.characterise_foldback(foldback_folder(tmp_path), LIMIT, DIVIDER)
    assert parameters["limit_volts"] == pytest.approx(0.675, rel=1e-9, abs=0)
    assert parameters["limit_foldback"] == pytest.approx(0.2, rel=1e-5, abs=0)
    assert fit_error < 1e-4


@pytest.mark.parametrize("change, message", [
    (replace_line(2, lambda line: line.replace("e-01", "x-01", 1)), "garbled"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "3 rows"),
    (replace_line(0, lambda line: line.replace("2.50000000e+02", "3.00000000e+02")), "loads"),
    (replace_line(3, lambda line: " ".join(line.split()[:3] + ["1.2e-01"])), "25 ohm still moves"),
])
def test_foldback_characterisation_of_a_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.characterise_foldback(foldback_folder(tmp_path, change), LIMIT, DIVIDER)


def test_foldback_characterisation_without_its_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_foldback(canned_corner(tmp_path), LIMIT, DIVIDER)


def test_foldback_table_off_the_limit_fails(tmp_path):
    # the table's 150 ohm point must be the run whose current is the model's limit
    with pytest.raises(bench.BenchError, match="not the limit"):
        bench.characterise_foldback(foldback_folder(tmp_path), 1.01 * LIMIT, DIVIDER)


# the model itself

def test_model_uses_no_event_functions():
    text = bench.VERILOG_A.read_text()
    code = "\n".join(line.split("//")[0] for line in text.splitlines())
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "@"):
        assert name not in code


def model_run(osdi, folder, parameters, load_ohms, stop, measures):
    """The model alone from en rising at 1 us, with vout on a resistor, and the figures that measures print."""
    deck = model_alone_deck(osdi, parameters, load_ohms,
                            [f"tran 5n {stop}", "meas tran en_rise when v(en)=0.9 rise=1", *measures])
    returncode, output = ngspice.run(deck, folder)
    return output, returncode


def test_model_reference_follows_its_fitted_delay_and_lag(compiled_model, tmp_path):
    parameters = {"reference_line_delay": fit.lag_from_rise(DELAY), "reference_delay": LAG}
    output, returncode = model_run(compiled_model, tmp_path, parameters, 600, "5u", [
        "let reference = v(nregulator#reference_start)",
        "meas tran half_up when reference=0.5 rise=1",
        "meas tran start_up when reference=0.9 rise=1",
        "let reference_half = half_up - en_rise",
        "let reference_start = start_up - en_rise",
        "print reference_half reference_start",
    ])
    figures = ngspice.read_figures(output, returncode, ["reference_half", "reference_start"])

    # the tanh switch at the line's START_SHARE moves both by about 10 ns
    assert figures["reference_half"] == pytest.approx(DELAY + LAG * math.log(2), rel=0.02, abs=0)
    assert figures["reference_start"] == pytest.approx(DELAY + LAG * math.log(10), rel=0.02, abs=0)


@pytest.mark.parametrize("foldback, held", [(0.0, 4.5e-3), (0.2, 3.982e-3)])
def test_model_limit_waits_for_its_reference_and_then_follows_vout(compiled_model, tmp_path, foldback, held):
    # A pass device of 1 A/V2 into 25 ohm draws some 30 mA while the reference is down. Once it is up
    # the limit holds 4.5 mA at 0.675 V, and with a foldback of 0.2 per volt I = 4.5 mA (1 + 0.2
    # (25 I - 0.675 V)), 3.982 mA at 0.0996 V.
    parameters = {"reference_line_delay": fit.lag_from_rise(DELAY), "reference_delay": LAG, "pass_k": 1.0,
                  "current_limit": 4.5e-3, "limit_volts": 0.675, "limit_foldback": foldback}
    output, returncode = model_run(compiled_model, tmp_path, parameters, 25, "8u", [
        "let load = v(vout) / 25",
        "meas tran before_reference find load at=2.2u",
        "meas tran after_reference find load at=7.5u",
    ])
    figures = ngspice.read_figures(output, returncode, ["before_reference", "after_reference"])
    assert figures["before_reference"] > 5 * 4.5e-3
    assert figures["after_reference"] == pytest.approx(held, rel=0.005, abs=0)
