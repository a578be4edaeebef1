import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from sizing import ngspice

from canned import canned_corner, canned_ngspice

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
    assert fitted_gm == pytest.approx(gm, rel=0.02, abs=0)
    assert fitted_offset == pytest.approx(offset, rel=0.03, abs=0)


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
    assert fit.lag_from_rise(rise) == pytest.approx(tau, rel=0.01, abs=0)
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
    assert first[1] == pytest.approx(0.82e-3, rel=1e-6, abs=0)
    assert second[1] == pytest.approx(-0.82e-6, rel=1e-6, abs=0)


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


@pytest.mark.parametrize("deck", [bench.LOAD_STEP, bench.WAKE])
def test_paired_decks_swap_only_the_regulator(tmp_path, deck):
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    transistors, model = bench.paired_decks(deck, corner, tmp_path / "ldo_model.spice", tmp_path / "ldo.osdi")
    assert ".include spice/ldo.spice" not in transistors + model
    assert f".include {corner['netlist']}" in transistors
    assert f".include {corner['netlist']}" not in model
    assert f"pre_osdi {tmp_path / 'ldo.osdi'}" in model
    for text in (transistors, model):
        assert "xdut vin 0 vref en mode vout ldo" in text
        assert text.count("echo end_of_figures = 1") == 1


def test_paired_deck_without_the_top_level_include_fails(tmp_path):
    changed = tmp_path / "load_step.sp"
    changed.write_text(bench.LOAD_STEP.read_text().replace(bench.TOP_LEVEL_INCLUDE, ".include other.spice"))
    with pytest.raises(bench.BenchError):
        bench.paired_decks(changed, {"header": "h", "netlist": "n"}, "m", "o")


def wake_log(lines):
    return "\n".join(["Circuit: high-speed wake-up from en into 600 ohm"] + lines + ["end_of_figures = 1"]) + "\n"


def test_wake_figures_with_and_without_a_wake_time(tmp_path, monkeypatch):
    woken = wake_log(["final               =  1.202838e+00 from=  3.500000e-05 to=  4.000000e-05",
                      "final = 1.2028380000e+00", "inrush_ma = 2.8619", "wake_us = 3.0982"])
    monkeypatch.setattr(bench.ngspice, "run", lambda text, folder: (0, woken))
    assert bench.wake_figures("deck", tmp_path) == {"inrush_ma": 2.8619, "wake_us": 3.0982}

    # an output that never regulates prints no wake time, which is no figure rather than a failure
    asleep = wake_log(["final = 1.0e-03", "inrush_ma = 0.003"])
    monkeypatch.setattr(bench.ngspice, "run", lambda text, folder: (0, asleep))
    assert bench.wake_figures("deck", tmp_path) == {"inrush_ma": 0.003, "wake_us": None}

    # but a garbled one fails
    garbled = wake_log(["inrush_ma = 2.8619", "wake_us = 3.09x2"])
    monkeypatch.setattr(bench.ngspice, "run", lambda text, folder: (0, garbled))
    with pytest.raises(ngspice.OutputError, match="garbled"):
        bench.wake_figures("deck", tmp_path)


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


# characterisation from canned block runs

def test_pass_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("pass", "pass.log"))
    parameters, gate_volts, fit_error = bench.characterise_pass(canned_corner(tmp_path))
    assert parameters["pass_threshold"] == pytest.approx(1.1, abs=0.01)
    assert parameters["pass_slope"] == pytest.approx(2.5, rel=0.01)
    assert parameters["pass_k"] == pytest.approx(10.0, rel=0.1)
    assert parameters["pass_dibl"] == pytest.approx(0.13, rel=0.03)
    assert fit_error < 1.0

    # the divider: 1.2 V over 7.5 uA, its tap ratio as read, Cff across its upper unit and the cap at fb
    assert parameters["divider_resistance"] == pytest.approx(160e3, rel=1e-6)
    assert parameters["divider_ratio"] == pytest.approx(0.75, rel=1e-9)
    assert parameters["divider_feedforward_cap"] == pytest.approx(0.4e-12, rel=1e-4, abs=0)
    assert parameters["divider_feedback_cap"] == pytest.approx(10e-15, rel=1e-3, abs=0)

    # gate source and gate drain capacitance, unequal so that a swap shows
    assert parameters["pass_gate_source_cap"] == pytest.approx(1.7e-12, rel=1e-6, abs=0)
    assert parameters["pass_gate_drain_cap"] == pytest.approx(0.5e-12, rel=1e-6, abs=0)

    # gate voltages of 1.25 and 0.25 mA at 1.2 V out: gate drives of 0.711 and 0.604 V
    assert gate_volts["high"] == pytest.approx(1.8 - 0.7110, abs=2e-3)
    assert gate_volts["low"] == pytest.approx(1.8 - 0.6038, abs=2e-3)


