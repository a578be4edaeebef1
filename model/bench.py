import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import fit
from sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
VERILOG_A = ROOT / "model" / "ldo.va"
LOAD_STEP = ROOT / "benches" / "load_step.sp"
TOP_LEVEL_INCLUDE = ".include spice/ldo.spice"

REFERENCE_VOLTS = 0.9
PASS_OUTPUTS = ("1.1", "1.2", "1.3")
MID_LOAD = {"high": 1.25e-3, "low": 0.25e-3}
LIMIT_LOAD_OHMS = 150
MODEL_NAME = "ldo_fitted"


class BenchError(RuntimeError):
    """The model bench cannot give a trustworthy figure."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def prepared(deck, includes, parameters=None):
    """The deck's text with the corner's includes and parameters after its title line."""
    lines = Path(deck).read_text().splitlines()
    head = [lines[0]] + [f".include {path}" for path in includes]
    head += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join(head + lines[1:]) + "\n"


def simulate(text, folder, names):
    returncode, output = ngspice.run(text, folder)
    return ngspice.read_figures(output, returncode, names)


def read_pairs(path, vectors, least_rows=10):
    """Scale and vectors of a wrdata file, which writes the scale before every vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing simulation output {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled simulation output {path.name}: {error}") from None
    if table.shape[1] != 2 * vectors or table.shape[0] < least_rows:
        raise BenchError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns, not {2 * vectors} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds values that are not finite")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(vectors)]


def characterise_pass(corner):
    folder = corner["folder"] / "pass"
    includes = [corner["header"], corner["netlist"]]
    figures = simulate(
        prepared(DECKS / "pass.sp", includes),
        folder,
        ["gate_total_cap", "gate_drain_cap", "divider_current", "divider_ratio"],
    )
    vdd = corner["vdd"]
    curves = {}
    for output in PASS_OUTPUTS:
        _, gate, current = read_pairs(folder / f"pass_curve_{output}", 2)
        curves[output] = (vdd - gate, current)

    drive, current = curves["1.2"]
    dibl = fit.fit_dibl(drive, curves["1.3"][1], curves["1.1"][1], vdd - 1.3, vdd - 1.1)
    thermal = fit.thermal_voltage(corner["temperature"])
    parameters = fit.fit_pass(drive, current, vdd - 1.2, thermal, dibl)
    parameters["pass_dibl"] = dibl

    # worst error of the fitted current over the load range
    modelled = fit.pass_current(drive, vdd - 1.2, parameters["pass_k"], parameters["pass_threshold"],
                                parameters["pass_slope"], dibl, thermal)
    load_range = (current >= 0.1e-3) & (current <= 4e-3)
    pass_fit_error = 100 * float(np.max(np.abs(modelled[load_range] / current[load_range] - 1)))

    parameters["pass_gate_drain_cap"] = figures["gate_drain_cap"]
    parameters["pass_gate_source_cap"] = figures["gate_total_cap"] - figures["gate_drain_cap"]
    parameters["divider_ratio"] = figures["divider_ratio"]
    parameters["divider_resistance"] = 1.2 / figures["divider_current"]

    # gate voltage of each mode's reference point, read off the simulated curve
    order = np.argsort(current)
    gate_volts = {}
    for mode, load in MID_LOAD.items():
        gate_volts[mode] = vdd - float(np.interp(math.log(load), np.log(current[order]), drive[order]))
    return parameters, gate_volts, pass_fit_error


def characterise_amplifier(corner, gate_volts):
    folder = corner["folder"] / "amplifier"
    includes = [corner["header"], corner["netlist"]]
    names = ["bias_start", "tail_start", "tail_op_error"]
    for mode in ("high", "low"):
        names += [f"tail_{mode}", f"supply_current_{mode}", f"miller_cap_{mode}", f"gate_cap_{mode}"]
    figures = simulate(
        prepared(DECKS / "amplifier.sp", includes,
                 {"gate_volts_high": gate_volts["high"], "gate_volts_low": gate_volts["low"]}),
        folder,
        names,
    )
    if figures["tail_op_error"] > 0.05:
        raise BenchError(f"the operating point's tail differs from the transient's by {100 * figures['tail_op_error']:.1f} %")

    # The bias releases the gate clamp, and the tail follows only once the bias current has charged
    # the mirror's gates, so the mirror's lag takes the time between the two.
    parameters = {
        "start_delay": fit.lag_from_rise(figures["bias_start"]),
        "mirror_delay": fit.lag_from_rise(figures["tail_start"] - figures["bias_start"]),
    }
    for mode in ("high", "low"):
        tail = figures[f"tail_{mode}"]
        feedback, _, current = read_pairs(folder / f"amplifier_input_{mode}", 2)
        gm, offset = fit.fit_amplifier_input(feedback, current, REFERENCE_VOLTS, tail)
        _, gate, current = read_pairs(folder / f"amplifier_output_{mode}", 2)
        resistance = fit.fit_output_resistance(gate, current)
        frequency, real, imaginary = read_pairs(folder / f"amplifier_gm_{mode}", 2)
        pole = fit.fit_mirror_pole(frequency, real + 1j * imaginary)
        parameters.update({
            f"tail_{mode}": tail,
            f"gm_{mode}": gm,
            f"offset_{mode}": offset,
            f"offset_gate_drive_{mode}": corner["vdd"] - gate_volts[mode],
            f"output_resistance_{mode}": resistance,
            f"mirror_pole_{mode}": pole,
            f"supply_current_{mode}": figures[f"supply_current_{mode}"],
        })
    parameters["miller_cap"] = figures["miller_cap_high"]
    parameters["amplifier_output_cap"] = figures["gate_cap_high"]
    return parameters


def characterise_limit(corner, tail, divider_resistance):
    folder = corner["folder"] / "limit"
    includes = [corner["header"], corner["netlist"]]
    figures = simulate(prepared(DECKS / "limit.sp", includes, {"tail_sink": tail}), folder,
                       ["load_current", "limit_drift"])
    if figures["limit_drift"] > 0.01:
        raise BenchError(f"the limited output still moves by {100 * figures['limit_drift']:.1f} % in its last 4 us")
    load = figures["load_current"]
    return load * (1 + LIMIT_LOAD_OHMS / divider_resistance)


def fitted_parameters(corner):
    """Every parameter of model/ldo.va that the corner's block simulations give, and the pass fit's error."""
    parameters, gate_volts, pass_fit_error = characterise_pass(corner)
    parameters.update(characterise_amplifier(corner, gate_volts))
    parameters["current_limit"] = characterise_limit(corner, parameters["tail_high"], parameters["divider_resistance"])
    return parameters, pass_fit_error


def model_card(parameters):
    lines = [f".model {MODEL_NAME} ldo"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    lines += [
        "",
        ".subckt ldo vin gnd vref en mode vout",
        f"nregulator vin gnd vref en mode vout {MODEL_NAME}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ldo.osdi"
    completed = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, check=False)
    if completed.returncode != 0 or not target.is_file():
        raise BenchError("openvaf failed: " + completed.stdout.decode("utf-8", errors="replace")[-500:])
    return target


def loading_model(text, osdi):
    """A deck's text with the compiled model loaded first in its one .control block."""
    lines = text.splitlines()
    controls = [number for number, line in enumerate(lines) if line.strip() == ".control"]
    if len(controls) != 1:
        raise BenchError(f"a deck has {len(controls)} .control lines, not one")
    lines.insert(controls[0] + 1, f"pre_osdi {osdi}")
    return "\n".join(lines) + "\n"


def load_step_decks(corner, model_spice, osdi):
    """The load step bench with the transistors, and the same deck with the model in their place."""
    text = LOAD_STEP.read_text()
    if text.count(TOP_LEVEL_INCLUDE + "\n") != 1 or text.count(".endc") != 1:
        raise BenchError(f"{LOAD_STEP.name} no longer has one '{TOP_LEVEL_INCLUDE}' and one .endc")
    title, body = text.split("\n", 1)
    body = body.replace(".endc", "echo end_of_figures = 1\n.endc")
    transistors = "\n".join([
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        body.replace(TOP_LEVEL_INCLUDE, f".include {ROOT / 'spice' / 'ldo.spice'}"),
    ])
    model = loading_model("\n".join([
        title,
        f".include {corner['header']}",
        body.replace(TOP_LEVEL_INCLUDE, f".include {model_spice}"),
    ]), osdi)
    return transistors, model


def run(corner):
    parameters, pass_fit_error = fitted_parameters(corner)
    folder = corner["folder"]
    model_spice = folder / "ldo_model.spice"
    model_spice.write_text(model_card(parameters))
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner["corner"], "parameters": parameters}, indent=1, sort_keys=True) + "\n")
    osdi = compile_model(folder / "osdi")

    transistor_deck, model_deck = load_step_decks(corner, model_spice, osdi)
    names = ["before", "lowest", "undershoot_mv"]
    transistors = simulate(transistor_deck, folder / "load_step_transistors", names)
    model = simulate(model_deck, folder / "load_step_model", names)

    error = fit.signed_error_pct(model["undershoot_mv"], transistors["undershoot_mv"])
    return parameters, {
        "undershoot_error_pct": abs(error),
        "undershoot_error_signed_pct": error,
        "transistor_undershoot_mv": transistors["undershoot_mv"],
        "model_undershoot_mv": model["undershoot_mv"],
        "model_vout_v": model["before"],
        "transistor_vout_v": transistors["before"],
        "pass_fit_error_pct": pass_fit_error,
    }


def main():
    try:
        corner = environment()
        parameters, figures = run(corner)
    except (BenchError, fit.FitError, ngspice.OutputError, ngspice.SimulationFailed, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(parameters.items()):
        print(f"fitted {name}: {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
