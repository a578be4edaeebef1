import json
import math
import os
import re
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
WAKE = ROOT / "benches" / "wake.sp"
TOP_LEVEL = ROOT / "spice" / "ldo.spice"
TOP_LEVEL_INCLUDE = ".include spice/ldo.spice"
MODEL_NAME = "ldo_fitted"

REFERENCE_VOLTS = 0.9
PASS_OUTPUTS = ("1.1", "1.2", "1.3")
COPY_OUTPUTS = ("1.2", "0.1")
DIVIDER_FREQUENCY = 1e6
MID_LOAD = {"high": 1.25e-3, "low": 0.25e-3}
TOP_LOAD = {"high": 2e-3, "low": 0.5e-3}
LIMIT_LOAD_OHMS = 150

# the loads of the limit deck's table of held outputs, in its order
FOLDBACK_LOADS = (250, 150, 75, 25)

# the amplifier's three points in each mode: the floor alone, then with the copy of the middle and the top load
AMPLIFIER_POINTS = (0, 1, 2)
REFERENCE_POINT = ("high", 1)

# a copy under this share of its clamp is read as unclamped
UNCLAMPED_SHARE = 0.25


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
        prepared(DECKS / "pass.sp", includes, {"divider_frequency": DIVIDER_FREQUENCY}),
        folder,
        ["gate_total_cap", "gate_drain_cap", "divider_current", "divider_ratio", "feedback_real", "feedback_imag"],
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
    response = figures["feedback_real"] + 1j * figures["feedback_imag"]
    feedforward, feedback = fit.divider_caps(parameters["divider_ratio"], parameters["divider_resistance"], response,
                                             DIVIDER_FREQUENCY)
    parameters["divider_feedforward_cap"] = feedforward
    parameters["divider_feedback_cap"] = feedback

    # gate voltage of each mode's reference point, read off the simulated curve where it rises
    read = current >= 0.1 * min(MID_LOAD.values())
    order = np.argsort(current[read])
    if np.any(np.diff(drive[read][order]) <= 0):
        raise BenchError("the pass current does not rise with gate drive over the load range")
    gate_volts = {}
    for mode, load in MID_LOAD.items():
        gate_volts[mode] = vdd - float(np.interp(math.log(load), np.log(current[read][order]), drive[read][order]))
    return parameters, gate_volts, pass_fit_error


def characterise_gate_capacitance(corner, pass_parameters, gate_volts):
    """The pass device's gate-source capacitance against gate drive, from the pass run's table of the
    gate's capacitance, which characterise_pass leaves behind, through the value at the middle load."""
    drive, total = read_pairs(corner["folder"] / "pass" / "pass_gate_capacitance", 1, least_rows=6)
    if np.any(np.diff(drive) <= 0):
        raise BenchError("the pass run's gate capacitance is not tabled against a rising drive")
    return fit.fit_gate_capacitance(drive, total, pass_parameters["pass_gate_drain_cap"],
                                    pass_parameters["pass_gate_source_cap"], corner["vdd"] - gate_volts["high"])


