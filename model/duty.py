import argparse
import json
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import bench
from sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "decks" / "duty_record.sp"
TOP_LEVEL = ROOT / "spice" / "ldo.spice"
MODEL_RUNS = ROOT / "build" / "signoff" / "ldo.sim.model" / "spec" / "model"
WORK = ROOT / "build" / "duty_record"
RECORD = ROOT / "runs" / "duty_record"
CORNERS = ("tt", "ss_cold", "ff_hot")
RAW_FILE = "duty.raw"
RAW_VECTORS = ("v(en)", "v(vout)", "i(vsupply)")

CYCLES = 1000

# the transistors' check of the record runs the same deck for its first cycles
TRANSISTOR_CYCLES = 2

TARGET_VOLTS = 1.2
WAKE_LIMIT = 5e-6
ERROR_LIMIT = 50e-3
BAND = 0.02
REGULATED = (1.15, 1.25)
SETTLE_SPAN = 5e-6
ERROR_SPAN = 5e-6

# the settled error's window ends just before en falls, so that the output's fall never enters it
ERROR_MARGIN = 0.1e-6

# A 0.1 us step reads wake times within 10 ns of a 10 ns step and keeps each set's raw file near 100 MB.
RECORD_STEP = 0.1e-6

# Every set wakes once each 300 us with en high for 60 us, a 20 % duty cycle at about 3.3 kHz.
# The wake and its 5 us limit take a twelfth of the on-phase, the rest carries the working load long
# enough for the low-power loop to settle after its load step, and 240 us of sleep lets the output
# fall to ground, so that every wake starts from the worst state.
#
# High speed wakes into 600 ohm (2 mA, the specified wake) and steps to 0.5 mA after 30 us, with mode
# high throughout. The low-power set wakes in high speed too, because a wake in low power, where the
# 0.13 uA tail slews the 22 pF Miller capacitor, takes about 350 us into 0.5 mA. So its sequencer
# raises mode 1 us before en, wakes into 0.5 mA, lowers mode at 15 us with the 0.5 mA still drawn, as
# the mode pin requires, and steps the load to 0.1 mA at 20 us.
TIMING = {
    "period": 300e-6,
    "on_time": 60e-6,
    "first_wake": 10e-6,
    "load_lead": 2e-6,
    "mode_lead": 1e-6,
}
SETS = {
    "high_speed": {
        "mode_asleep": 1,
        "mode_fall": 60e-6,
        "resistor_awake": 1,
        "current_before": 0.0,
        "current_after": 0.5e-3,
        "load_step": 30e-6,
    },
    "low_power": {
        "mode_asleep": 0,
        "mode_fall": 15e-6,
        "resistor_awake": 0,
        "current_before": 0.5e-3,
        "current_after": 0.1e-3,
        "load_step": 20e-6,
    },
}
LOAD_WORDS = {
    "high_speed": "600 ohm from 2 us before en rises, 0.5 mA from 30 us after it, 1 us edges; "
                  "the 0.5 mA stays through sleep",
    "low_power": "0.5 mA from 2 us before en rises, 0.1 mA from 20 us after it, 1 us edges; "
                 "the 0.1 mA stays through sleep",
}
MODE_WORDS = {
    "high_speed": "high throughout",
    "low_power": "high from 1 us before en rises to 15 us after it, low otherwise",
}


class MeasureError(RuntimeError):
    """The simulation output cannot give a trustworthy figure."""


