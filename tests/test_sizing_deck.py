import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import evaluate, ldo, ngspice

CASES = Path(__file__).parent / "cases" / "sizing"
CIRCUIT = (CASES / "loop.cir").read_text()

# the wake lines' timing: en rises from 1.5 us in 10 ns and the settled output is averaged over 11 to 12 us
EN_RISE = 1.505e-6
SETTLED_SPAN = (11e-6, 12e-6)
STOP = 12e-6

# rresistive during the wake-up and outside it
WAKE_LOAD = 600.0
IDLE_LOAD = 1e12

C_OUT = 1e-9
C_INTEGRATOR = 10e-12
G_PASS = 10e-3
INTEGRATOR_LEAK = 1e12


def loop(zeta, decay, target=1.2, en_gated=1, r_couple=1e15, vdd=1.8):
    """Parameters of loop.cir for a damping zeta and a decay rate zeta wn (1/s) during the wake-up."""
    wn = decay / zeta
    g_load = 2 * decay * C_OUT
    return {"vdd": vdd, "target": target, "en_gated": en_gated, "g_error": wn ** 2 * C_INTEGRATOR * C_OUT / G_PASS,
            "c_integrator": C_INTEGRATOR, "g_pass": G_PASS, "r_couple": r_couple, "c_out": C_OUT,
            "r_damping": 1 / (g_load - 1 / WAKE_LOAD)}


OVERDAMPED = loop(1.2, 3e6)
OVERSHOOT = loop(0.6, 1.2e6)
UNDERSHOOT = loop(0.456, 1.2e6)


def deck(control, parameters):
    values = " ".join(f"{name}={value!r}" for name, value in parameters.items())
    return "\n".join(["sizing lines on a two-integrator loop", f".param {values}", CIRCUIT, ".control", control,
                      "echo end_of_figures = 1", ".endc", ".end", ""])


def simulate(folder, control, parameters, expected):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    returncode, text = ngspice.run(deck(control, parameters), folder)
    return ngspice.read_figures(text, returncode, expected)


def state_matrix(parameters, load):
    g_load = 1 / load + 1 / parameters["r_damping"] + 1 / parameters["r_couple"]
    c_out, c_integrator = parameters["c_out"], parameters["c_integrator"]
    return np.array([[-g_load / c_out, parameters["g_pass"] / c_out],
                     [-parameters["g_error"] / c_integrator, -1 / (INTEGRATOR_LEAK * c_integrator)]])


def step_response(parameters, time):
    """vout and the pass current after the target steps from zero at en, from the state equations; en's
    10 ns edge is taken as a step at its middle."""
    matrix = state_matrix(parameters, WAKE_LOAD)
    drive = np.array([0.0, parameters["g_error"] * parameters["target"] / parameters["c_integrator"]])
    values, vectors = np.linalg.eig(matrix)
    after = np.clip(time - EN_RISE, 0, None)

    # state = A^-1 (e^(A t) - 1) drive, from rest
    exponentials = np.exp(np.outer(after, values))
    modes = np.linalg.solve(vectors, np.linalg.solve(matrix, drive))
    state = np.real((exponentials * modes) @ vectors.T - np.linalg.solve(matrix, drive))
    return state[:, 0], parameters["g_pass"] * state[:, 1]


def known_wake(parameters):
    """Wake time (us), the last-rise time that ignores an overshoot (us), and the inrush (mA)."""
    time = np.arange(0, STOP, 0.05e-9)
    vout, current = step_response(parameters, time)
    span = (time >= SETTLED_SPAN[0]) & (time <= SETTLED_SPAN[1])
    final = np.trapezoid(vout[span], time[span]) / (SETTLED_SPAN[1] - SETTLED_SPAN[0])

    # the crossing after the last sample outside the band, onto the edge on that sample's side
    outside = np.abs(vout - final) > 0.02 * final
    last = np.nonzero(outside)[0][-1]
    settled = crossing(time, vout, last, final * (1.02 if vout[last] > final else 0.98))

    # the crossing after the last sample below the band
    risen = crossing(time, vout, np.nonzero(vout < 0.98 * final)[0][-1], 0.98 * final)
    return 1e6 * (settled - EN_RISE), 1e6 * (risen - EN_RISE), 1e3 * current.max()


def crossing(time, value, index, level):
    """Time at which value crosses level between samples index and index + 1."""
    share = (level - value[index]) / (value[index + 1] - value[index])
    assert 0 <= share <= 1
    return time[index] + share * (time[index + 1] - time[index])


def known_rejection(parameters, frequency=10e3):
    s = 2j * math.pi * frequency
    g_load = 1 / IDLE_LOAD + 1 / parameters["r_damping"]
    coupling = 1 / parameters["r_couple"]
    integrator = parameters["g_error"] * parameters["g_pass"] / (s * parameters["c_integrator"]
                                                                 + 1 / INTEGRATOR_LEAK)
    gain = coupling / (s * parameters["c_out"] + g_load + coupling + integrator)
    return -20 * math.log10(abs(gain))


def wake(folder, parameters, suffix=""):
    names = [f"wake{suffix}_us", f"inrush{suffix}_ma"]
    return simulate(folder, ldo.wake_lines(parameters["vdd"], suffix), parameters, names)


