import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ilim settles at 1.05 uA and rises by a lag of 0.2 us that starts 1.5 us after en
REFERENCE = {"settled": 1.05e-6, "delay": 1.5e-6, "lag": 0.2e-6}

# The limit case holds 4.5 mA into 150 ohm, 0.675 V, beside the pass case's 160 kOhm divider. The held
# current falls by 20 % of that per volt as the output falls.
LIMIT = {"held_volts": 0.675, "load": 150, "divider": 160e3, "foldback": 0.2, "drift": 3e-7}
LOADS = (250, 150, 75, 25)


def write_log(path, figures):
    lines = [f"{name} = {value:.9e}" for name, value in figures.items()] + ["end_of_figures = 1"]
    path.write_text("\n".join(lines) + "\n")


def reference_case(folder):
    folder.mkdir(exist_ok=True)
    half = REFERENCE["delay"] + REFERENCE["lag"] * math.log(2)
    start = REFERENCE["delay"] + REFERENCE["lag"] * math.log(10)
    write_log(folder / "reference.log", {"reference_settled": REFERENCE["settled"], "reference_half": half,
                                         "reference_start": start})


def held_volts(load):
    """The output at which the load and the divider draw the held current of its straight line."""
    limit = LIMIT["held_volts"] * (1 / LIMIT["load"] + 1 / LIMIT["divider"])
    conductance = 1 / load + 1 / LIMIT["divider"] - limit * LIMIT["foldback"]
    return limit * (1 - LIMIT["foldback"] * LIMIT["held_volts"]) / conductance


def foldback_table(folder):
    """The limit deck's table of held outputs, as wrdata writes it: the load before each vector."""
    loads = np.array(LOADS, dtype=float)
    held = np.array([held_volts(load) for load in LOADS])
    np.savetxt(folder / "limit_foldback", np.column_stack([loads, held, loads, held * (1 + LIMIT["drift"])]),
               fmt="%.8e")


def main():
    reference_case(HERE / "reference")
    foldback_table(HERE / "limit")


if __name__ == "__main__":
    main()
