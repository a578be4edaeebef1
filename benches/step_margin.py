"""Phase margin of a loop from its closed-loop step response.

The file is written by ngspice wrdata: time and value in the first two columns, the first row at the
step instant holding the settled value before the step. The response is normalised to its final value
and fitted with a second-order step, A s2(zeta, wn, t) + (1 - A) (1 - exp(-t / tau)). The second term
takes up a slow doublet, such as the pole of an output held by a resistor and its decoupling. The fit
is the closed loop T(s) = A wn^2 / (s^2 + 2 zeta wn s + wn^2) + (1 - A) / (1 + s tau) of a unity loop
L = T / (1 - T), and the margin is the least of 180 degrees plus the phase of L at each frequency where
|L| = 1. With A = 1 this is the usual relation of zeta to the margin of wn^2 / (s (s + 2 zeta wn)).

usage: python3 benches/step_margin.py [FILE]     (default $SIGNOFF_DIR/step_limit.txt)
"""

import os
import sys

import numpy as np

MIN_ROWS = 50
SETTLED_FRACTION = 0.02
FIT_RMS_LIMIT = 0.03
RESAMPLE_POINTS = 400
GRID_POINTS = 20001


class StepError(Exception):
    pass


def read_response(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StepError(f"cannot read {path}: {error}")
    if data.shape[0] < MIN_ROWS or data.shape[1] < 2:
        raise StepError(f"{path}: expected two columns and {MIN_ROWS} rows or more")
    time, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise StepError(f"{path}: values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise StepError(f"{path}: time does not increase")
    return time - time[0], value


def normalise(time, value):
    settled = time >= 0.9 * time[-1]
    final = np.mean(value[settled])
    step = final - value[0]
    if step == 0 or not np.isfinite(step):
        raise StepError("no step in the response")
    response = (value - value[0]) / step
    if np.ptp(response[settled]) > SETTLED_FRACTION:
        raise StepError("the response has not settled by the end of the file")
    return response


def second_order_step(zeta, wn, t):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), for arrays t."""
    x = wn * t
    if zeta < 1 - 1e-6:
        wd = np.sqrt(1 - zeta * zeta)
        phase = np.arccos(zeta)
        return 1 - np.exp(-zeta * x) * np.sin(wd * x + phase) / wd
    if zeta > 1 + 1e-6:
        root = np.sqrt(zeta * zeta - 1)
        fast, slow = zeta + root, zeta - root
        return 1 + (slow * np.exp(-fast * x) - fast * np.exp(-slow * x)) / (fast - slow)
    return 1 - np.exp(-x) * (1 + x)


def fit_residual(fast, tau, t, y):
    """Best amplitude A and the rms residual for one fast step and one tau; tau = 0 means no slow part."""
    if tau == 0:
        return 1.0, np.sqrt(np.mean((y - fast) ** 2))
    slow = 1 - np.exp(-t / tau)
    basis = fast - slow
    norm = np.dot(basis, basis)
    amplitude = np.dot(y - slow, basis) / norm if norm > 0 else 1.0
    amplitude = min(max(amplitude, 0.2), 1.0)
    return amplitude, np.sqrt(np.mean((y - slow - amplitude * basis) ** 2))


def fit(time, response):
    # resample on a logarithmic time grid so the fast edge and the slow tail weigh alike
    start = time[1]
    grid = np.geomspace(start, time[-1], RESAMPLE_POINTS)
    y = np.interp(grid, time, response)
    half = grid[np.argmax(y >= 0.5)] if np.any(y >= 0.5) else grid[-1]

    # coarse grid, then three rounds of finer grids around the best point
    zetas = np.geomspace(0.05, 5, 60)
    wns = np.geomspace(0.2, 20, 40) / half
    taus = np.concatenate(([0.0], np.geomspace(3 * half, 3 * time[-1], 20)))
    best = (np.inf, None)
    for round_number in range(4):
        for zeta in zetas:
            for wn in wns:
                fast = second_order_step(zeta, wn, grid)
                for tau in taus:
                    amplitude, rms = fit_residual(fast, tau, grid, y)
                    if rms < best[0]:
                        best = (rms, (zeta, wn, tau, amplitude))
        zeta, wn, tau, _ = best[1]
        span = 0.5 ** (round_number + 1)
        zetas = zeta * np.geomspace(1 - span * 0.6, 1 + span, 11)
        wns = wn * np.geomspace(1 - span * 0.6, 1 + span, 11)
        taus = [0.0] if tau == 0 else tau * np.geomspace(1 - span * 0.6, 1 + span, 7)
    return best


def closed_loop(zeta, wn, tau, amplitude, s):
    """The fitted closed loop T at the complex frequencies s."""
    fast = wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    slow = 1 / (1 + s * tau) if tau else 0
    return amplitude * fast + (1 - amplitude) * slow


def loop_gain(zeta, wn, tau, amplitude, omega):
    closed = closed_loop(zeta, wn, tau, amplitude, 1j * omega)
    return closed / (1 - closed)


def phase_margin(zeta, wn, tau=0.0, amplitude=1.0):
    """Least phase margin in degrees, and its crossover in rad/s, of the unity loop whose closed loop is the fit."""
    lowest = 1e-3 * min(wn, 1 / tau) if tau else 1e-3 * wn
    omega = np.geomspace(lowest, 1e3 * wn, GRID_POINTS)
    loop = loop_gain(zeta, wn, tau, amplitude, omega)
    above = np.abs(loop) > 1
    if not above[0] or above[-1]:
        raise StepError("the loop gain does not fall through 1 inside the searched band")

    # the phase unwrapped from the low end, where the loop is an integrator at -90 degrees
    phase = np.unwrap(np.angle(loop))
    margins = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = np.log(omega[index]), np.log(omega[index + 1])
        for _ in range(60):
            middle = (low + high) / 2
            if (abs(loop_gain(zeta, wn, tau, amplitude, np.exp(middle))) > 1) == above[index]:
                low = middle
            else:
                high = middle
        crossover = np.exp(low)
        angle = np.angle(loop_gain(zeta, wn, tau, amplitude, crossover))
        angle += 2 * np.pi * np.round((phase[index] - angle) / (2 * np.pi))
        margins.append((180 + np.degrees(angle), crossover))
    return min(margins)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "step_limit.txt")
    else:
        print("usage: step_margin.py FILE", file=sys.stderr)
        return 2
    try:
        time, value = read_response(path)
        response = normalise(time, value)
        rms, (zeta, wn, tau, amplitude) = fit(time, response)
        if rms > FIT_RMS_LIMIT:
            raise StepError(f"the second-order fit misses by {rms:.3f} rms")
    except StepError as error:
        print(f"step_margin: {error}", file=sys.stderr)
        return 1
    print(f"step_margin: zeta {zeta:.3f}, fn {wn / 2 / np.pi:.4g} Hz, fast part {amplitude:.2f},"
          f" slow tau {tau:.3g} s, fit rms {rms:.4f}", file=sys.stderr)
    try:
        margin, crossover = phase_margin(zeta, wn, tau, amplitude)
    except StepError as error:
        print(f"step_margin: {error}", file=sys.stderr)
        return 1
    print(f"step_margin: crossover {crossover / 2 / np.pi:.4g} Hz", file=sys.stderr)
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