def characterise_copy(corner, pass_parameters, thermal):
    folder = corner["folder"] / "copy"
    includes = [corner["header"], corner["netlist"]]
    simulate(prepared(DECKS / "copy.sp", includes), folder, [])
    vdd = corner["vdd"]
    curves = {}
    for output in COPY_OUTPUTS:
        curves[output] = read_pairs(folder / f"copy_curve_{output}", 4)
    high, low = (float(output) for output in COPY_OUTPUTS)
    gate, pass_current, copy, level, supply = curves[COPY_OUTPUTS[0]]
    low_gate, low_pass, low_copy = curves[COPY_OUTPUTS[1]][:3]
    if len(low_gate) != len(gate) or np.any(np.abs(low_gate - gate) > 1e-9):
        raise BenchError("the copy's two curves are not swept over the same gate voltages")
    drive = vdd - gate

    # the sense drain's floor from the copy's drop near gnd, read where the clamp does not act
    largest = float(copy.max())
    unclamped = (pass_current >= 50e-6) & (low_pass >= 50e-6) & (copy < UNCLAMPED_SHARE * largest)
    measured = (low_copy[unclamped] / copy[unclamped]) / (low_pass[unclamped] / pass_current[unclamped])
    floor = fit.fit_sense_floor(drive[unclamped], vdd, low, high, measured, pass_parameters, thermal)

    # ratio and clamp against the sense device's own current at 1.2 V out
    sense = pass_current * fit.sense_share(drive, vdd, high, floor, pass_parameters, thermal)
    parameters = fit.fit_copy(sense, copy)
    parameters["copy_drain_floor"] = floor

    # the level's and the sense branch's shares of the copy, read below the clamp
    unclamped = (pass_current >= 50e-6) & (copy < UNCLAMPED_SHARE * parameters["copy_clamp"])
    parameters["level_ratio"] = fit.fit_share(copy, level, unclamped)
    parameters["copy_supply_ratio"] = fit.fit_share(copy, supply, unclamped)

    # worst error of the fitted copy over the load range, at both outputs
    errors = []
    for output in COPY_OUTPUTS:
        gate, current, measured_copy = curves[output][:3]
        load_range = (current >= 0.1e-3) & (current <= 4e-3)
        share = fit.sense_share(vdd - gate[load_range], vdd, float(output), floor, pass_parameters, thermal)
        modelled = fit.clamped_copy(current[load_range] * share, parameters["copy_ratio"], parameters["copy_clamp"],
                                    parameters["copy_sharpness"])
        errors.append(float(np.max(np.abs(modelled / measured_copy[load_range] - 1))))
    return parameters, 100 * max(errors)


def copy_points(copy_parameters):
    """The copy at each mode's middle and top load, which the amplifier deck adds to the floor."""
    points = {}
    for mode in ("high", "low"):
        for name, load in (("mid", MID_LOAD[mode]), ("top", TOP_LOAD[mode])):
            points[f"copy_{name}_{mode}"] = float(fit.clamped_copy(
                load, copy_parameters["copy_ratio"], copy_parameters["copy_clamp"], copy_parameters["copy_sharpness"]))
    return points