@pytest.mark.parametrize("removed", ["pass_curve_1.1", "pass_curve_1.2", "pass_curve_1.3"])
def test_pass_characterisation_without_a_curve_fails(tmp_path, monkeypatch, removed):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("pass", "pass.log", removed=[removed]))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_pass(canned_corner(tmp_path))


def garble_line(number, old="e", new="x"):
    """A change to a file's text that garbles one of its lines."""
    def change(text):
        lines = text.splitlines()
        lines[number] = lines[number].replace(old, new, 1)
        return "\n".join(lines) + "\n"
    return change


def test_pass_characterisation_of_a_garbled_curve_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("pass", "pass.log", changed={"pass_curve_1.2": garble_line(40)}))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.characterise_pass(canned_corner(tmp_path))


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace("divider_current", "divider_curent"), ngspice.OutputError),
    (lambda text: text.replace("divider_ratio = ", "divider_ratio = x"), ngspice.OutputError),
    (lambda text: text.replace("end_of_figures = 1\n", ""), ngspice.OutputError),
])
def test_pass_characterisation_of_a_garbled_log_fails(tmp_path, monkeypatch, change, error):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("pass", "pass.log", changed={"pass.log": change}))
    with pytest.raises(error):
        bench.characterise_pass(canned_corner(tmp_path))


def test_limit_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("limit", "limit.log"))

    # 4.5 mA into 150 ohm, and the divider's share beside it
    limit = bench.characterise_limit(canned_corner(tmp_path), 24e-6, 160e3)
    assert limit == pytest.approx(4.5e-3 * (1 + 150 / 160e3), rel=1e-9, abs=0)


def test_limit_characterisation_that_still_moves_fails(tmp_path, monkeypatch):
    moving = {"limit.log": lambda text: text.replace("limit_drift = 3.000000000e-07", "limit_drift = 2.000000000e-02")}
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("limit", "limit.log", changed=moving))
    with pytest.raises(bench.BenchError, match="moves"):
        bench.characterise_limit(canned_corner(tmp_path), 24e-6, 160e3)


def test_limit_characterisation_without_its_current_fails(tmp_path, monkeypatch):
    cut = {"limit.log": lambda text: text.replace("load_current", "load")}
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("limit", "limit.log", changed=cut))
    with pytest.raises(ngspice.OutputError, match="missing"):
        bench.characterise_limit(canned_corner(tmp_path), 24e-6, 160e3)


# the fits that the new characterisation steps use

COPY = {"copy_ratio": 100.0, "copy_clamp": 22e-6, "copy_sharpness": 5.0}
PASS_WITH_DIBL = dict(PASS, pass_dibl=0.13)


def test_copy_fit_recovers_ratio_clamp_and_sharpness():
    current = np.geomspace(10e-6, 20e-3, 200)
    copy = fit.clamped_copy(current, **{key.split("_", 1)[1]: value for key, value in COPY.items()})
    fitted = fit.fit_copy(current, copy)
    assert fitted["copy_ratio"] == pytest.approx(100.0, rel=0.005)
    assert fitted["copy_clamp"] == pytest.approx(22e-6, rel=0.005, abs=0)
    assert fitted["copy_sharpness"] == pytest.approx(5.0, abs=0.1)

    # a copy twice as large is half the ratio, and a clamp twice as high is read as such
    assert fit.fit_copy(current, 2 * copy)["copy_ratio"] == pytest.approx(50.0, rel=0.005)
    doubled = fit.clamped_copy(current, 100.0, 44e-6, 5.0)
    assert fit.fit_copy(current, doubled)["copy_clamp"] == pytest.approx(44e-6, rel=0.005, abs=0)


