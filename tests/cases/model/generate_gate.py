from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# The pass device's gate capacitance against gate drive beside generate.py's pass case: its gate-drain
# part of 0.5 pF, and a gate-source part of 1.0 pF without a channel that rises along a logistic about
# 0.6 V of drive, 60 mV wide, through the case's 1.7 pF at the 0.711 V drive of its middle load.
DRAIN = 0.5e-12
MIDDLE = 1.7e-12
MIDDLE_DRIVE = 0.711037453397896
OFF = 1.0e-12
EDGE = 0.6
WIDTH = 0.06


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def gate_case(folder):
    drive = np.round(np.arange(0, 1.2 + 1e-9, 0.05), 9)
    source = OFF + (MIDDLE - OFF) * logistic((drive - EDGE) / WIDTH) / logistic((MIDDLE_DRIVE - EDGE) / WIDTH)
    np.savetxt(folder / "pass_gate_capacitance", np.column_stack([drive, DRAIN + source]), fmt="%.10e")


if __name__ == "__main__":
    gate_case(HERE / "pass")