def characterise_amplifier(corner, gate_volts, copies, thermal):
    folder = corner["folder"] / "amplifier"
    includes = [corner["header"], corner["netlist"]]
    names = ["bias_start", "hold_start", "tail_start", "tail_op_error"]
    for mode in ("high", "low"):
        names += [f"tail_{mode}", f"supply_current_{mode}", f"miller_cap_{mode}", f"gate_cap_{mode}", f"input_cap_{mode}"]
        names += [f"total_tail_{mode}_{point}" for point in AMPLIFIER_POINTS]
    figures = simulate(
        prepared(DECKS / "amplifier.sp", includes,
                 dict(copies, gate_volts_high=gate_volts["high"], gate_volts_low=gate_volts["low"])),
        folder,
        names,
    )
    if figures["tail_op_error"] > 0.05:
        raise BenchError(f"the operating point's tail differs from the transient's by {100 * figures['tail_op_error']:.1f} %")

    # The tail follows only once the bias current has charged the mirror's gates, so the mirror's lag
    # runs from the bias's start; hold, which releases the gate clamp, rises part way through the bias's.
    start_delay = fit.lag_from_rise(figures["bias_start"])
    parameters = {
        "start_delay": start_delay,
        "start_share": fit.START_SHARE,
        "hold_share": fit.share_at(figures["hold_start"], start_delay),
        "mirror_delay": fit.lag_from_rise(figures["tail_start"] - figures["bias_start"]),
    }

    # each point's tail must be the floor and the copy that the deck was asked for
    points = {}
    for mode in ("high", "low"):
        asked = [0.0, copies[f"copy_mid_{mode}"], copies[f"copy_top_{mode}"]]
        for point in AMPLIFIER_POINTS:
            tail = figures[f"total_tail_{mode}_{point}"]
            expected = figures[f"tail_{mode}"] + asked[point]
            if abs(tail / expected - 1) > 0.02:
                raise BenchError(f"the amplifier's tail at {mode} {point} is {tail:.4g} A, "
                                 f"not the floor and copy of {expected:.4g} A")
            suffix = f"{mode}_{point}"
            feedback, _, current = read_pairs(folder / f"amplifier_input_{suffix}", 2)
            gm, offset = fit.fit_amplifier_input(feedback, current, REFERENCE_VOLTS, tail)
            _, gate, current = read_pairs(folder / f"amplifier_output_{suffix}", 2)
            resistance = fit.fit_output_resistance(gate, current)
            frequency, real, imaginary = read_pairs(folder / f"amplifier_gm_{suffix}", 2)
            pole = fit.fit_mirror_pole(frequency, real + 1j * imaginary)
            points[(mode, point)] = {"tail": tail, "gm": gm, "offset": offset, "resistance": resistance, "pole": pole}

    # gm against the tail in one curve for both modes, since the mode sets only the floor
    tails = np.array([point["tail"] for point in points.values()])
    gms = np.array([point["gm"] for point in points.values()])
    parameters.update(fit.fit_pair(tails, gms, thermal))
    modelled = fit.pair_gm(tails, parameters["pair_slope"], parameters["pair_specific_current"], thermal)
    pair_fit_error = 100 * float(np.max(np.abs(modelled / gms - 1)))

    # output conductance and mirror pole as power laws of the tail about the high-speed middle point
    reference = points[REFERENCE_POINT]["tail"]
    conductance, conductance_exponent = fit.fit_power_law(
        tails, [1 / point["resistance"] for point in points.values()], reference)
    pole, pole_exponent = fit.fit_power_law(tails, [point["pole"] for point in points.values()], reference)
    parameters.update({
        "tail_reference": reference,
        "output_resistance": 1 / conductance,
        "output_conductance_exponent": conductance_exponent,
        "mirror_pole": pole,
        "mirror_pole_exponent": pole_exponent,
    })

    # the offsets where each mode regulates its middle load
    for mode in ("high", "low"):
        parameters.update({
            f"tail_{mode}": figures[f"tail_{mode}"],
            f"offset_{mode}": points[(mode, 1)]["offset"],
            f"offset_gate_drive_{mode}": corner["vdd"] - gate_volts[mode],
            f"supply_current_{mode}": figures[f"supply_current_{mode}"],
        })
    parameters["miller_cap"] = figures["miller_cap_high"]
    parameters["amplifier_output_cap"] = figures["gate_cap_high"]
    parameters["amplifier_input_cap"] = figures["input_cap_high"]
    return parameters, pair_fit_error


def wire_load(net, top_level=TOP_LEVEL):
    """The top level's estimated wire load on net, in farads, from its line cwire_NET NET gnd VALUE."""
    path = Path(top_level)
    if not path.is_file():
        raise BenchError(f"missing top level {path.name}")
    units = {"f": 1e-15, "p": 1e-12}
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == f"cwire_{net}" and words[1:3] == [net, "gnd"]:
            match = re.fullmatch(r"([0-9.]+)([fp])", words[3].lower())
            if not match:
                raise BenchError(f"{path.name}: garbled wire load {line.strip()!r}")
            found.append(float(match.group(1)) * units[match.group(2)])
    if len(found) != 1:
        raise BenchError(f"{path.name} has {len(found)} wire loads on {net}, not one")
    return found[0]