def read_raw(path, names=RAW_VECTORS, reported_points=None):
    """Time and the named vectors of an ngspice binary raw file of real data.

    reported_points, when given, is the count that ngspice printed, which the file must hold.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing simulation output {path.name}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise MeasureError(f"{path.name}: garbled variable line {line!r}")
            variables.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
            continue
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no counts of variables and points") from None
    if fields.get("Flags", "").lower() != "real":
        raise MeasureError(f"{path.name}: flags {fields.get('Flags')!r}, not real")
    wanted = ["time"] + [name.lower() for name in names]
    if variables != wanted or count != len(wanted):
        raise MeasureError(f"{path.name} holds {variables}, not {wanted}")

    body = data[marker + len(b"Binary:\n"):]
    if reported_points is not None and points != reported_points:
        raise MeasureError(f"{path.name} holds {points} points, ngspice reported {reported_points:.0f}")
    if points < 2 or len(body) != 8 * count * points:
        raise MeasureError(f"{path.name} holds {len(body)} bytes, not {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds values that are not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path.name}: time runs backwards")

    # Rounding at the sources' breakpoints repeats a time point now and then, with the same values.
    kept = np.concatenate(([True], steps > 0))
    return [table[kept, index] for index in range(count)]


def crossings(time, signal, level, rising):
    """Times where signal crosses level upwards (rising) or downwards, by linear interpolation."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def window(time, signal, start, end):
    """Samples of signal from start to end, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s lies outside the simulated {time[0]:.6g} to {time[-1]:.6g} s")
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")
    times = np.concatenate(([start], time[first:last], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[first:last], [np.interp(end, time, signal)]))
    return times, values


def average(time, signal, start, end):
    times, values = window(time, signal, start, end)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def wake_time(time, vout, rise, settle_start, settle_end):
    """Time from en rising to the output's last entry into 2 % of its settled value, and that value.

    The settled value is the average from settle_start to settle_end. The wake time is None when
    that value lies outside the regulated range or the output is outside the band at settle_end.
    """
    settled = average(time, vout, settle_start, settle_end)
    if not REGULATED[0] <= settled <= REGULATED[1]:
        return None, settled
    times, values = window(time, vout, rise, settle_end)
    half_band = BAND * settled
    outside = np.nonzero(np.abs(values - settled) > half_band)[0]
    if len(outside) == 0:
        return 0.0, settled
    last = outside[-1]
    if last == len(values) - 1:
        return None, settled

    # the last sample outside the band and the next, inside it, straddle the edge it crossed
    edge = settled + half_band if values[last] > settled else settled - half_band
    entry = times[last] + (edge - values[last]) * (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    return float(entry - rise), settled


def edge_time(times, values, index, edge):
    """Time at which the output crosses edge between samples index - 1 and index."""
    before, after = values[index - 1], values[index]
    return float(times[index - 1] + (edge - before) * (times[index] - times[index - 1]) / (after - before))


def regulated_span(time, vout, rise, fall):
    """The output's first entry into 1.15 to 1.25 V after rise, its extremes from then until fall, and
    the first time that it leaves the range again.

    Entry and exit are None when the output never enters or never leaves; with no entry the extremes
    are those of the whole span from rise to fall.
    """
    times, values = window(time, vout, rise, fall)
    inside = (values >= REGULATED[0]) & (values <= REGULATED[1])
    if not inside.any():
        return {"entry": None, "lowest": float(values.min()), "highest": float(values.max()), "exit": None}
    first = int(np.argmax(inside))
    if first == 0:
        entry = float(times[0])
    else:
        entry = edge_time(times, values, first, REGULATED[0] if values[first - 1] < REGULATED[0] else REGULATED[1])
    after = values[first:]
    outside = np.nonzero(~inside[first:])[0]
    leaving = None
    if len(outside):
        index = first + int(outside[0])
        leaving = edge_time(times, values, index, REGULATED[0] if values[index] < REGULATED[0] else REGULATED[1])
    return {"entry": entry, "lowest": float(after.min()), "highest": float(after.max()), "exit": leaving}


def settled_error(time, vout, start, end):
    """Largest distance of the output from 1.2 V between start and end."""
    _, values = window(time, vout, start, end)
    return float(np.max(np.abs(values - TARGET_VOLTS)))


def worst(values):
    """Largest of values that are not None, or None when there are none."""
    present = [value for value in values if value is not None]
    return max(present) if present else None


def least(values):
    present = [value for value in values if value is not None]
    return min(present) if present else None


def cycle_starts(cycles, timing=TIMING):
    return timing["first_wake"] - timing["load_lead"] + timing["period"] * np.arange(cycles)


def measure_set(time, en, vout, supply, supply_volts, settings, cycles, timing=TIMING):
    """Per-cycle wake times and settled errors, and the average supply currents, of one set."""
    rises = crossings(time, en, supply_volts / 2, rising=True)
    falls = crossings(time, en, supply_volts / 2, rising=False)
    if len(rises) != cycles or len(falls) != cycles:
        raise MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, not {cycles}")
    starts = cycle_starts(cycles, timing)
    ends = starts + timing["period"]

    # the simulation stops at the last cycle's end, which rounding may put a hair after the last point
    if 0 < ends[-1] - time[-1] < 1e-9:
        ends[-1] = time[-1]
    if np.any(rises <= starts) or np.any(falls <= rises) or np.any(falls >= ends):
        raise MeasureError("en's edges do not follow the cycles' order")

    # the settled value is taken just before the first change after the wake
    first_change = min(settings["load_step"], settings["mode_fall"])
    wakes, errors, spans = [], [], []
    for rise, fall in zip(rises, falls):
        settle_end = rise + first_change - 1e-6
        wake, _ = wake_time(time, vout, rise, settle_end - SETTLE_SPAN, settle_end)
        wakes.append(wake)
        errors.append(settled_error(time, vout, fall - ERROR_MARGIN - ERROR_SPAN, fall - ERROR_MARGIN))

        # span times are kept from en rising
        span = regulated_span(time, vout, rise, fall)
        for key in ("entry", "exit"):
            if span[key] is not None:
                span[key] -= rise
        spans.append(span)

    awake = sum(average(time, supply, rise, fall) * (fall - rise) for rise, fall in zip(rises, falls))
    asleep = sum(average(time, supply, fall, end) * (end - fall) for fall, end in zip(falls, ends))
    awake_time = float(np.sum(falls - rises))
    asleep_time = float(np.sum(ends - falls))
    return {
        "wake": wakes,
        "error": errors,
        "span": spans,
        "supply_awake": awake / awake_time,
        "supply_asleep": asleep / asleep_time,
        "supply_whole": average(time, supply, starts[0], ends[-1]),
    }


def failures_of(name, measured):
    """Every wake over its limit or without a regulated output, every settled error over its limit, and
    every cycle whose output leaves 1.15 to 1.25 V between its wake and en falling, or never enters it."""
    found = []
    for cycle, (wake, error, span) in enumerate(zip(measured["wake"], measured["error"], measured["span"])):
        if wake is None:
            found.append({"set": name, "cycle": cycle, "kind": "no regulated wake"})
        elif wake > WAKE_LIMIT:
            found.append({"set": name, "cycle": cycle, "kind": "wake over 5 us", "wake_us": round(1e6 * wake, 4)})
        if error > ERROR_LIMIT:
            found.append({"set": name, "cycle": cycle, "kind": "settled error over 50 mV",
                          "error_mv": round(1e3 * error, 3)})
        if span["entry"] is None:
            found.append({"set": name, "cycle": cycle, "kind": "never within 1.15 to 1.25 V while en is high",
                          "lowest_v": round(span["lowest"], 4), "highest_v": round(span["highest"], 4)})
        elif span["exit"] is not None:
            found.append({"set": name, "cycle": cycle, "kind": "left 1.15 to 1.25 V after the wake",
                          "left_at_us": round(1e6 * span["exit"], 3), "lowest_v": round(span["lowest"], 4),
                          "highest_v": round(span["highest"], 4)})
    return found


def model_files(corner):
    folder = MODEL_RUNS / corner
    files = {
        "header": folder / "header.spice",
        "card": folder / "ldo_model.spice",
        "parameters": folder / "model_parameters.json",
        "osdi": folder / "osdi" / "ldo.osdi",
    }
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise MeasureError(f"the model bench left no {', '.join(missing)}; "
                           f"run signoff sim signoff/ldo.toml model --corner {corner}")
    return files


def deck_text(files, settings, cycles, timing=TIMING):
    parameters = dict(timing, **settings, cycles=cycles, record_step=RECORD_STEP)
    text = bench.prepared(DECK, [files["header"], files["card"]], parameters)
    return bench.loading_model(text, files["osdi"])


def transistor_files(corner):
    """The corner's header and cell netlist that the model bench ran its transistors on."""
    folder = MODEL_RUNS / corner
    files = {"header": folder / "header.spice", "netlist": folder / "cells.spice", "top_level": TOP_LEVEL}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}; run signoff sim signoff/ldo.toml model --corner {corner}")
    return files


