import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit

from canned import model_alone_deck, replace_line

CASES = Path(__file__).parent / "cases" / "model"

# the known answers of tests/cases/model/generate_level.py
TOP = 30e-6
RELEASE = 0.98e-6
THRESHOLD = 0.70
WIDTH = 0.01
LEVEL_CAP = 30e-15
DELAY = 5e-9
KICK = 1.5
KICK_LAG = 12e-9
BOOST = {"boost_current": TOP, "boost_release": RELEASE}


# the level switch's threshold and width

def level_sweep(threshold=THRESHOLD, width=WIDTH, step=0.002):
    node = np.arange(0.4, 1.0, step)
    return node, TOP * 0.5 * (1 + np.tanh((node - threshold) / width))


def test_level_switch_point_of_a_known_switch():
    threshold, width = fit.level_switch_point(*level_sweep(), TOP)
    assert threshold == pytest.approx(THRESHOLD, abs=1e-4)
    assert width == pytest.approx(WIDTH, rel=0.02, abs=0)

    # twice as wide, and a threshold 50 mV higher, are read as such
    threshold, width = fit.level_switch_point(*level_sweep(THRESHOLD + 0.05, 2 * WIDTH), TOP)
    assert threshold == pytest.approx(THRESHOLD + 0.05, abs=1e-4)
    assert width == pytest.approx(2 * WIDTH, rel=0.02, abs=0)


def test_level_switch_point_in_either_order_of_the_sweep():
    node, sink = level_sweep()
    assert fit.level_switch_point(node[::-1], sink[::-1], TOP) == pytest.approx(fit.level_switch_point(node, sink, TOP))


def test_level_switch_sharper_than_its_sweep_takes_the_step_as_width():
    _, width = fit.level_switch_point(*level_sweep(width=1e-4, step=0.005), TOP)
    assert width == pytest.approx(0.005, rel=1e-6, abs=0)


@pytest.mark.parametrize("change", [
    lambda node, sink: (node, TOP - sink),
    lambda node, sink: (node, 0.5 * sink),
    lambda node, sink: (node[:2], sink[:2]),
])
def test_level_switch_that_falls_or_never_switches_fails(change):
    with pytest.raises(fit.FitError):
        fit.level_switch_point(*change(*level_sweep()), TOP)


# the lag through which the switch sees the level

def lagged_ramp_crossing(crossed, delay):
    """Crossing time of a first-order lag of delay behind a ramp from 0 that itself crosses at crossed,
    by integrating the lag on a fine grid."""
    time = np.arange(0, crossed + 20 * delay, delay / 2000)
    ramp = time / crossed
    lagged = np.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, len(time)):
        lagged[index] = lagged[index - 1] + (ramp[index] - lagged[index - 1]) * (1 - math.exp(-step / delay))
    index = int(np.argmax(lagged >= 1))
    return float(time[index - 1] + (1 - lagged[index - 1]) * step / (lagged[index] - lagged[index - 1]))


@pytest.mark.parametrize("delay", [DELAY, 2 * DELAY])
def test_release_delay_of_a_lagged_ramp(delay):
    crossed = 35e-9
    released = lagged_ramp_crossing(crossed, delay)
    assert released == pytest.approx(crossed + delay, rel=0.01)
    assert fit.fit_release_delay(crossed, released) == pytest.approx(delay, rel=0.01, abs=0)


@pytest.mark.parametrize("crossed, released", [(35e-9, 35e-9), (35e-9, 30e-9), (0.0, 5e-9)])
def test_release_before_its_crossing_fails(crossed, released):
    with pytest.raises(fit.FitError):
        fit.fit_release_delay(crossed, released)