def characterise_boost(corner, gate_volts, start_delay):
    folder = corner["folder"] / "boost"
    includes = [corner["header"], corner["netlist"]]
    figures = simulate(prepared(DECKS / "boost.sp", includes,
                                {"gate_volts": gate_volts, "level_wire_cap": wire_load("level")}), folder,
                       ["boost_start", "release_time", "boost_supply_current"])

    # sink against fb, and its release against the level current, which the deck sweeps in uA
    feedback, sink = read_pairs(folder / "boost_feedback", 1)
    boost_current = float(sink[0])
    feedback, sink = read_pairs(folder / "boost_feedback_fine", 1)
    threshold, width = fit.fit_switch(feedback, sink, boost_current)
    _, sink = read_pairs(folder / "boost_level", 1)
    if abs(float(sink[0]) / boost_current - 1) > 0.02:
        raise BenchError(f"the boost sinks {sink[0]:.4g} A at no level current but {boost_current:.4g} A at low fb")
    level, sink = read_pairs(folder / "boost_level_fine", 1)
    release, _ = fit.fit_switch(1e-6 * level, sink, boost_current)

    # A level stepped to twice the release takes the level node from vin to the inverter's vin / 2 on
    # an excess of one release current, which gives the node's capacitance.
    level_cap = release * figures["release_time"] / (0.5 * corner["vdd"])
    return {
        "boost_current": boost_current,
        "boost_offset": REFERENCE_VOLTS - threshold,
        "boost_width": width,
        "boost_release": release,
        "level_cap": level_cap,
        "boost_share": fit.share_at(figures["boost_start"], start_delay),
        "boost_supply_current": figures["boost_supply_current"],
    }


def level_steps(corner):
    """The boost run's steps of the level current, which characterise_boost leaves behind: time, sink,
    level voltage and level setting, cut into the step up and the step back, each timed from where the
    setting has reached its new value."""
    time, sink, level, setting = read_pairs(corner["folder"] / "boost" / "boost_level_steps", 3)
    high, low = float(setting.max()), float(setting[-1])
    if high <= 0 or not 0 < low < high or setting[0] != 0:
        raise BenchError("the boost run's level setting does not step up from none and back part of the way")
    band = 1e-3 * high
    up = int(np.argmax(setting >= high - band))
    back = up + int(np.argmax(setting[up:] <= low + band))
    leaving = up + int(np.argmax(setting[up:] < high - band))
    if np.any(setting[leaving:back] > high) or np.any(np.abs(setting[back:] - low) > band):
        raise BenchError("the boost run's level setting does not step back once and stay there")
    step_up = (time[up:back] - time[up], sink[up:back], level[up:back], float(level[up - 1]))
    step_back = (time[back:] - time[back], sink[back:], level[back:])
    return step_up, step_back


def characterise_level(corner, boost):
    """The boost's level switch from the boost run: its threshold and width on the level voltage, the
    level node's capacitance in the loop, the switch's lag, and the kick that each edge of the sink
    couples into iboost, which moves the sink and the level's own source together.

    The step up to twice the release pulls the node down on an excess of one release current, so the
    time to the threshold gives the capacitance and the rest of the release time the lag through which
    the switch sees the level. The step back lets the node rise and the boost turn on with its bump.
    """
    folder = corner["folder"] / "boost"
    _, sink = read_pairs(folder / "boost_level_fine", 1)
    _, level = read_pairs(folder / "boost_level_node", 1)
    if len(sink) != len(level):
        raise BenchError("the level sweep's sink and voltage have different lengths")
    top = boost["boost_current"]
    threshold, width = fit.level_switch_point(level, sink, top)

    (time, sink, level, before), (back_time, back_sink, _) = level_steps(corner)
    crossed = fit.first_time_below(time, level, threshold, 0.0)
    released = fit.first_time_below(time, sink, 0.5 * top, 0.0)
    if before <= threshold or released <= crossed:
        raise BenchError(f"the level stepped from {before:.4g} V crosses its threshold of {threshold:.4g} V "
                         f"at {crossed:.4g} s, after the release at {released:.4g} s")
    level_cap = boost["boost_release"] * crossed / (before - threshold)

    # the bump at the turn-on: its peak over the settled sink, and the charge that it adds from half-way on
    settled = float(back_sink[-1])
    if abs(settled / top - 1) > 0.02:
        raise BenchError(f"the boost settles at {settled:.4g} A after the step back, not at {top:.4g} A")
    on = np.nonzero(back_sink >= 0.5 * settled)[0]
    if len(on) == 0 or on[0] == 0:
        raise BenchError("the boost does not turn on again after the step back")
    peak = float(back_sink.max()) / settled
    charge = float(np.trapezoid(back_sink[on[0]:] / settled - 1, back_time[on[0]:]))

    kick, kick_lag = fit.fit_kick(peak, charge)
    delay = fit.fit_release_delay(crossed, released)
    return {"level_threshold": threshold, "level_width": width, "level_cap": level_cap,
            "release_delay": delay, "kick": kick, "kick_lag": kick_lag}


