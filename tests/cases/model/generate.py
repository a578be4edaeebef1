import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SUPPLY = 1.8
THERMAL = 8.617333262e-5 * (27 + 273.15)

# pass device: k, threshold, slope factor and drain lowering of the exponential-to-square-law current
PASS = {"k": 10.0, "threshold": 1.1, "slope": 2.5, "dibl": 0.13}
PASS_FIGURES = {"gate_total_cap": 2.2e-12, "gate_drain_cap": 0.5e-12, "divider_current": 7.5e-6, "divider_ratio": 0.75}

# divider: 0.4 pF across the upper 40 kOhm and 10 fF from fb to gnd, read at 1 MHz
DIVIDER = {"feedforward_cap": 0.4e-12, "feedback_cap": 10e-15, "frequency": 1e6}

# Amplifier: the pair's gm in the weak-to-strong form, output resistance and mirror pole as power laws
# of the tail about the high-speed middle point, and offsets of unequal sign in the two modes. Each
# mode has its floor alone (point 0) and the copies of its middle (1) and top load (2), which are the
# copy case's own at 1.25 and 2 mA, and 0.25 and 0.5 mA.
PAIR = {"slope": 1.3, "specific_current": 20e-6}
FLOORS = {"high": 3e-6, "low": 0.13e-6}
COPIES = {"high": (0.0, 12.36e-6, 18.16e-6), "low": (0.0, 2.5e-6, 5.0e-6)}
REFERENCE_TAIL = FLOORS["high"] + COPIES["high"][1]
RESISTANCE = {"at_reference": 450e3, "conductance_exponent": 0.95}
POLE = {"at_reference": 13.5e6, "exponent": 0.8}
OFFSETS = {"high": (1.0e-3, 2.2e-3, 1.0e-3), "low": (1.0e-3, -1.5e-3, 1.0e-3)}
AMPLIFIER_FIGURES = {"bias_start": 0.26e-6, "hold_start": 0.118e-6, "tail_start": 0.33e-6, "tail_op_error": 1e-5,
                     "supply_current_high": 10.5e-6, "supply_current_low": 7.7e-6, "miller_cap_high": 22.8e-12,
                     "gate_cap_high": 0.18e-12, "miller_cap_low": 22.7e-12, "gate_cap_low": 0.17e-12,
                     "input_cap_high": 0.38e-12, "input_cap_low": 0.36e-12}
LIMIT_FIGURES = {"load_current": 4.5e-3, "limit_drift": 3e-7}

# copy: the sense device is the pass device over RATIO with its drain held at least at FLOOR, clamped
COPY = {"ratio": 100.0, "clamp": 22e-6, "sharpness": 5.0, "floor": 0.9, "level": 0.27, "supply": 1.03}
COPY_OUTPUTS = ("1.2", "0.1")

# boost: sink against fb and against the level current (uA), each a falling tanh
BOOST = {"current": 22.09e-6, "threshold": 0.786, "width": 0.3e-3, "release": 0.98, "release_width": 0.004}
BOOST_FIGURES = {"boost_start": 0.28e-6, "release_time": 14.8e-9, "boost_supply_current": 2.05e-6}


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pass_current(drive, source_drain):
    width = 2 * PASS["slope"] * THERMAL
    threshold = PASS["threshold"] - PASS["dibl"] * source_drain
    forward = width * softplus((drive - threshold) / width)
    reverse = width * softplus((drive - threshold - PASS["slope"] * source_drain) / width)
    return PASS["k"] * (forward**2 - reverse**2)


