import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing import ldo

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = (ROOT / "tests/cases/loop_gain/two_pole.cir").read_text()

def bench_loop_gain_line():
    """The loop-gain line of the stability bench, as the bench writes it."""
    text = (ROOT / "benches/stability.sp").read_text()
    lines = re.findall(r"^  let loop_gain = .*$", text, re.M)
    assert len(lines) == 1, "the stability bench must compute loop_gain once"
    return lines[0].strip()


def expected_loop_gain(frequency, gm_first, gm_second, c_divider):
    omega = 2j * np.pi * frequency
    stage = 1 / (1 / 100e3 + omega * 10e-12)
    divider = 1 / (1 / 10e3 + 1 / 40e3 + omega * (c_divider + 20e-12))
    return gm_first * stage * gm_second * divider


def expected_margin(gm_first, gm_second, c_divider):
    frequency = np.logspace(3, 9, 200001)
    gain = expected_loop_gain(frequency, gm_first, gm_second, c_divider)
    crossing = np.nonzero(np.abs(gain) >= 1)[0][-1]
    return 180 + np.degrees(np.angle(gain[crossing])), frequency[crossing]


def run(control, folder, gm_first, gm_second, c_divider):
    deck = "\n".join([
        "two-pole loop", f".param gm_first={gm_first} gm_second={gm_second} c_divider={c_divider}", CIRCUIT,
        ".control", control, ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False)
    assert completed.returncode == 0, completed.stdout[-2000:]
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", completed.stdout, re.M):
        values[name] = float(value)
    return values


def bench_control():
    return "\n".join([
        "alter vinject acmag = 1", "alter iinject acmag = 0", "ac dec 40 1k 1g",
        "let voltage_one = v(amplifier_input)", "let current_one = i(vinject)", "set first = $curplot",
        "alter vinject acmag = 0", "alter iinject acmag = 1", "ac dec 40 1k 1g",
        "let voltage_two = v(amplifier_input)", "let current_two = i(vinject)", bench_loop_gain_line(),
        "let gain_db = db(loop_gain)", "let phase_deg = 180 / pi * cph(loop_gain)",
        "meas ac crossing when gain_db=0 fall=last", "meas ac phase_at find phase_deg at=crossing",
        "let margin = 180 + phase_at", "print margin crossing",
        "let low_db = gain_db[0]", "let low_phase = phase_deg[0]", "print low_db low_phase"])


@pytest.mark.parametrize("gm_first, gm_second, c_divider", [(1e-3, 0.1e-3, 5e-12), (1e-3, 0.2e-3, 5e-12),
                                                              (2e-3, 0.1e-3, 40e-12)])
def test_bench_reads_the_known_loop(tmp_path, gm_first, gm_second, c_divider):
    values = run(bench_control(), tmp_path, gm_first, gm_second, c_divider)
    margin, crossing = expected_margin(gm_first, gm_second, c_divider)
    low = expected_loop_gain(np.array([1e3]), gm_first, gm_second, c_divider)[0]
    assert math.isclose(values["low_db"], 20 * math.log10(abs(low)), abs_tol=0.05)
    assert math.isclose(values["low_phase"], math.degrees(np.angle(low)), abs_tol=0.5)
    assert math.isclose(values["margin"], margin, abs_tol=0.5)
    assert math.isclose(values["crossing"], crossing, rel_tol=0.01)


def test_bench_margin_moves_with_the_divider_pole_by_the_known_amount(tmp_path):
    light = run(bench_control(), tmp_path, 1e-3, 0.1e-3, 5e-12)["margin"]
    heavy = run(bench_control(), tmp_path, 1e-3, 0.1e-3, 200e-12)["margin"]
    change = expected_margin(1e-3, 0.1e-3, 200e-12)[0] - expected_margin(1e-3, 0.1e-3, 5e-12)[0]
    assert heavy < light
    assert math.isclose(heavy - light, change, abs_tol=0.5)


def test_positive_feedback_reads_half_a_turn_away(tmp_path):
    values = run(bench_control(), tmp_path, 1e-3, -0.1e-3, 5e-12)
    assert math.isclose(abs(values["low_phase"]), 180, abs_tol=0.5)


@pytest.mark.parametrize("gm_first, gm_second, c_divider", [(1e-3, 0.1e-3, 5e-12), (2e-3, 0.1e-3, 40e-12)])
def test_sizing_deck_reads_the_known_loop(tmp_path, gm_first, gm_second, c_divider):
    control = ldo.margin("toy", 1000).replace("100meg", "1g")
    values = run(control, tmp_path, gm_first, gm_second, c_divider)
    margin, crossing = expected_margin(gm_first, gm_second, c_divider)
    assert math.isclose(values["pm_toy"], margin, abs_tol=0.5)
    assert math.isclose(values["fu_toy"], crossing, rel_tol=0.01)
