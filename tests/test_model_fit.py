import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from sizing import ngspice

CASES = Path(__file__).parent / "cases" / "model"
THERMAL = fit.thermal_voltage(27)
PASS = {"pass_k": 10.0, "pass_threshold": 1.1, "pass_slope": 2.5}


def synthetic_pass_curve(source_drain, dibl=0.13, parameters=PASS):
    drive = np.linspace(0, 1.8, 361)
    current = fit.pass_current(drive, source_drain, parameters["pass_k"], parameters["pass_threshold"],
                               parameters["pass_slope"], dibl, THERMAL)
    return drive, current


def test_pass_fit_recovers_known_parameters():
    drive, current = synthetic_pass_curve(0.6)
    fitted = fit.fit_pass(drive, current, 0.6, THERMAL, dibl=0.13)
    assert fitted["pass_threshold"] == pytest.approx(1.1, abs=0.01)
    assert fitted["pass_slope"] == pytest.approx(2.5, rel=0.01)
    assert fitted["pass_k"] == pytest.approx(10.0, rel=0.1)


def test_pass_fit_tells_a_doubled_device_apart():
    drive, current = synthetic_pass_curve(0.6)
    single = fit.fit_pass(drive, current, 0.6, THERMAL, dibl=0.13)
    double = fit.fit_pass(drive, 2 * current, 0.6, THERMAL, dibl=0.13)
    at_load = np.array([0.7])
    ratio = (fit.pass_current(at_load, 0.6, double["pass_k"], double["pass_threshold"], double["pass_slope"], 0.13, THERMAL)
             / fit.pass_current(at_load, 0.6, single["pass_k"], single["pass_threshold"], single["pass_slope"], 0.13, THERMAL))
    assert ratio[0] == pytest.approx(2.0, rel=0.02)


def test_pass_fit_needs_points_in_the_load_range():
    drive, current = synthetic_pass_curve(0.6)
    with pytest.raises(fit.FitError):
        fit.fit_pass(drive, current * 1e-6, 0.6, THERMAL)


def test_dibl_recovers_its_value_and_sign():
    drive, short = synthetic_pass_curve(0.5, dibl=0.13)
    _, long = synthetic_pass_curve(0.7, dibl=0.13)
    assert fit.fit_dibl(drive, short, long, 0.5, 0.7) == pytest.approx(0.13, rel=0.02)

    # curves in the wrong order give the opposite sign
    assert fit.fit_dibl(drive, long, short, 0.5, 0.7) == pytest.approx(-0.13, rel=0.02)


def test_dibl_rejects_a_curve_that_does_not_rise():
    drive, short = synthetic_pass_curve(0.5)
    _, long = synthetic_pass_curve(0.7)
    with pytest.raises(fit.FitError):
        fit.fit_dibl(drive, short[::-1], long, 0.5, 0.7)


def test_amplifier_input_gives_gm_and_offset():
    feedback = np.arange(0.8, 1.0005, 0.001)
    tail, gm, offset = 24e-6, 270e-6, 3e-3
    current = tail * np.tanh(gm * (feedback - 0.9 - offset) / tail)
    fitted_gm, fitted_offset = fit.fit_amplifier_input(feedback, current, 0.9, tail)
    assert fitted_gm == pytest.approx(gm, rel=0.02)
    assert fitted_offset == pytest.approx(offset, abs=0.1e-3)


def test_amplifier_input_rejects_a_swapped_sign():
    feedback = np.arange(0.8, 1.0005, 0.001)
    current = -24e-6 * np.tanh(270e-6 * (feedback - 0.9) / 24e-6)
    with pytest.raises(fit.FitError):
        fit.fit_amplifier_input(feedback, current, 0.9, 24e-6)


def test_amplifier_input_needs_one_crossing():
    feedback = np.arange(0.8, 1.0005, 0.001)
    with pytest.raises(fit.FitError):
        fit.fit_amplifier_input(feedback, np.full_like(feedback, 1e-6), 0.9, 24e-6)