def transistor_deck_text(files, settings, cycles, timing=TIMING):
    """The duty deck with the regulator's transistors in place of the model."""
    parameters = dict(timing, **settings, cycles=cycles, record_step=RECORD_STEP)
    return bench.prepared(DECK, [files["header"], files["netlist"], files["top_level"]], parameters)


def run_set(files, name, settings, folder, cycles=CYCLES, timing=TIMING, deck=deck_text):
    """Simulate one set's cycles and measure them, or return the failure that ngspice reports."""
    folder = Path(folder)
    raw = folder / RAW_FILE
    raw.unlink(missing_ok=True)
    started = clock.monotonic()
    returncode, output = ngspice.run(deck(files, settings, cycles, timing), folder)
    seconds = clock.monotonic() - started
    try:
        figures = ngspice.read_figures(output, returncode, ["supply_volts", "points"])
    except ngspice.SimulationFailed as error:
        return {"failed": error.reason, "seconds": seconds}
    time, en, vout, current = read_raw(raw, reported_points=figures["points"])

    # vsupply's current flows into its positive node, so the supply current is its negative
    measured = measure_set(time, en, vout, -current, figures["supply_volts"], settings, cycles, timing)
    raw.unlink()
    measured.update({"seconds": seconds, "points": len(time), "supply_volts": figures["supply_volts"]})
    return measured