def test_copy_fit_needs_a_clamp_and_a_positive_copy():
    current = np.geomspace(10e-6, 20e-3, 200)
    with pytest.raises(fit.FitError, match="clamp"):
        fit.fit_copy(current, current / 100)
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_copy(current, -fit.clamped_copy(current, 100.0, 22e-6, 5.0))
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_copy(current * 1e-6, current * 1e-8)


def test_sense_floor_recovered_from_the_copy_near_gnd():
    drive = np.linspace(0.5, 0.8, 16)
    share = (fit.sense_share(drive, 1.8, 0.1, 0.9, PASS_WITH_DIBL, THERMAL)
             / fit.sense_share(drive, 1.8, 1.2, 0.9, PASS_WITH_DIBL, THERMAL))
    assert fit.fit_sense_floor(drive, 1.8, 0.1, 1.2, share, PASS_WITH_DIBL, THERMAL) == pytest.approx(0.9, abs=0.005)

    # well above the floor the sense device copies the pass device, well below it the copy falls
    assert fit.sense_share(np.array([0.7]), 1.8, 1.2, 0.5, PASS_WITH_DIBL, THERMAL)[0] == pytest.approx(1, abs=0.01)
    assert fit.sense_share(np.array([0.7]), 1.8, 0.1, 0.9, PASS_WITH_DIBL, THERMAL)[0] < 0.5

    # a copy that does not drop near gnd has no floor inside the range
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_sense_floor(drive, 1.8, 0.1, 1.2, np.ones_like(drive), PASS_WITH_DIBL, THERMAL)


def test_share_is_the_median_over_the_points_used():
    current = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    part = np.array([0.25, 0.5, 1.0, 2.0, 100.0])
    assert fit.fit_share(current, part, np.array([True, True, True, True, False])) == pytest.approx(0.25)
    with pytest.raises(fit.FitError):
        fit.fit_share(current, part, np.array([True, True, False, False, False]))


def falling(x, edge, width, top):
    return top * 0.5 * (1 - np.tanh((x - edge) / width))


def test_switch_gives_its_edge_and_width():
    x = np.arange(0.78, 0.79, 0.00004)
    edge, width = fit.fit_switch(x, falling(x, 0.786, 0.3e-3, 22e-6), 22e-6)
    assert edge == pytest.approx(0.786, abs=1e-6)
    assert width == pytest.approx(0.3e-3, rel=0.01, abs=0)

    # a switch within one step takes the step as its width
    coarse = np.arange(0.78, 0.79, 0.001)
    coarse_width = fit.fit_switch(coarse, falling(coarse, 0.7865, 1e-6, 22e-6), 22e-6)[1]
    assert coarse_width == pytest.approx(0.001, rel=1e-6, abs=0)


def test_switch_that_rises_or_never_falls_fails():
    x = np.arange(0.78, 0.79, 0.00004)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_switch(x, 22e-6 - falling(x, 0.786, 0.3e-3, 22e-6), 22e-6)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_switch(x, np.full_like(x, 22e-6), 22e-6)


def test_zero_crossing_on_a_sample_counts_once():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert fit.zero_crossing(x, np.array([2.0, 1.0, 0.0, -1.0])) == pytest.approx(2.0)
    assert fit.zero_crossing(x, np.array([-2.0, -1.0, 0.0, 1.0])) == pytest.approx(2.0)


def test_pair_fit_recovers_slope_and_specific_current():
    tail = np.array([0.13e-6, 2.6e-6, 5.1e-6, 3e-6, 15e-6, 21e-6])
    gm = fit.pair_gm(tail, 1.3, 20e-6, THERMAL)
    fitted = fit.fit_pair(tail, gm, THERMAL)
    assert fitted["pair_slope"] == pytest.approx(1.3, rel=0.001)
    assert fitted["pair_specific_current"] == pytest.approx(20e-6, rel=0.01, abs=0)

    # weak inversion: gm of one side is half the tail over n Ut
    weak = fit.pair_gm(np.array([1e-9]), 1.3, 20e-6, THERMAL)[0]
    assert weak == pytest.approx(0.5e-9 / (1.3 * THERMAL), rel=1e-4, abs=0)
    with pytest.raises(fit.FitError, match="factor of 4"):
        fit.fit_pair(tail[[3, 4, 5]] * [3, 1, 1], gm[[3, 4, 5]], THERMAL)