def characterise_limit(corner, tail, divider_resistance):
    folder = corner["folder"] / "limit"
    includes = [corner["header"], corner["netlist"]]
    figures = simulate(prepared(DECKS / "limit.sp", includes, {"tail_sink": tail}), folder,
                       ["load_current", "limit_drift"])
    if figures["limit_drift"] > 0.01:
        raise BenchError(f"the limited output still moves by {100 * figures['limit_drift']:.1f} % in its last 4 us")
    load = figures["load_current"]
    return load * (1 + LIMIT_LOAD_OHMS / divider_resistance)


def characterise_foldback(corner, current_limit, divider_resistance):
    """How the current that the limiter holds moves with the output, from the limit deck's table of held
    outputs at four loads, which its run in characterise_limit leaves behind."""
    load, held, held_before = read_pairs(corner["folder"] / "limit" / "limit_foldback", 2, least_rows=len(FOLDBACK_LOADS))
    if tuple(load) != FOLDBACK_LOADS:
        raise BenchError(f"the limit deck's table holds the loads {list(load)}, not {list(FOLDBACK_LOADS)}")
    if np.any(held <= 0):
        raise BenchError("the limit deck's table holds an output that is not positive")
    drift = np.abs(held / held_before - 1)
    if np.any(drift > 0.01):
        worst = int(np.argmax(drift))
        raise BenchError(f"the limited output at {FOLDBACK_LOADS[worst]} ohm still moves by "
                         f"{100 * drift[worst]:.1f} % in its last 4 us")

    # the pass device carries the load and the divider
    currents = held / load + held / divider_resistance
    anchor = FOLDBACK_LOADS.index(LIMIT_LOAD_OHMS)
    if abs(currents[anchor] / current_limit - 1) > 1e-6:
        raise BenchError(f"the table's current at {LIMIT_LOAD_OHMS} ohm is {currents[anchor]:.6g} A, "
                         f"not the limit of {current_limit:.6g} A")
    foldback, fit_error = fit.fit_foldback(held, currents, float(held[anchor]), current_limit, corner["vdd"])
    return {"limit_volts": float(held[anchor]), "limit_foldback": foldback}, fit_error


def characterise_reference(corner):
    """ilim's start-up from en: a delay, which the model gives as a line whose lag reaches START_SHARE
    at the delay's end, and then ilim's own lag."""
    folder = corner["folder"] / "reference"
    includes = [corner["header"], corner["netlist"]]
    figures = simulate(prepared(DECKS / "reference.sp", includes), folder,
                       ["reference_settled", "reference_half", "reference_start"])
    if figures["reference_settled"] <= 0:
        raise BenchError(f"ilim settles at {figures['reference_settled']:.4g} A, which is no reference")
    delay, lag = fit.delay_and_lag(figures["reference_half"], figures["reference_start"])
    return {
        "reference_line_delay": fit.lag_from_rise(delay) if delay > 0 else 0.0,
        "reference_delay": lag,
    }