def test_first_time_below_interpolates_and_needs_a_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([1.0, 0.8, 0.4, 0.0])
    assert fit.first_time_below(time, signal, 0.5, 0.0) == pytest.approx(1.75, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.first_time_below(time, signal, -0.1, 0.0)


# the kick of each edge of the sink

def test_exponential_integral_of_known_values():
    assert fit.exponential_integral_excess(0.0) == 0.0
    assert fit.exponential_integral_excess(1.0) == pytest.approx(1.3179021514544038, rel=1e-12)
    assert fit.exponential_integral_excess(2.0) == pytest.approx(3.683871510540412, rel=1e-12)


@pytest.mark.parametrize("kick, kick_lag", [(KICK, KICK_LAG), (2 * KICK, KICK_LAG), (KICK, 2 * KICK_LAG)])
def test_kick_of_a_known_bump(kick, kick_lag):
    time = np.arange(0, 40 * kick_lag, kick_lag / 1000)
    bump = np.exp(kick * np.exp(-time / kick_lag))
    found_kick, found_lag = fit.fit_kick(float(bump.max()), float(np.trapezoid(bump - 1, time)))
    assert found_kick == pytest.approx(kick, rel=1e-9, abs=0)
    assert found_lag == pytest.approx(kick_lag, rel=1e-3, abs=0)


@pytest.mark.parametrize("peak, charge", [(1.0, 1e-8), (0.5, 1e-8), (3.0, 0.0), (3.0, -1e-8)])
def test_no_bump_is_no_kick(peak, charge):
    with pytest.raises(fit.FitError):
        fit.fit_kick(peak, charge)


# the top level's wire load on level

def test_wire_load_on_level_is_the_top_levels():
    text = bench.TOP_LEVEL.read_text()
    assert "cwire_level level gnd 15f" in text
    assert bench.wire_load("level") == pytest.approx(15e-15, rel=1e-12, abs=0)
    assert bench.wire_load("gate") == pytest.approx(40e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("lines, message", [
    ("cwire_level level gnd 15f\ncwire_level level gnd 15f\n", "2 wire loads"),
    ("cwire_gate gate gnd 40f\n", "0 wire loads"),
    ("cwire_level level gnd 15x\n", "garbled"),
])
def test_wire_load_missing_twice_or_garbled_fails(tmp_path, lines, message):
    top_level = tmp_path / "ldo.spice"
    top_level.write_text(lines)
    with pytest.raises(bench.BenchError, match=message):
        bench.wire_load("level", top_level)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.wire_load("level", tmp_path / "none.spice")


# the level switch from the boost run's canned sweeps and steps

def canned_level(tmp_path, change=None, removed=()):
    folder = tmp_path / "boost"
    shutil.copytree(CASES / "level", folder)
    for name in removed:
        (folder / name).unlink()
    if change:
        name, edit = change
        (folder / name).write_text(edit((folder / name).read_text()))
    return {"folder": tmp_path, "vdd": 1.8}


def test_level_characterisation_of_a_canned_run(tmp_path):
    parameters = bench.characterise_level(canned_level(tmp_path), BOOST)
    assert parameters["level_threshold"] == pytest.approx(THRESHOLD, abs=1e-4)
    assert parameters["level_width"] == pytest.approx(WIDTH, rel=0.02, abs=0)

    # 30 fF from 1.79 V to the threshold on one release, then the lag and the bump of the turn-on
    assert parameters["level_cap"] == pytest.approx(LEVEL_CAP, rel=1e-6, abs=0)
    assert parameters["release_delay"] == pytest.approx(DELAY, rel=0.03, abs=0)
    assert parameters["kick"] == pytest.approx(KICK, rel=1e-6, abs=0)
    assert parameters["kick_lag"] == pytest.approx(KICK_LAG, rel=1e-3, abs=0)


def test_level_characterisation_reads_the_release_it_is_given(tmp_path):
    parameters = bench.characterise_level(canned_level(tmp_path), dict(BOOST, boost_release=2 * RELEASE))
    assert parameters["level_cap"] == pytest.approx(2 * LEVEL_CAP, rel=1e-6, abs=0)


@pytest.mark.parametrize("removed", ["boost_level_fine", "boost_level_node", "boost_level_steps"])
def test_level_characterisation_without_a_file_fails(tmp_path, removed):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_level(canned_level(tmp_path, removed=[removed]), BOOST)


def without_step_back(text):
    """The steps with the setting held up to the end."""
    rows = [line.split() for line in text.splitlines()]
    high = max(float(row[5]) for row in rows)
    lines = []
    for row in rows:
        if float(row[0]) > 1.5e-6:
            row[5] = f"{high:.10e}"
        lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, error, message", [
    (("boost_level_steps", replace_line(40, lambda line: line.replace("e", "x", 1))), bench.BenchError, "garbled"),
    (("boost_level_node", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"), bench.BenchError, "lengths"),
    (("boost_level_steps", without_step_back), bench.BenchError, "step"),
])
def test_level_characterisation_of_a_garbled_run_fails(tmp_path, change, error, message):
    corner = canned_level(tmp_path, change)
    with pytest.raises(error, match=message):
        bench.characterise_level(corner, BOOST)


def test_level_characterisation_of_a_boost_that_stays_off_after_the_step_back_fails(tmp_path):
    def off(text):
        rows = [line.split() for line in text.splitlines()]
        lines = []
        for row in rows:
            if float(row[0]) > 2.0e-6:
                row[1] = "0.0000000000e+00"
            lines.append(" ".join(row))
        return "\n".join(lines) + "\n"
    with pytest.raises(bench.BenchError, match="settles"):
        bench.characterise_level(canned_level(tmp_path, ("boost_level_steps", off)), BOOST)


def test_boost_deck_steps_the_level_up_and_back_and_writes_what_the_fit_reads():
    text = (bench.DECKS / "boost.sp").read_text()
    assert "clevel_wire level 0 {level_wire_cap}" in text
    assert "xcopy vin 0 icopy vin 0 copy_tail level ldo_tail_copy" in text
    assert "wrdata boost_level_node v(level)" in text
    assert "wrdata boost_level_steps sink v(level) v(level_setting)" in text
    assert "2u $&level_step 2.001u $&level_back ]" in text


# the model's level switch and its kick

def gate_after_boost(osdi, folder, parameters):
    """The model's gate 3 us after en rises, with the output held near gnd; the gate falls by some 0.3 V,
    so that the pass device stays off and only the boost and the amplifier's tail move the gate."""
    deck = model_alone_deck(osdi, parameters, 10, ["tran 1n 5u", "meas tran gate_volts find v(nregulator#gate) at=4u"],
                            title="model's boost")
    returncode, output = bench.ngspice.run(deck, folder)
    return bench.ngspice.read_figures(output, returncode, ["gate_volts"])["gate_volts"]


@pytest.mark.parametrize("kick", [KICK / 2, KICK])
def test_model_boost_start_adds_the_charge_of_its_kick(compiled_model, tmp_path, kick):
    # The bump exp(kick exp(-t / kick_lag)) on a 2 uA sink adds 2 uA kick_lag Ein(kick) to what the
    # gate's 26.2 pF of defaults (Cc 22, gate drain 1, gate source 3, amplifier 0.2) lose: 35 mV at a
    # kick of 1.5 with a lag of 200 ns, long against the boost's own rise of some 10 ns.
    common = {"boost_current": 2e-6, "tail_high": 0.5e-6, "kick_lag": 200e-9}
    without = gate_after_boost(compiled_model, tmp_path / "without", dict(common, kick=0.0))
    with_kick = gate_after_boost(compiled_model, tmp_path / "with", dict(common, kick=kick))
    expected = 2e-6 * 200e-9 * fit.exponential_integral_excess(kick) / 26.2e-12
    assert 1.4 < without < 1.6
    assert without - with_kick == pytest.approx(expected, rel=0.05, abs=0)


# the pass device's gate-source capacitance against gate drive

GATE = {"off": 1.0e-12, "edge": 0.6, "width": 0.06, "middle": 1.7e-12, "middle_drive": 0.711037453397896, "drain": 0.5e-12}


def gate_table(off=GATE["off"], edge=GATE["edge"], width=GATE["width"]):
    drive = np.arange(0, 1.2 + 1e-9, 0.05)
    source = fit.gate_source_capacitance(drive, off, edge, width, GATE["middle"], GATE["middle_drive"])
    return drive, GATE["drain"] + source


@pytest.mark.parametrize("off, edge, width", [(1.0e-12, 0.6, 0.06), (0.5e-12, 0.6, 0.06), (1.0e-12, 0.5, 0.12)])
def test_gate_capacitance_of_a_known_logistic(off, edge, width):
    found = fit.fit_gate_capacitance(*gate_table(off, edge, width), GATE["drain"], GATE["middle"], GATE["middle_drive"])
    assert found["pass_gate_source_cap_off"] == pytest.approx(off, rel=0.01, abs=0)
    assert found["pass_gate_edge"] == pytest.approx(edge, abs=0.005)
    assert found["pass_gate_edge_width"] == pytest.approx(width, rel=0.06, abs=0)
    assert found["pass_gate_cap_drive"] == GATE["middle_drive"]

    # the curve passes through the middle load's value whatever the fit
    at_middle = fit.gate_source_capacitance(GATE["middle_drive"], found["pass_gate_source_cap_off"], found["pass_gate_edge"],
                                            found["pass_gate_edge_width"], GATE["middle"], GATE["middle_drive"])
    assert float(at_middle) == pytest.approx(GATE["middle"], rel=1e-12, abs=0)


def test_gate_capacitance_without_points_or_below_its_drain_part_fails():
    drive, total = gate_table()
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_gate_capacitance(drive[:4], total[:4], GATE["drain"], GATE["middle"], GATE["middle_drive"])
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_gate_capacitance(drive, total, 2 * GATE["drain"] + GATE["off"], GATE["middle"], GATE["middle_drive"])


def canned_pass(tmp_path, change=None):
    folder = tmp_path / "pass"
    folder.mkdir(parents=True)
    text = (CASES / "pass" / "pass_gate_capacitance").read_text()
    (folder / "pass_gate_capacitance").write_text(change(text) if change else text)
    return {"folder": tmp_path, "vdd": 1.8}


PASS_PARAMETERS = {"pass_gate_drain_cap": GATE["drain"], "pass_gate_source_cap": GATE["middle"]}
GATE_VOLTS = {"high": 1.8 - GATE["middle_drive"]}


def test_gate_capacitance_characterisation_of_a_canned_table(tmp_path):
    found = bench.characterise_gate_capacitance(canned_pass(tmp_path), PASS_PARAMETERS, GATE_VOLTS)
    assert found["pass_gate_source_cap_off"] == pytest.approx(GATE["off"], rel=0.01, abs=0)
    assert found["pass_gate_edge"] == pytest.approx(GATE["edge"], abs=0.005)
    assert found["pass_gate_edge_width"] == pytest.approx(GATE["width"], rel=0.06, abs=0)
    assert found["pass_gate_cap_drive"] == pytest.approx(GATE["middle_drive"], rel=1e-12, abs=0)


def test_gate_capacitance_characterisation_of_a_missing_garbled_or_unordered_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.characterise_gate_capacitance({"folder": tmp_path, "vdd": 1.8}, PASS_PARAMETERS, GATE_VOLTS)
    garbled = canned_pass(tmp_path / "garbled", replace_line(5, lambda line: line.replace("e", "x", 1)))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.characterise_gate_capacitance(garbled, PASS_PARAMETERS, GATE_VOLTS)
    swapped = canned_pass(tmp_path / "swapped", lambda text: "\n".join(text.splitlines()[::-1]) + "\n")
    with pytest.raises(bench.BenchError, match="rising"):
        bench.characterise_gate_capacitance(swapped, PASS_PARAMETERS, GATE_VOLTS)


def test_pass_deck_tables_the_gate_capacitance_from_no_drive():
    text = (bench.DECKS / "pass.sp").read_text()
    assert "compose capacitance_drive start=0 stop=1.2 step=0.05" in text
    assert "wrdata pass_gate_capacitance total" in text


def test_model_gate_slews_on_its_capacitance_without_a_channel(compiled_model, tmp_path):
    # Far below the edge the gate-source capacitance is its off value, so 2 pF less of it makes the gate
    # fall by 26.2 / 24.2 of what it falls with the defaults' constant 3 pF.
    common = {"boost_current": 2e-6, "tail_high": 0.5e-6, "kick": 0.0, "pass_gate_edge": 1.0, "pass_gate_cap_drive": 0.9}
    constant = gate_after_boost(compiled_model, tmp_path / "constant", dict(common, pass_gate_source_cap_off=3e-12))
    lower = gate_after_boost(compiled_model, tmp_path / "lower", dict(common, pass_gate_source_cap_off=1e-12))
    assert (1.8 - lower) / (1.8 - constant) == pytest.approx(26.2 / 24.2, rel=0.005)