def test_power_law_at_its_reference_and_its_exponent():
    x = np.array([0.13e-6, 3e-6, 15e-6, 21e-6])
    value, exponent = fit.fit_power_law(x, 7.0 * (x / 15e-6) ** 0.8, 15e-6)
    assert value == pytest.approx(7.0, rel=1e-9)
    assert exponent == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_power_law(x, -x, 15e-6)


@pytest.mark.parametrize("feedforward, feedback", [(0.4e-12, 10e-15), (0.0, 0.4e-12), (2e-12, 0.0)])
def test_divider_caps_from_the_response_of_fb(feedforward, feedback):
    s = 2j * math.pi * 1e6
    upper = 1 / 40e3 + s * feedforward
    lower = 1 / 120e3 + s * feedback
    found = fit.divider_caps(0.75, 160e3, upper / (upper + lower), 1e6)
    assert found == pytest.approx((feedforward, feedback), abs=1e-18)


def test_divider_caps_of_a_response_without_capacitance_fail():
    with pytest.raises(fit.FitError):
        fit.divider_caps(0.75, 160e3, complex(0.75, 0.0), 1e6)

    # a response that no resistive divider with capacitors can give reads as a negative capacitance
    with pytest.raises(fit.FitError, match="negative"):
        fit.divider_caps(0.75, 160e3, complex(0.75, 0.2), 1e6)


def test_share_of_a_lag_at_a_time():
    assert fit.share_at(1e-7, 1e-7) == pytest.approx(1 - math.exp(-1))
    assert fit.share_at(1e-7, 1e-7) != fit.share_at(2e-7, 1e-7)
    with pytest.raises(fit.FitError):
        fit.share_at(-1e-7, 1e-7)


# the copy, amplifier and boost from canned block runs; the numbers are those of tests/cases/model/generate.py

def test_copy_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("copy", "copy.log"))
    parameters, fit_error = bench.characterise_copy(canned_corner(tmp_path), PASS_WITH_DIBL, THERMAL)
    assert parameters["copy_ratio"] == pytest.approx(100.0, rel=0.005)
    assert parameters["copy_clamp"] == pytest.approx(22e-6, rel=0.005, abs=0)
    assert parameters["copy_sharpness"] == pytest.approx(5.0, abs=0.1)
    assert parameters["copy_drain_floor"] == pytest.approx(0.9, abs=0.005)
    assert parameters["level_ratio"] == pytest.approx(0.27, rel=1e-6)
    assert parameters["copy_supply_ratio"] == pytest.approx(1.03, rel=1e-6)
    assert fit_error < 0.5


def test_copy_characterisation_of_a_missing_or_garbled_curve_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("copy", "copy.log", removed=["copy_curve_0.1"]))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_copy(canned_corner(tmp_path), PASS_WITH_DIBL, THERMAL)
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("copy", "copy.log", changed={"copy_curve_1.2": garble_line(30)}))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.characterise_copy(canned_corner(tmp_path / "again"), PASS_WITH_DIBL, THERMAL)


def test_copy_characterisation_of_curves_on_other_gates_fails(tmp_path, monkeypatch):
    def shifted(text):
        lines = text.splitlines()
        first = lines[0].split()
        first[0] = first[2] = first[4] = first[6] = "1.79000000e+00"
        lines[0] = "  ".join(first)
        return "\n".join(lines) + "\n"
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("copy", "copy.log", changed={"copy_curve_0.1": shifted}))
    with pytest.raises(bench.BenchError, match="same gate"):
        bench.characterise_copy(canned_corner(tmp_path), PASS_WITH_DIBL, THERMAL)


START_DELAY = 0.26e-6 / math.log(10)
CANNED_COPIES = {"copy_mid_high": 12.36e-6, "copy_top_high": 18.16e-6, "copy_mid_low": 2.5e-6, "copy_top_low": 5.0e-6}
CANNED_GATES = {"high": 1.01, "low": 1.11}