def microseconds(value):
    return None if value is None else round(1e6 * value, 4)


def millivolts(value):
    return None if value is None else round(1e3 * value, 3)


def set_record(name, settings, measured):
    record = {
        "mode": MODE_WORDS[name],
        "loads": LOAD_WORDS[name],
        "load_step_us": round(1e6 * settings["load_step"], 3),
        "mode_fall_us": round(1e6 * settings["mode_fall"], 3) if settings["mode_asleep"] == 0 else None,
        "simulation_seconds": round(measured["seconds"], 1),
    }
    if "failed" in measured:
        record["simulation_failed"] = measured["failed"]
        return record
    wakes = [microseconds(value) for value in measured["wake"]]
    errors = [millivolts(value) for value in measured["error"]]
    entries = [microseconds(span["entry"]) for span in measured["span"]]
    lowest = [round(span["lowest"], 4) for span in measured["span"]]
    highest = [round(span["highest"], 4) for span in measured["span"]]
    record.update({
        "points": measured["points"],
        "wake_us": {"min": least(wakes), "max": worst(wakes), "cycles": wakes},
        "settled_error_mv": {"min": least(errors), "max": worst(errors), "cycles": errors},
        "regulated_entry_us": {"min": least(entries), "max": worst(entries), "cycles": entries},
        "lowest_after_wake_v": {"min": least(lowest), "cycles": lowest},
        "highest_after_wake_v": {"max": worst(highest), "cycles": highest},
        "supply_current_ua": {
            "awake": round(1e6 * measured["supply_awake"], 3),
            "asleep": round(1e6 * measured["supply_asleep"], 4),
            "whole_cycle": round(1e6 * measured["supply_whole"], 3),
        },
    })
    return record