def write_pairs(path, scale, *vectors, fmt="%.8e"):
    """Columns as ngspice's wrdata writes them: the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt=fmt)


def write_log(path, figures):
    lines = [f"{name} = {value:.9e}" for name, value in figures.items()] + ["end_of_figures = 1"]
    path.write_text("\n".join(lines) + "\n")


def pass_case(folder):
    folder.mkdir(exist_ok=True)
    gate = np.arange(0, SUPPLY + 1e-9, 0.02)
    for output in ("1.1", "1.2", "1.3"):
        write_pairs(folder / f"pass_curve_{output}", gate, gate, pass_current(SUPPLY - gate, SUPPLY - float(output)))
    resistance = 1.2 / PASS_FIGURES["divider_current"]
    ratio = PASS_FIGURES["divider_ratio"]
    s = 2j * math.pi * DIVIDER["frequency"]
    upper = 1 / ((1 - ratio) * resistance) + s * DIVIDER["feedforward_cap"]
    lower = 1 / (ratio * resistance) + s * DIVIDER["feedback_cap"]
    response = upper / (upper + lower)
    write_log(folder / "pass.log", dict(PASS_FIGURES, feedback_real=response.real, feedback_imag=response.imag))


def pair_gm(tail):
    inversion = 0.5 * tail / PAIR["specific_current"]
    return 0.5 * tail / (PAIR["slope"] * THERMAL) * 2 / (1 + np.sqrt(1 + 4 * inversion))


def amplifier_case(folder):
    folder.mkdir(exist_ok=True)
    figures = dict(AMPLIFIER_FIGURES)
    for mode in ("high", "low"):
        figures[f"tail_{mode}"] = FLOORS[mode]
        for point, copy in enumerate(COPIES[mode]):
            tail = FLOORS[mode] + copy
            figures[f"total_tail_{mode}_{point}"] = tail
            gm = pair_gm(tail)
            feedback = np.arange(0.8, 1.0 + 1e-9, 0.001)
            current = tail * np.tanh(gm * (feedback - 0.9 - OFFSETS[mode][point]) / tail)
            write_pairs(folder / f"amplifier_input_{mode}_{point}", feedback, feedback, current)

            resistance = RESISTANCE["at_reference"] * (tail / REFERENCE_TAIL) ** -RESISTANCE["conductance_exponent"]
            gate = np.linspace(0.9, 1.1, 21)
            write_pairs(folder / f"amplifier_output_{mode}_{point}", gate, gate, 1e-8 - (gate - 1.0) / resistance)

            pole = POLE["at_reference"] * (tail / REFERENCE_TAIL) ** POLE["exponent"]
            frequency = np.logspace(2, 8, 121)
            response = gm * (0.5 + 0.5 / (1 + 1j * frequency / pole))
            write_pairs(folder / f"amplifier_gm_{mode}_{point}", frequency, response.real, response.imag)
    write_log(folder / "amplifier.log", figures)


def sense_share(drive, vout):
    width = 2 * PASS["slope"] * THERMAL
    drain = vout + width * softplus((COPY["floor"] - vout) / width)
    return pass_current(drive, SUPPLY - drain) / pass_current(drive, SUPPLY - vout)


def copy_case(folder):
    folder.mkdir(exist_ok=True)
    gate = np.arange(SUPPLY, -1e-9, -0.02)
    drive = SUPPLY - gate
    for output in COPY_OUTPUTS:
        current = pass_current(drive, SUPPLY - float(output))
        raw = current * sense_share(drive, float(output)) / COPY["ratio"]
        copy = raw / (1 + (raw / COPY["clamp"]) ** COPY["sharpness"]) ** (1 / COPY["sharpness"])
        write_pairs(folder / f"copy_curve_{output}", gate, current, copy, COPY["level"] * copy, COPY["supply"] * copy)
    write_log(folder / "copy.log", {})


def falling(x, edge, width, top):
    return top * 0.5 * (1 - np.tanh((x - edge) / width))


def boost_case(folder):
    folder.mkdir(exist_ok=True)
    edge, width, top = BOOST["threshold"], BOOST["width"], BOOST["current"]
    feedback = np.arange(0.5, 1.0 + 1e-9, 0.002)
    write_pairs(folder / "boost_feedback", feedback, falling(feedback, edge, width, top))
    feedback = np.arange(edge - 0.004, edge + 0.004 + 1e-9, 0.00004)
    write_pairs(folder / "boost_feedback_fine", feedback, falling(feedback, edge, width, top))
    edge, width = BOOST["release"], BOOST["release_width"]
    level = np.arange(0, 3 + 1e-9, 0.02)
    write_pairs(folder / "boost_level", level, falling(level, edge, width, top))
    level = np.arange(edge - 0.05, edge + 0.05 + 1e-9, 0.0005)
    write_pairs(folder / "boost_level_fine", level, falling(level, edge, width, top))
    write_log(folder / "boost.log", BOOST_FIGURES)


def limit_case(folder):
    folder.mkdir(exist_ok=True)
    write_log(folder / "limit.log", LIMIT_FIGURES)


def main():
    pass_case(HERE / "pass")
    copy_case(HERE / "copy")
    amplifier_case(HERE / "amplifier")
    boost_case(HERE / "boost")
    limit_case(HERE / "limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