def test_amplifier_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("amplifier", "amplifier.log"))
    parameters, fit_error = bench.characterise_amplifier(canned_corner(tmp_path), CANNED_GATES, CANNED_COPIES, THERMAL)

    # floors of each mode, unequal so that a swap shows
    assert parameters["tail_high"] == pytest.approx(3e-6, rel=1e-9, abs=0)
    assert parameters["tail_low"] == pytest.approx(0.13e-6, rel=1e-9, abs=0)
    assert parameters["supply_current_high"] == pytest.approx(10.5e-6, rel=1e-9, abs=0)
    assert parameters["supply_current_low"] == pytest.approx(7.7e-6, rel=1e-9, abs=0)

    # the pair, and the output resistance and mirror pole about the high-speed middle point
    assert parameters["pair_slope"] == pytest.approx(1.3, rel=0.01)
    assert parameters["pair_specific_current"] == pytest.approx(20e-6, rel=0.05, abs=0)
    assert fit_error < 1.0
    assert parameters["tail_reference"] == pytest.approx(15.36e-6, rel=1e-9, abs=0)
    assert parameters["output_resistance"] == pytest.approx(450e3, rel=1e-3)
    assert parameters["output_conductance_exponent"] == pytest.approx(0.95, rel=1e-3)
    assert parameters["mirror_pole"] == pytest.approx(13.5e6, rel=0.01)
    assert parameters["mirror_pole_exponent"] == pytest.approx(0.8, rel=0.01)

    # offsets of the middle points, of opposite sign in the two modes, and the gate drives they are read at
    assert parameters["offset_high"] == pytest.approx(2.2e-3, rel=0.02, abs=0)
    assert parameters["offset_low"] == pytest.approx(-1.5e-3, rel=0.03, abs=0)
    assert parameters["offset_gate_drive_high"] == pytest.approx(0.79, abs=1e-9)
    assert parameters["offset_gate_drive_low"] == pytest.approx(0.69, abs=1e-9)

    # lags: the bias's from en, the hold's share of it, and the mirror's from the bias's start
    assert parameters["start_delay"] == pytest.approx(0.26e-6 / math.log(10), rel=1e-9, abs=0)
    assert parameters["hold_share"] == pytest.approx(1 - math.exp(-0.118 / (0.26 / math.log(10))), rel=1e-9)
    assert parameters["mirror_delay"] == pytest.approx(0.07e-6 / math.log(10), rel=1e-6, abs=0)
    assert parameters["miller_cap"] == pytest.approx(22.8e-12, rel=1e-9, abs=0)
    assert parameters["amplifier_output_cap"] == pytest.approx(0.18e-12, rel=1e-9, abs=0)
    assert parameters["amplifier_input_cap"] == pytest.approx(0.38e-12, rel=1e-9, abs=0)


def test_amplifier_characterisation_whose_tail_misses_its_copy_fails(tmp_path, monkeypatch):
    copies = dict(CANNED_COPIES, copy_top_high=2 * CANNED_COPIES["copy_top_high"])
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("amplifier", "amplifier.log"))
    with pytest.raises(bench.BenchError, match="floor and copy"):
        bench.characterise_amplifier(canned_corner(tmp_path), CANNED_GATES, copies, THERMAL)


@pytest.mark.parametrize("removed", ["amplifier_input_low_1", "amplifier_output_high_2", "amplifier_gm_high_0"])
def test_amplifier_characterisation_without_a_sweep_fails(tmp_path, monkeypatch, removed):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("amplifier", "amplifier.log", removed=[removed]))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_amplifier(canned_corner(tmp_path), CANNED_GATES, CANNED_COPIES, THERMAL)


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace("hold_start = ", "hold_start = x"), ngspice.OutputError),
    (lambda text: text.replace("total_tail_low_2", "total_tail_low"), ngspice.OutputError),
    (lambda text: text.replace("tail_op_error = 1.000000000e-05", "tail_op_error = 1.000000000e-01"), bench.BenchError),
])
def test_amplifier_characterisation_of_a_garbled_log_fails(tmp_path, monkeypatch, change, error):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("amplifier", "amplifier.log", changed={"amplifier.log": change}))
    with pytest.raises(error):
        bench.characterise_amplifier(canned_corner(tmp_path), CANNED_GATES, CANNED_COPIES, THERMAL)