def test_known_cases_are_what_they_claim():
    time = np.arange(0, STOP, 0.05e-9)

    # the overshoot case ends above the band, so reading the last rise into it would be far short
    overshoot, overshoot_rise, _ = known_wake(OVERSHOOT)
    assert overshoot > 1.5 * overshoot_rise

    # the undershoot case leaves the band above and then below, and ends on the rise back into it
    vout = step_response(UNDERSHOOT, time)[0]
    above, below = np.nonzero(vout > 1.02 * 1.2)[0], np.nonzero(vout < 0.98 * 1.2)[0]
    assert len(above) and below[-1] > above[-1] and time[below[-1]] > EN_RISE + 1e-6
    undershoot, undershoot_rise, _ = known_wake(UNDERSHOOT)
    assert undershoot == pytest.approx(undershoot_rise, rel=1e-9, abs=0)

    # the overdamped case never leaves the band once in it
    assert step_response(OVERDAMPED, time)[0].max() < 1.2


@pytest.mark.parametrize("parameters", [OVERDAMPED, OVERSHOOT, UNDERSHOOT],
                         ids=["overdamped", "overshoot", "undershoot"])
def test_wake_lines_read_the_known_wake_and_inrush(tmp_path, parameters):
    figures = wake(tmp_path, parameters)
    expected, _, inrush = known_wake(parameters)
    assert figures["wake_us"] == pytest.approx(expected, rel=0.003, abs=0)
    assert figures["inrush_ma"] == pytest.approx(inrush, rel=0.002, abs=0)


def test_wake_lines_of_another_supply_name_their_figures(tmp_path):
    parameters = {**OVERDAMPED, "vdd": 1.95}
    figures = wake(tmp_path, parameters, "_high_supply")
    assert figures["wake_high_supply_us"] == pytest.approx(known_wake(parameters)[0], rel=0.003, abs=0)


@pytest.mark.parametrize("parameters", [{**OVERDAMPED, "target": 1.1}, {**OVERDAMPED, "target": 1.3},
                                        {**OVERDAMPED, "target": 0.0}, {**loop(1.2, 3e7), "en_gated": 0}],
                         ids=["low", "high", "dead", "early"])
def test_wake_without_a_regulated_output_has_no_figure(tmp_path, parameters):
    with pytest.raises(ngspice.SimulationFailed) as failed:
        wake(tmp_path, parameters)
    assert failed.value.reason.startswith("no_figure wake_us:")


class LoopProblem:
    """The loop as a one-corner sizing problem, to see how the evaluator scores a wake without a figure."""

    corners = ["tt"]
    rho = 10.0
    cmax = 100.0

    def deck(self, corner, genes):
        return deck(ldo.wake_lines(1.8), {**OVERDAMPED, "target": genes["target"]})

    def expected(self, corner):
        return ["wake_us", "inrush_ma"]

    def score(self, figures):
        return [("wake", figures["tt"]["wake_us"], 4.0, "max", 1.0)], []


def test_individual_without_a_wake_figure_gets_no_fitness(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    regulated = evaluate.simulate(LoopProblem(), {"target": 1.2}, tmp_path)
    unregulated = evaluate.simulate(LoopProblem(), {"target": 1.1}, tmp_path)
    assert regulated.failure is None and regulated.fitness > 0
    assert unregulated.fitness == 0.0 and unregulated.cost == math.inf
    assert unregulated.failure.reason.startswith("no_figure wake_us:")


def test_psrr_lines_read_the_known_rejection(tmp_path):
    parameters = {**OVERDAMPED, "r_couple": 10e3}
    figures = simulate(tmp_path, ldo.psrr_lines(), parameters, ["psrr_db"])
    expected = known_rejection(parameters)
    assert expected > 20
    assert figures["psrr_db"] == pytest.approx(expected, rel=0, abs=0.05)


def test_psrr_lines_follow_the_coupling(tmp_path):
    weak = simulate(tmp_path, ldo.psrr_lines(), {**OVERDAMPED, "r_couple": 10e3}, ["psrr_db"])["psrr_db"]
    strong = simulate(tmp_path, ldo.psrr_lines(), {**OVERDAMPED, "r_couple": 5e3}, ["psrr_db"])["psrr_db"]
    expected = known_rejection({**OVERDAMPED, "r_couple": 10e3}) - known_rejection({**OVERDAMPED, "r_couple": 5e3})
    assert weak - strong == pytest.approx(expected, rel=0, abs=0.05)


CORNER = {corner.name: corner for corner in ldo.CORNERS}


@pytest.mark.parametrize("name, supplies", [("tt", [(1.8, "")]), ("ss_cold", [(1.6, ""), (1.95, "_high_supply")]),
                                            ("ff_hot", [(1.95, "")]), ("ss_hot", []), ("ss_cold_low_res", [])])
def test_sizing_deck_runs_these_lines(name, supplies):
    text = ldo.corner_deck(CORNER[name], [], "", (1.0, 1.0))
    assert text.count(ldo.psrr_lines()) == 1
    assert len(re.findall(r"^tran ", text, re.M)) == len(supplies)
    for supply, suffix in supplies:
        assert text.count(ldo.wake_lines(supply, suffix)) == 1
    assert set(ldo.wake_figures(name)) == {f"{kind}{suffix}_{unit}" for _, suffix in supplies
                                          for kind, unit in (("wake", "us"), ("inrush", "ma"))}