def summary(record):
    lines = [
        f"# Duty record at {record['corner']}",
        "",
        f"Made by `{record['commands'][0]}` and then `{record['commands'][1]}`, {record['cycles']} cycles a set, "
        f"en high {record['timing_us']['on_time']} us of every {record['timing_us']['period']} us.",
        "",
        "| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Lowest after wake (V) "
        "| Highest after wake (V) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, entry in record["sets"].items():
        if "simulation_failed" in entry:
            lines.append(f"| {name} | simulation failed: {entry['simulation_failed']} | | | | | | | "
                         f"| {entry['simulation_seconds']} |")
            continue
        current = entry["supply_current_ua"]
        lines.append(f"| {name} | {entry['wake_us']['min']} | {entry['wake_us']['max']} "
                     f"| {entry['settled_error_mv']['max']} | {entry['lowest_after_wake_v']['min']} "
                     f"| {entry['highest_after_wake_v']['max']} | {current['awake']} | {current['asleep']} "
                     f"| {current['whole_cycle']} | {entry['simulation_seconds']} |")
    lines += ["", f"Failures: {record['failure_count']}."]
    lines += failure_lines(record["failures"])
    return "\n".join(lines) + "\n"


def failure_lines(failures):
    lines = []
    for failure in failures:
        detail = ", ".join(f"{key} {value}" for key, value in failure.items() if key not in ("set", "cycle", "kind"))
        where = f"cycle {failure['cycle']}" if "cycle" in failure else "whole set"
        lines.append(f"- {failure['set']}, {where}: {failure['kind']}" + (f" ({detail})" if detail else ""))
    return lines


def record_text(record):
    """The record as JSON with each list of numbers on one line."""
    text = json.dumps(record, indent=1)
    return re.sub(r"\[([^\[\]{}\"]*)\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text) + "\n"


def record_corner(corner, cycles=CYCLES, work=WORK, record_folder=RECORD):
    files = model_files(corner)
    fitted = json.loads(files["parameters"].read_text())
    if fitted.get("corner") != corner:
        raise MeasureError(f"{files['parameters']} is for corner {fitted.get('corner')!r}, not {corner}")

    sets, failures, supply_volts = {}, [], None
    for name, settings in SETS.items():
        measured = run_set(files, name, settings, Path(work) / corner / name, cycles)
        print(f"{name}: {measured['seconds']:.0f} s", flush=True)
        if "failed" in measured:
            failures.append({"set": name, "kind": "simulation failed", "message": measured["failed"]})
        else:
            failures += failures_of(name, measured)
            supply_volts = measured["supply_volts"]
        sets[name] = set_record(name, settings, measured)

    record = {
        "corner": corner,
        "commands": [f"signoff sim signoff/ldo.toml model --corner {corner}", f"python3 -m model.duty {corner}"],
        "model_parameters": fitted["parameters"],
        "supply_volts": supply_volts,
        "cycles": cycles,
        "timing_us": {name: round(1e6 * value, 3) for name, value in TIMING.items()},
        "simulation_step_us": 1e6 * RECORD_STEP,
        "limits": {"wake_us": 1e6 * WAKE_LIMIT, "settled_error_mv": 1e3 * ERROR_LIMIT,
                   "band_pct": 100 * BAND, "regulated_v": list(REGULATED)},
        "sets": sets,
        "failure_count": len(failures),
        "failures": failures,
    }
    record_folder = Path(record_folder)
    record_folder.mkdir(parents=True, exist_ok=True)
    (record_folder / f"{corner}.json").write_text(record_text(record))
    (record_folder / f"{corner}.md").write_text(summary(record))
    return record


def model_cycles(record, name, cycles):
    """The model record's figures of one set's first cycles, and its failures in them."""
    try:
        entry = record["sets"][name]
        if "simulation_failed" in entry:
            raise MeasureError(f"the model's record of the set {name} is a failed simulation")
        figures = {key: entry[key]["cycles"][:cycles]
                   for key in ("wake_us", "lowest_after_wake_v", "highest_after_wake_v")}
        failures = [failure for failure in record["failures"]
                    if failure["set"] == name and failure.get("cycle", 0) < cycles]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"the model's record lacks {error} of the set {name}") from None
    if any(len(values) < cycles for values in figures.values()):
        raise MeasureError(f"the model's record of the set {name} holds fewer than {cycles} cycles")
    return dict(figures, failures=failures)


def wake_differences(model, transistors):
    """The model's wake against the transistors' in each cycle, in per cent of the transistors'; None
    where either has no wake."""
    return [None if wake is None or reference is None else round(100 * (wake - reference) / reference, 2)
            for wake, reference in zip(model, transistors)]


def transistor_summary(record):
    lines = [
        f"# Duty record at {record['corner']} on the transistors",
        "",
        f"Made by `{record['commands'][0]}` and then `{record['commands'][1]}`: the first {record['cycles']} "
        f"cycles of each set of {record['corner']}.md on the transistors, beside the model's same cycles.",
        "",
        "| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) "
        "| Lowest after wake, transistors (V) | Highest after wake, transistors (V) "
        "| Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, entry in record["sets"].items():
        if "simulation_failed" in entry:
            lines.append(f"| {name} | | simulation failed: {entry['simulation_failed']} | | | | | | "
                         f"| {entry['simulation_seconds']} |")
            continue
        model = entry["model"]
        for cycle in range(record["cycles"]):
            lines.append(
                f"| {name} | {cycle} | {entry['wake_us']['cycles'][cycle]} | {model['wake_us'][cycle]} "
                f"| {entry['model_against_transistors_pct'][cycle]} "
                f"| {entry['lowest_after_wake_v']['cycles'][cycle]} | {entry['highest_after_wake_v']['cycles'][cycle]} "
                f"| {model['lowest_after_wake_v'][cycle]} | {model['highest_after_wake_v'][cycle]} "
                f"| {entry['simulation_seconds'] if cycle == 0 else ''} |")
    lines += ["", f"Failures on the transistors: {record['failure_count']}."]
    lines += failure_lines(record["failures"])
    model_failures = [failure for entry in record["sets"].values() if "model" in entry
                      for failure in entry["model"]["failures"]]
    lines += ["", f"Failures of the model in the same cycles: {len(model_failures)}."]
    lines += failure_lines(model_failures)
    return "\n".join(lines) + "\n"


def check_transistors(corner, cycles=TRANSISTOR_CYCLES, work=WORK, record_folder=RECORD):
    """The first cycles of each set on the transistors, written beside the model's record of the corner."""
    record_folder = Path(record_folder)
    model_record = record_folder / f"{corner}.json"
    if not model_record.is_file():
        raise MeasureError(f"no model record {model_record}; run python3 -m model.duty {corner}")
    model = json.loads(model_record.read_text())
    if model.get("corner") != corner:
        raise MeasureError(f"{model_record} is for corner {model.get('corner')!r}, not {corner}")
    files = transistor_files(corner)

    sets, failures = {}, []
    for name, settings in SETS.items():
        measured = run_set(files, name, settings, Path(work) / corner / f"{name}_transistors", cycles,
                           deck=transistor_deck_text)
        print(f"{name} on the transistors: {measured['seconds']:.0f} s", flush=True)
        entry = set_record(name, settings, measured)
        if "failed" in measured:
            failures.append({"set": name, "kind": "simulation failed", "message": measured["failed"]})
        else:
            failures += failures_of(name, measured)
            entry["model"] = model_cycles(model, name, cycles)
            entry["model_against_transistors_pct"] = wake_differences(entry["model"]["wake_us"],
                                                                      entry["wake_us"]["cycles"])
        sets[name] = entry

    record = {
        "corner": corner,
        "commands": [f"signoff sim signoff/ldo.toml model --corner {corner}",
                     f"python3 -m model.duty {corner} --transistors"],
        "model_record": model_record.name,
        "cycles": cycles,
        "timing_us": {name: round(1e6 * value, 3) for name, value in TIMING.items()},
        "simulation_step_us": 1e6 * RECORD_STEP,
        "sets": sets,
        "failure_count": len(failures),
        "failures": failures,
    }
    (record_folder / f"{corner}_transistors.json").write_text(record_text(record))
    (record_folder / f"{corner}_transistors.md").write_text(transistor_summary(record))
    return record


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.duty")
    parser.add_argument("corner", nargs="?", default="tt", choices=CORNERS)
    parser.add_argument("--transistors", action="store_true",
                        help=f"run the first {TRANSISTOR_CYCLES} cycles of each set on the transistors "
                             "beside the model's record")
    options = parser.parse_args(arguments)
    started = clock.monotonic()
    try:
        if options.transistors:
            record = check_transistors(options.corner)
        else:
            record = record_corner(options.corner)
    except (MeasureError, bench.BenchError, ngspice.OutputError, OSError, ValueError) as error:
        print(f"duty record failed: {error}", file=sys.stderr)
        return 1
    where = " on the transistors" if options.transistors else ""
    print(f"duty record {options.corner}{where}: {record['failure_count']} failures "
          f"in {clock.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