def test_boost_characterisation_of_a_canned_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("boost", "boost.log"))
    parameters = bench.characterise_boost(canned_corner(tmp_path), 1.0, START_DELAY)
    assert parameters["boost_current"] == pytest.approx(22.09e-6, rel=1e-6, abs=0)

    # threshold 0.786 V: 114 mV below vref, positive
    assert parameters["boost_offset"] == pytest.approx(0.114, rel=1e-4, abs=0)
    assert parameters["boost_width"] == pytest.approx(0.3e-3, rel=0.01, abs=0)
    assert parameters["boost_release"] == pytest.approx(0.98e-6, rel=1e-4, abs=0)

    # twice the release on the level node's capacitance from vin to half the supply in 14.8 ns
    assert parameters["level_cap"] == pytest.approx(0.98e-6 * 14.8e-9 / 0.9, rel=1e-4, abs=0)
    assert parameters["boost_share"] == pytest.approx(1 - math.exp(-0.28 / 0.26 * math.log(10)), rel=1e-9)
    assert parameters["boost_supply_current"] == pytest.approx(2.05e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("removed", ["boost_feedback", "boost_feedback_fine", "boost_level", "boost_level_fine"])
def test_boost_characterisation_without_a_sweep_fails(tmp_path, monkeypatch, removed):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("boost", "boost.log", removed=[removed]))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_boost(canned_corner(tmp_path), 1.0, START_DELAY)


def test_boost_characterisation_of_a_garbled_sweep_or_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("boost", "boost.log", changed={"boost_level_fine": garble_line(3)}))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.characterise_boost(canned_corner(tmp_path), 1.0, START_DELAY)
    cut = {"boost.log": lambda text: text.replace("release_time", "release")}
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("boost", "boost.log", changed=cut))
    with pytest.raises(ngspice.OutputError, match="missing"):
        bench.characterise_boost(canned_corner(tmp_path / "again"), 1.0, START_DELAY)


def test_boost_whose_level_sweep_starts_released_fails(tmp_path, monkeypatch):
    def halved(text):
        lines = text.splitlines()
        words = lines[0].split()
        words[1] = f"{0.5 * float(words[1]):.8e}"
        lines[0] = "  ".join(words)
        return "\n".join(lines) + "\n"
    monkeypatch.setattr(bench.ngspice, "run", canned_ngspice("boost", "boost.log", changed={"boost_level": halved}))
    with pytest.raises(bench.BenchError, match="no level current"):
        bench.characterise_boost(canned_corner(tmp_path), 1.0, START_DELAY)


def by_folder(decks):
    """ngspice.run replaced by each block's canned case, chosen by the folder that the bench runs it in."""
    cases = {"pass": "pass.log", "copy": "copy.log", "amplifier": "amplifier.log", "boost": "boost.log", "limit": "limit.log",
             "reference": "reference.log"}

    def run(text, folder):
        decks[Path(folder).name] = text
        return canned_ngspice(Path(folder).name, cases[Path(folder).name])(text, folder)
    return run


def test_fitted_parameters_chain_the_blocks(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(bench.ngspice, "run", by_folder(decks))
    parameters, errors = bench.fitted_parameters(canned_corner(tmp_path))

    # the limit deck sinks the floor and the clamp, and the limit counts the divider of the pass run
    assert float(decks["limit"].split(".param tail_sink=")[1].split()[0]) == pytest.approx(25e-6, rel=0.005, abs=0)
    assert parameters["current_limit"] == pytest.approx(4.5e-3 * (1 + 150 / 160e3), rel=1e-9, abs=0)

    # the amplifier runs at the pass curve's gate voltages and the copy fit's copies
    gate_high = float(decks["amplifier"].split(".param gate_volts_high=")[1].split()[0])
    assert gate_high == pytest.approx(1.8 - 0.7110, abs=2e-3)
    copy_mid = float(decks["amplifier"].split(".param copy_mid_high=")[1].split()[0])
    assert copy_mid == pytest.approx(12.36e-6, rel=0.01, abs=0)
    assert float(decks["boost"].split(".param gate_volts=")[1].split()[0]) == pytest.approx(gate_high)

    # every parameter that model/ldo.va declares is fitted, and nothing else
    declared = set()
    for line in bench.VERILOG_A.read_text().splitlines():
        words = line.split()
        if words[:2] == ["parameter", "real"]:
            declared.add(words[2])
    set_not_fitted = {"gate_floor", "gate_ceiling_drop", "limit_sharpness", "enable_clamp_conductance", "logic_width"}
    assert set(parameters) == declared - set_not_fitted
    assert set(errors) == {"pass_fit_error_pct", "copy_fit_error_pct", "pair_fit_error_pct", "limit_fit_error_pct"}