def test_output_resistance_and_its_sign():
    gate = np.linspace(1.0, 1.2, 101)
    current = -1e-6 - (gate - 1.1) / 330e3
    assert fit.fit_output_resistance(gate, current) == pytest.approx(330e3, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_output_resistance(gate, -current)


def test_mirror_pole_recovered():
    frequency = np.logspace(2, 8, 121)
    response = 270e-6 * fit.mirror_response(frequency, 18e6)
    assert fit.fit_mirror_pole(frequency, response) == pytest.approx(18e6, rel=0.01)
    low = 2e-6 * fit.mirror_response(frequency, 3e5)
    assert fit.fit_mirror_pole(frequency, low) == pytest.approx(3e5, rel=0.01)


def test_lag_from_a_known_exponential():
    tau = 87e-9
    time = np.linspace(0, 2e-6, 20001)
    level = 1 - np.exp(-time / tau)
    rise = float(time[np.argmax(level >= 0.9)])
    assert fit.lag_from_rise(rise) == pytest.approx(tau, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.lag_from_rise(-rise)


def test_signed_error_in_both_orders():
    assert fit.signed_error_pct(22.0, 20.0) == pytest.approx(10.0)
    assert fit.signed_error_pct(20.0, 22.0) == pytest.approx(-100 * 2 / 22)
    with pytest.raises(fit.FitError):
        fit.signed_error_pct(1.0, 0.0)


def test_read_pairs_good():
    scale, first, second = bench.read_pairs(CASES / "pairs_good.txt", 2)
    assert len(scale) == 12
    assert first[1] == pytest.approx(0.82e-3)
    assert second[1] == pytest.approx(-0.82e-6)


@pytest.mark.parametrize("name", ["pairs_garbled.txt", "pairs_cut.txt", "no_such_file.txt"])
def test_read_pairs_bad_output_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_pairs(CASES / name, 2)


def test_read_pairs_wrong_vector_count_fails():
    with pytest.raises(bench.BenchError):
        bench.read_pairs(CASES / "pairs_good.txt", 3)


def test_load_step_without_its_figure_fails():
    text = (CASES / "load_step_no_undershoot.log").read_text()
    with pytest.raises(ngspice.OutputError, match="missing"):
        ngspice.read_figures(text, 0, ["before", "lowest", "undershoot_mv"])


def test_load_step_decks_swap_only_the_regulator(tmp_path):
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    transistors, model = bench.load_step_decks(corner, tmp_path / "ldo_model.spice", tmp_path / "ldo.osdi")
    assert ".include spice/ldo.spice" not in transistors + model
    assert f".include {corner['netlist']}" in transistors
    assert f".include {corner['netlist']}" not in model
    assert f"pre_osdi {tmp_path / 'ldo.osdi'}" in model
    for deck in (transistors, model):
        assert "xdut vin 0 vref en mode vout ldo" in deck
        assert deck.count("echo end_of_figures = 1") == 1


def test_load_step_deck_without_the_top_level_include_fails(tmp_path, monkeypatch):
    changed = tmp_path / "load_step.sp"
    changed.write_text(bench.LOAD_STEP.read_text().replace(bench.TOP_LEVEL_INCLUDE, ".include other.spice"))
    monkeypatch.setattr(bench, "LOAD_STEP", changed)
    with pytest.raises(bench.BenchError):
        bench.load_step_decks({"header": "h", "netlist": "n"}, "m", "o")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_model_card_lists_every_parameter():
    card = bench.model_card({"tail_high": 24e-6, "gm_high": 270e-6})
    assert card.startswith(".model ldo_fitted ldo\n+ gm_high=0.00027\n+ tail_high=2.4e-05\n")
    assert "nregulator vin gnd vref en mode vout ldo_fitted" in card
    assert not math.isnan(float(card.split("gm_high=")[1].split()[0]))
