import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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


def exact_margin(zeta, wn, tau, amplitude):
    """Least margin of L = T / (1 - T) for T = A wn^2 / (s^2 + 2 zeta wn s + wn^2) + (1 - A) / (1 + s tau),
    from the roots of |P(jw)|^2 = |Q(jw) - P(jw)|^2 with T = P / Q, the phase summed over L's poles and zeros."""
    second = np.array([1.0, 2 * zeta * wn, wn ** 2])
    first = np.array([tau, 1.0])
    numerator = np.polyadd(amplitude * wn ** 2 * first, (1 - amplitude) * second)
    denominator = np.polysub(np.polymul(second, first), numerator)

    # s = jw turns each polynomial into one in w with complex coefficients
    def in_omega(poly):
        degree = len(poly) - 1
        return np.array([c * 1j ** (degree - k) for k, c in enumerate(poly)])

    def power(poly):
        coefficients = in_omega(poly)
        return np.polymul(coefficients, np.conj(coefficients)).real

    roots = np.roots(np.polysub(power(numerator), power(denominator)))
    crossovers = [r.real for r in roots if abs(r.imag) <= 1e-6 * abs(r) and r.real > 0]
    assert crossovers

    def phase(poly, w):
        poly = np.trim_zeros(poly, "f")
        return sum(cmath.phase(1j * w - root) for root in np.roots(poly)) + cmath.phase(poly[0])

    return min(180 + math.degrees(phase(numerator, w) - phase(denominator, w)) for w in crossovers)


def test_second_order_relation_at_known_points():
    assert step_margin.phase_margin(0.5, 1e8)[0] == pytest.approx(51.83, rel=0, abs=0.05)
    assert step_margin.phase_margin(1.0, 1e8)[0] == pytest.approx(76.35, rel=0, abs=0.05)


def test_closed_form_agrees_at_known_points():
    assert exact_margin(0.5, 1e8, 0.0, 1.0) == pytest.approx(51.83, rel=0, abs=0.05)
    assert exact_margin(1.0, 1e8, 0.0, 1.0) == pytest.approx(76.35, rel=0, abs=0.05)


def test_synthetic_step_gives_its_margin(tmp_path):
    for zeta in (0.3, 0.5, 0.8):
        path = tmp_path / f"step_{zeta}.txt"
        write_step(path, zeta, 20e6)
        code, stdout = run(path)
        assert code == 0
        assert abs(margin_of(stdout) - exact_margin(zeta, 2 * np.pi * 20e6, 0.0, 1.0)) < 2.0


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
    assert abs(margin_of(stdout) - exact_margin(0.7, 2 * np.pi * 50e6, 120e-9, 0.75)) < 2.0


# A fast part under one half leaves the fast band's loop gain under 1, and the crossover falls among the
# doublet's frequencies; the limiter held at the knee of its foldback gave such a response.
def test_weak_fast_part_crosses_over_at_the_doublet(tmp_path):
    path = tmp_path / "weak.txt"
    write_step(path, 1.02, 32.4e6, amplitude=0.47, tau=0.39e-6)
    code, stdout = run(path)
    assert code == 0
    assert margin_of(stdout) == pytest.approx(exact_margin(1.02, 2 * np.pi * 32.4e6, 0.39e-6, 0.47), rel=0, abs=2.0)


def test_doublet_lowers_the_margin_of_the_fast_part():
    alone = step_margin.phase_margin(0.7, 2 * np.pi * 50e6)[0]
    with_doublet = step_margin.phase_margin(0.7, 2 * np.pi * 50e6, 120e-9, 0.75)[0]
    assert with_doublet == pytest.approx(exact_margin(0.7, 2 * np.pi * 50e6, 120e-9, 0.75), rel=0, abs=0.05)
    assert alone == pytest.approx(exact_margin(0.7, 2 * np.pi * 50e6, 0.0, 1.0), rel=0, abs=0.05)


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


def overdamped_step(path, zeta, amplitude, tau, slow_pole=1e7, span=3e-6):
    """A closed loop of two real poles, the slower at slow_pole (1/s), with a slow doublet beside it, written
    from its own closed form; returns the margin of its unity loop from exact_margin."""
    wn = slow_pole / (zeta - math.sqrt(zeta ** 2 - 1))
    fast_pole = wn ** 2 / slow_pole
    time = np.linspace(0, span, 3001)
    two_poles = 1 - (fast_pole * np.exp(-slow_pole * time)
                     - slow_pole * np.exp(-fast_pole * time)) / (fast_pole - slow_pole)
    doublet = 1 - np.exp(-time / tau) if tau else 0
    response = amplitude * two_poles + (1 - amplitude) * doublet
    np.savetxt(path, np.column_stack((40e-6 + time, 1e-6 + 2e-6 * response)))
    return exact_margin(zeta, wn, tau, amplitude)


# The limiter's loop reads overdamped. Each doublet here is five times slower than the slow pole, inside
# the range in which the fit looks for a slow part (from three half-rise times); nearer the pole the fit
# cannot tell the two apart.
@pytest.mark.parametrize("zeta, amplitude, tau", [(1.2, 1.0, 0), (1.5, 0.7, 0.5e-6), (2.0, 0.85, 0.5e-6)])
def test_overdamped_step_gives_its_closed_form_margin(tmp_path, zeta, amplitude, tau):
    path = tmp_path / "overdamped.txt"
    expected = overdamped_step(path, zeta, amplitude, tau)
    code, stdout = run(path)
    assert code == 0
    assert margin_of(stdout) == pytest.approx(expected, rel=0, abs=1.0)