def fitted_parameters(corner):
    """Every parameter of model/ldo.va that the corner's block simulations give, and the worst errors of its fits."""
    thermal = fit.thermal_voltage(corner["temperature"])
    parameters, gate_volts, pass_fit_error = characterise_pass(corner)
    parameters.update(characterise_gate_capacitance(corner, parameters, gate_volts))
    copy_parameters, copy_fit_error = characterise_copy(corner, parameters, thermal)
    parameters.update(copy_parameters)
    amplifier, pair_fit_error = characterise_amplifier(corner, gate_volts, copy_points(copy_parameters), thermal)
    parameters.update(amplifier)
    boost = characterise_boost(corner, gate_volts["high"], parameters["start_delay"])
    parameters.update(boost)

    # the level node's capacitance read to the switch's own threshold replaces the boost's half-supply estimate
    parameters.update(characterise_level(corner, boost))

    # in limit the amplifier sinks its whole tail, the floor and the clamped copy, from the gate
    parameters["current_limit"] = characterise_limit(
        corner, parameters["tail_high"] + parameters["copy_clamp"], parameters["divider_resistance"])
    foldback, limit_fit_error = characterise_foldback(corner, parameters["current_limit"],
                                                      parameters["divider_resistance"])
    parameters.update(foldback)
    parameters.update(characterise_reference(corner))
    errors = {"pass_fit_error_pct": pass_fit_error, "copy_fit_error_pct": copy_fit_error,
              "pair_fit_error_pct": pair_fit_error, "limit_fit_error_pct": limit_fit_error}
    return parameters, errors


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


def paired_decks(deck, corner, model_spice, osdi):
    """A bench deck with the transistors, and the same deck with the model in their place."""
    text = Path(deck).read_text()
    if text.count(TOP_LEVEL_INCLUDE + "\n") != 1 or text.count(".endc") != 1:
        raise BenchError(f"{Path(deck).name} no longer has one '{TOP_LEVEL_INCLUDE}' and one .endc")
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


def wake_figures(text, folder):
    """The wake bench's figures; its wake time is None where the deck prints none, as it does for an
    output that never regulates."""
    returncode, output = ngspice.run(text, folder)
    figures = ngspice.read_figures(output, returncode, ["inrush_ma"])
    try:
        figures.update(ngspice.read_figures(output, returncode, ["inrush_ma", "wake_us"]))
    except ngspice.OutputError as error:
        if "missing" not in str(error):
            raise
        figures["wake_us"] = None
    return figures


def run(corner):
    parameters, fit_errors = fitted_parameters(corner)
    folder = corner["folder"]
    model_spice = folder / "ldo_model.spice"
    model_spice.write_text(model_card(parameters))
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner["corner"], "parameters": parameters}, indent=1, sort_keys=True) + "\n")
    osdi = compile_model(folder / "osdi")

    transistor_deck, model_deck = paired_decks(LOAD_STEP, corner, model_spice, osdi)
    names = ["before", "lowest", "undershoot_mv"]
    transistors = simulate(transistor_deck, folder / "load_step_transistors", names)
    model = simulate(model_deck, folder / "load_step_model", names)

    transistor_deck, model_deck = paired_decks(WAKE, corner, model_spice, osdi)
    transistor_wake = wake_figures(transistor_deck, folder / "wake_transistors")
    model_wake = wake_figures(model_deck, folder / "wake_model")

    figures = compared(transistors, model, transistor_wake, model_wake)
    figures.update(fit_errors)
    return parameters, figures


def compared(transistors, model, transistor_wake, model_wake):
    """The model's load step and wake-up against the transistors' on the same decks at the same corner.

    A wake time that its deck did not print is left out, and the wake error with it, so that the
    row that holds the error fails for want of a figure.
    """
    error = fit.signed_error_pct(model["undershoot_mv"], transistors["undershoot_mv"])
    figures = {
        "undershoot_error_pct": abs(error),
        "undershoot_error_signed_pct": error,
        "transistor_undershoot_mv": transistors["undershoot_mv"],
        "model_undershoot_mv": model["undershoot_mv"],
        "model_vout_v": model["before"],
        "transistor_vout_v": transistors["before"],
        "model_inrush_ma": model_wake["inrush_ma"],
        "transistor_inrush_ma": transistor_wake["inrush_ma"],
    }
    for name, wake in (("model_wake_us", model_wake), ("transistor_wake_us", transistor_wake)):
        if wake["wake_us"] is not None:
            figures[name] = wake["wake_us"]
    if model_wake["wake_us"] is not None and transistor_wake["wake_us"] is not None:
        error = fit.signed_error_pct(model_wake["wake_us"], transistor_wake["wake_us"])
        figures["wake_error_pct"] = abs(error)
        figures["wake_error_signed_pct"] = error
    return figures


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
