import math
from pathlib import Path

import numpy as np

import generate

HERE = Path(__file__).resolve().parent

# the boost's level switch: its current, release, threshold and width, the level node's capacitance,
# the lag through which the switch sees the level, and the kick of each edge of the sink
TOP = 30e-6
RELEASE = 0.98e-6
THRESHOLD = 0.70
WIDTH = 0.01
LEVEL_CAP = 30e-15
DELAY = 5e-9
KICK = 1.5
KICK_LAG = 12e-9

# the level sweep in uA about the release, and the level voltage's fall per uA of level current
EDGE = 0.98
VOLTS_PER_MICROAMP = 4.0
BEFORE = 1.79

# the steps of the level current, up to twice the release and back to half of it, and the turn-on after the step back
STEP_UP = 1.001e-6
STEP_BACK = 2.001e-6
TURN_ON = 2.04e-6


def write_pairs(path, scale, *vectors):
    generate.write_pairs(path, scale, *vectors, fmt="%.10e")


def lagged_crossing(crossed, delay):
    """Time at which a lag of delay behind a ramp from time 0 crosses where the ramp crossed at crossed."""
    low, high = crossed, crossed + 10 * delay
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle - delay * (1 - math.exp(-middle / delay)) < crossed:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def level_node(level):
    return np.clip(THRESHOLD + VOLTS_PER_MICROAMP * (EDGE - level), 0.01, BEFORE)


def sweep(folder):
    level = np.round(np.arange(EDGE - 0.05, EDGE + 0.05 + 1e-9, 0.0005), 7)
    node = level_node(level)
    sink = TOP * 0.5 * (1 + np.tanh((node - THRESHOLD) / WIDTH))
    write_pairs(folder / "boost_level_fine", level, sink)
    write_pairs(folder / "boost_level_node", level, node)


def steps(folder, top=TOP):
    # the node falls on an excess of one release from BEFORE, and the switch acts once its lagged view crosses
    crossed = LEVEL_CAP * (BEFORE - THRESHOLD) / RELEASE
    released = STEP_UP + lagged_crossing(crossed, DELAY)

    # dense samples about each edge, with the sink's fall centred on the release and its rise just before the turn-on
    time = np.concatenate([
        np.arange(0, STEP_UP, 10e-9), np.arange(STEP_UP, STEP_UP + 100e-9, 0.1e-9),
        [released - 0.05e-9, released + 0.05e-9], np.arange(STEP_UP + 100e-9, STEP_BACK, 10e-9),
        np.arange(STEP_BACK, STEP_BACK + 200e-9, 0.1e-9), [TURN_ON - 0.01e-9, TURN_ON],
        np.arange(STEP_BACK + 200e-9, 3e-6 + 1e-12, 10e-9)])
    time = np.unique(np.round(time, 15))

    setting = np.where(time < STEP_UP, 0.0, np.where(time < STEP_BACK, 2 * EDGE, 0.5 * EDGE))
    node = np.where(time < STEP_UP, BEFORE, np.maximum(BEFORE - RELEASE / LEVEL_CAP * (time - STEP_UP), 0.01))
    node = np.where(time < STEP_BACK, node, np.minimum(0.01 + 0.5 * RELEASE / LEVEL_CAP * (time - STEP_BACK), BEFORE))
    sink = np.where(time < released - 0.05e-9, top, 0.0)
    after = time >= TURN_ON
    sink[after] = top * np.exp(KICK * np.exp(-(time[after] - TURN_ON) / KICK_LAG))
    write_pairs(folder / "boost_level_steps", time, sink, node, setting)


def boost_additions(folder):
    """The level voltage and steps beside generate.py's boost case, whose level sweep is the same
    release's, with its 22.09 uA sink."""
    level = np.loadtxt(folder / "boost_level_fine")[:, 0]
    write_pairs(folder / "boost_level_node", level, level_node(level))
    steps(folder, top=22.09e-6)


if __name__ == "__main__":
    sweep(HERE / "level")
    steps(HERE / "level")
    boost_additions(HERE / "boost")
