import os
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FormatStrFormatter

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
SCRATCH = Path("build/curves")
REGULATION_DECK = Path("doc/curves/load_regulation.sp")
SIMULATORS = 2
CORNERS = ["tt", "ss_cold", "ff_hot"]

# A bench with rows at several supplies runs each corner once a supply, in CORNER_vdd_V; its curve
# is the run at the corner's own supply.
CORNER_SUPPLY = {"tt": "1.8", "ss_cold": "1.6", "ff_hot": "1.95"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CELLS = "amplifier and mode mirror extracted (C), other cells schematic"
WIDTH_INCHES, HEIGHT_INCHES, DOTS_PER_INCH = 6.4, 4.0, 100
FONT_POINTS = 8
STEP_WINDOW_US = (28, 38)
CAPTION_CHARACTERS = 118

# loop gain cases: corner, load in mA and mode (1 high speed, 0 low power)
LOOP_CASES = [("ff_hot", 0.1, 1), ("ff_hot", 0.5, 1), ("ff_hot", 2.0, 1), ("ss_cold", 0.0, 0), ("ss_cold", 0.1, 0), ("ss_cold", 0.5, 0)]

# a regulation point that still moves by more than this is not settled
DRIFT_LIMIT_MV = 0.1

# the model bench's runs of the load step and the wake, with the transistors and with the model
MODEL_RUNS = {"load_step": ("load_step_transistors", "load_step_model"), "wake": ("wake_transistors", "wake_model")}
WAKE_WINDOW_US = (4, 12)


class CurveFailed(Exception):
    pass


def signoff_sim(bench, corners, outputs=("run.sp", "cells.spice", "run.log")):
    out = SCRATCH / f"sim.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(SIMULATORS), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = SCRATCH / f"sim.{bench}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CurveFailed(f"{' '.join(command)} exited {result.returncode}; its output is in {log}")
    for corner in corners:
        for name in outputs:
            if not (spec_folder(out, bench, corner) / name).exists():
                raise CurveFailed(f"{' '.join(command)} left no {name} for {corner} in {out}")
    return out, f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}"


def spec_folder(signoff_folder, bench, corner):
    """The run of a corner in a signoff sim folder: the corner's own, or the one at its own supply."""
    runs = signoff_folder / "spec" / bench
    if (runs / corner).is_dir():
        return runs / corner
    return runs / f"{corner}_vdd_{CORNER_SUPPLY[corner]}"


def run_folder(signoff_folder, bench, corner, curve):
    folder = SCRATCH / curve / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spec_folder(signoff_folder, bench, corner) / "cells.spice", folder)

    # the sign-off tool's own init file, with one thread a simulator
    spice_init = (signoff_folder / "spice" / ".spiceinit").read_text()
    if "set num_threads=1" not in spice_init.splitlines():
        spice_init += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(spice_init)
    return folder


def with_output(deck, saves, writes):
    lines = deck.splitlines()
    controls = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not controls or not ends:
        raise CurveFailed("a prepared deck has no .control section")

    # A second save line adds to the deck's own, so the deck's vectors are kept as well.
    save = ["save " + " ".join(saves)] if saves else []
    added = ["set wr_singlescale", "set wr_vecnames"] + writes
    lines = lines[: controls[0] + 1] + save + lines[controls[0] + 1 : ends[-1]] + added + lines[ends[-1] :]
    return "\n".join(lines) + "\n"


def prepared_deck(signoff_folder, bench, corner):
    return (spec_folder(signoff_folder, bench, corner) / "run.sp").read_text()


def simulate(folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), PDK="sky130A", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    return folder, result.returncode


def simulate_all(folders):
    print(f"ngspice on {len(folders)} decks, {SIMULATORS} at once", flush=True)
    with ThreadPoolExecutor(SIMULATORS) as pool:
        results = list(pool.map(simulate, folders))
    for folder, code in results:
        log = folder / "run.log"
        if code != 0:
            raise CurveFailed(f"ngspice exited {code} in {folder}; see {log}")
        errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
        if errors:
            raise CurveFailed(f"ngspice reported '{errors[0].strip()}' in {log}")


def read_columns(path, names):
    if not path.is_file():
        raise CurveFailed(f"{path} was not written; see {path.parent / 'run.log'}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CurveFailed(f"{path} holds no data")
    header = lines[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    columns = {}
    for name in names:
        if name not in header:
            raise CurveFailed(f"{path} has no vector {name}")
        column = data[:, header.index(name)]
        if not np.all(np.isfinite(column)):
            raise CurveFailed(f"{path}: vector {name} is not finite")
        columns[name] = column
    return columns


def printed(log, name):
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not matches:
        raise CurveFailed(f"{log} prints no {name}")
    return float(matches[-1])


def crossing_margin(frequency, gain_db, phase_deg):
    falls = np.where((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise CurveFailed("a loop gain never falls through 0 dB")
    low = falls[-1]
    fraction = gain_db[low] / (gain_db[low] - gain_db[low + 1])
    log_crossing = np.log(frequency[low]) + fraction * (np.log(frequency[low + 1]) - np.log(frequency[low]))
    phase = np.interp(log_crossing, np.log(frequency), phase_deg)
    return np.exp(log_crossing), 180 + phase, phase


def blank_figure(rows=1, ratios=None, shared=True):
    plt.rcParams.update({"font.size": FONT_POINTS})
    figure = plt.figure(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DOTS_PER_INCH)
    space = 0.08 if shared else 0.35
    grid = figure.add_gridspec(rows, 1, height_ratios=ratios, hspace=space, left=0.11, right=0.97, top=0.93, bottom=0.2)
    axes = [figure.add_subplot(grid[0])]
    for row in range(1, rows):
        axes.append(figure.add_subplot(grid[row], sharex=axes[0] if shared else None))
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.5)
    if shared:
        for axis in axes[:-1]:
            axis.tick_params(labelbottom=False)
    return figure, axes


def finish(figure, path, title, run):
    figure.suptitle(title, fontsize=FONT_POINTS + 1, y=0.985)
    caption = textwrap.fill(f"doc/curves.py from {run}; {CELLS}", CAPTION_CHARACTERS)
    figure.text(0.01, 0.01, caption, fontsize=FONT_POINTS - 1.5, ha="left", va="bottom", color="0.3")
    figure.savefig(path, dpi=DOTS_PER_INCH, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def prepare_wake(signoff_folder):
    folders = []
    vectors = ["v(en)", "v(xdut.gate)", "v(vout)", "i(vsupply)"]
    for corner in CORNERS:
        folder = run_folder(signoff_folder, "wake", corner, "wake")
        deck = with_output(prepared_deck(signoff_folder, "wake", corner), vectors, ["wrdata wake.txt " + " ".join(vectors)])
        (folder / "run.sp").write_text(deck)
        folders.append(folder)
    return folders


def plot_wake(folders, run):
    figure, (voltages, current) = blank_figure(2, [3, 2])
    for corner, folder in zip(CORNERS, folders):
        data = read_columns(folder / "wake.txt", ["time", "v(en)", "v(xdut.gate)", "v(vout)", "i(vsupply)"])
        wake_us = printed(folder / "run.log", "wake_us")
        inrush_ma = printed(folder / "run.log", "inrush_ma")
        time_us = 1e6 * data["time"]
        colour = COLOURS[corner]
        if corner == CORNERS[0]:
            voltages.plot(time_us, data["v(en)"], label="en at tt", color="0.5")
        voltages.plot(time_us, data["v(vout)"], color=colour, label=f"vout, {corner}: {wake_us:.2f} us")
        voltages.plot(time_us, data["v(xdut.gate)"], color=colour, linestyle="--", linewidth=0.8)
        current.plot(time_us, -1e3 * data["i(vsupply)"], color=colour, label=f"{corner}: {inrush_ma:.2f} mA")
    voltages.set_ylabel("V (gate dashed)")
    voltages.legend(loc="center left", bbox_to_anchor=(0.45, 0.35), frameon=False)
    current.set_ylabel("supply current (mA)")
    current.set_xlabel("time (us)")
    current.set_xlim(0, 15)
    current.legend(loc="upper right", frameon=False)
    finish(figure, "doc/curve_wake.png", "Wake-up in high speed into 600 ohm: wake time to 2 % and inrush at each corner", run)


def prepare_load_step(signoff_folder):
    folders = []
    for corner in CORNERS:
        folder = run_folder(signoff_folder, "load_step", corner, "load_step")
        vectors = ["v(vout)", "v(load_setting)"]
        deck = with_output(prepared_deck(signoff_folder, "load_step", corner), vectors, ["wrdata load_step.txt " + " ".join(vectors)])
        (folder / "run.sp").write_text(deck)
        folders.append(folder)
    return folders


def plot_load_step(folders, run):
    figure, (load, output) = blank_figure(2, [1, 3])
    lowest, highest = np.inf, -np.inf
    for corner, folder in zip(CORNERS, folders):
        data = read_columns(folder / "load_step.txt", ["time", "v(vout)", "v(load_setting)"])
        undershoot_mv = printed(folder / "run.log", "undershoot_mv")
        time_us = 1e6 * data["time"]
        shown = data["v(vout)"][(time_us >= STEP_WINDOW_US[0]) & (time_us <= STEP_WINDOW_US[1])]
        lowest, highest = min(lowest, shown.min()), max(highest, shown.max())
        if corner == CORNERS[0]:
            load.plot(time_us, data["v(load_setting)"], color="0.4")
        output.plot(time_us, data["v(vout)"], color=COLOURS[corner], label=f"{corner}, undershoot {undershoot_mv:.1f} mV")
    load.set_ylabel("load (mA)")
    output.set_ylabel("vout (V)")
    output.set_xlabel("time (us)")
    output.set_xlim(*STEP_WINDOW_US)
    output.set_ylim(lowest - 0.004, highest + 0.004)
    output.legend(loc="lower right", frameon=False)
    finish(figure, "doc/curve_load_step.png", "High-speed load step, 0.5 to 2 mA in 1 us", run)


def prepare_model(signoff_folder):
    folders = {}
    source = signoff_folder / "spec" / "model" / "tt"
    for runs in MODEL_RUNS.values():
        for run in runs:
            deck, spice_init = source / run / "deck.sp", source / run / ".spiceinit"
            if not deck.is_file() or not spice_init.is_file():
                raise CurveFailed(f"the model bench left no deck.sp and .spiceinit in {source / run}")
            folder = SCRATCH / "model" / run
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            shutil.copy(spice_init, folder)
            (folder / "run.sp").write_text(with_output(deck.read_text(), ["v(vout)"], [f"wrdata {run}.txt v(vout)"]))
            folders[run] = folder
    return folders


def plot_model(folders, run):
    figure, (step, wake) = blank_figure(2, [1, 1], shared=False)
    styles = {"transistors": {"color": "tab:blue"}, "model": {"color": "tab:red", "linestyle": "--"}}
    panels = [
        (step, MODEL_RUNS["load_step"], STEP_WINDOW_US, "undershoot_mv", "undershoot {:.2f} mV", "0.5 to 2 mA in 1 us at 30 us"),
        (wake, MODEL_RUNS["wake"], WAKE_WINDOW_US, "wake_us", "wake {:.2f} us", "en rises at 5 us, 600 ohm"),
    ]
    for axis, runs, window, figure_name, label, condition in panels:
        shown = []
        for name in runs:
            folder = folders[name]
            data = read_columns(folder / f"{name}.txt", ["time", "v(vout)"])
            source = name.rsplit("_", 1)[1]
            time_us = 1e6 * data["time"]
            value = printed(folder / "run.log", figure_name)
            axis.plot(time_us, data["v(vout)"], label=f"{source}, " + label.format(value), **styles[source])
            shown.append(data["v(vout)"][(time_us >= window[0]) & (time_us <= window[1])])
        axis.set_xlim(*window)
        axis.set_ylabel("vout (V)")
        axis.legend(loc="lower right", frameon=False, title=condition, title_fontsize=FONT_POINTS, alignment="left")
        if axis is step:
            shown = np.concatenate(shown)
            axis.set_ylim(shown.min() - 0.004, shown.max() + 0.004)

    step.set_xlabel("time (us)")
    wake.set_xlabel("time (us)")
    finish(figure, "doc/curve_model.png", "Fitted model against the transistors at tt, high speed", run)


def logged_cases(log):
    cases = {}
    pattern = r"^case (\d+) load (\S+) ma mode (\S+) (?:tail \S+ )?margin (\S+) crossing (\S+)"
    for number, load, mode, margin, crossing in re.findall(pattern, log.read_text(), re.MULTILINE):
        cases[(float(load), int(float(mode)))] = (int(number), float(margin))
    return cases


def prepare_loop_gain(signoff_folder):
    folders = []
    for corner in sorted({corner for corner, _, _ in LOOP_CASES}):
        cases = logged_cases(signoff_folder / "spec" / "stability" / corner / "run.log")
        writes = []
        for case_corner, load, mode in LOOP_CASES:
            if case_corner != corner:
                continue
            if (load, mode) not in cases:
                raise CurveFailed(f"the stability run at {corner} has no case of {load} mA in mode {mode}")

            # Each case of the deck's loop runs two ac analyses, and its loop gain is in the second's plot.
            number = cases[(load, mode)][0]
            writes += [f"setplot ac{2 * number + 2}", f"wrdata loop_gain_{number}.txt gain_db phase_deg"]
        folder = run_folder(signoff_folder, "stability", corner, "loop_gain")
        (folder / "run.sp").write_text(with_output(prepared_deck(signoff_folder, "stability", corner), [], writes))
        folders.append(folder)
    return folders


def plot_loop_gain(folders, run):
    figure, (magnitude, phase) = blank_figure(2, [1, 1])
    colours = {(0.1, 1): "tab:brown", (0.5, 1): "tab:red", (2.0, 1): "tab:orange", (0.0, 0): "navy", (0.1, 0): "tab:blue", (0.5, 0): "tab:cyan"}
    for corner, load, mode in LOOP_CASES:
        folder = next(folder for folder in folders if folder.name == corner)
        number, logged_margin = logged_cases(folder / "run.log")[(load, mode)]
        data = read_columns(folder / f"loop_gain_{number}.txt", ["frequency", "gain_db", "phase_deg"])
        crossing, margin, phase_at = crossing_margin(data["frequency"], data["gain_db"], data["phase_deg"])

        # the plot written must be the case whose margin the deck printed
        if abs(margin - logged_margin) > 0.5:
            raise CurveFailed(f"{folder}: case {number} reads {margin:.1f} deg here and {logged_margin:.1f} deg in its log")
        mode_name = "high speed" if mode else "low power"
        load_name = f"{load:g} mA" if load else "no load"
        crossing_name = f"{crossing / 1e6:.2f} MHz" if crossing >= 1e6 else f"{crossing / 1e3:.2f} kHz"
        label = f"{mode_name}, {load_name}, {corner}: {margin:.1f} deg at {crossing_name}"
        colour = colours[(load, mode)]
        magnitude.semilogx(data["frequency"], data["gain_db"], color=colour, label=label)
        phase.semilogx(data["frequency"], data["phase_deg"], color=colour)
        phase.plot([crossing], [phase_at], "o", color=colour, markersize=3)
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-80, 80)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 20)
    phase.set_yticks([-360, -270, -180, -90, 0])
    phase.legend(handles=magnitude.get_lines()[:len(LOOP_CASES)], loc="lower left", frameon=False, fontsize=FONT_POINTS - 1.5)
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e8)
    finish(figure, "doc/curve_loop_gain.png", "Loop gain by double injection at fb, worst corner of each mode", run)


def prepare_psrr(signoff_folder):
    folders = []
    for corner in CORNERS:
        folder = run_folder(signoff_folder, "psrr", corner, "psrr")
        (folder / "run.sp").write_text(with_output(prepared_deck(signoff_folder, "psrr", corner), [], ["wrdata psrr.txt rejection"]))
        folders.append(folder)
    return folders


def plot_psrr(folders, run):
    figure, (axis,) = blank_figure()
    for corner, folder in zip(CORNERS, folders):
        data = read_columns(folder / "psrr.txt", ["frequency", "rejection"])
        psrr_db = printed(folder / "run.log", "psrr_db")
        read_db = np.interp(np.log(1e4), np.log(data["frequency"]), data["rejection"])
        if abs(read_db - psrr_db) > 0.05:
            raise CurveFailed(f"{folder}: the curve reads {read_db:.2f} dB at 10 kHz and the deck printed {psrr_db:.2f} dB")
        axis.semilogx(data["frequency"], data["rejection"], color=COLOURS[corner], label=f"{corner}, {psrr_db:.1f} dB at 10 kHz")
    axis.axvline(1e4, color="0.5", linewidth=0.6, linestyle=":")
    axis.axhline(34, color="0.3", linewidth=0.8, linestyle="--", label="34 dB minimum at 10 kHz")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_xlim(100, 1e6)
    axis.legend(loc="upper right", frameon=False)
    finish(figure, "doc/curve_psrr.png", "PSRR in high speed at 2 mA", run)


def prepare_load_regulation(signoff_folder):
    body = REGULATION_DECK.read_text().splitlines()[1:]
    body = [f".include {ROOT / 'spice/ldo.spice'}" if line.strip() == ".include spice/ldo.spice" else line for line in body]
    folders = []
    for corner in CORNERS:
        folder = run_folder(signoff_folder, "load_step", corner, "load_regulation")

        # the prepared deck's header holds the corner's models, temperature, vdd and cells
        lines = prepared_deck(signoff_folder, "load_step", corner).splitlines()
        if ".include cells.spice" not in lines:
            raise CurveFailed(f"the load_step deck at {corner} does not include cells.spice")
        header = lines[: lines.index(".include cells.spice") + 1]
        (folder / "run.sp").write_text("\n".join(header + body) + "\n")
        folders.append(folder)
    return folders


def regulation_points(folder):
    pattern = r"^point load_ma (\S+) mode (\S+) offset_mv (\S+) drift_mv (\S+) ground_ua (\S+)"
    points = [tuple(map(float, match)) for match in re.findall(pattern, (folder / "run.log").read_text(), re.MULTILINE)]
    expected = len(re.findall(r"^foreach point (.*)$", REGULATION_DECK.read_text(), re.MULTILINE)[0].split())
    if len(points) != expected:
        raise CurveFailed(f"{folder / 'run.log'} gives {len(points)} of {expected} regulation points")
    for load, mode, offset, drift, ground in points:
        if abs(drift) > DRIFT_LIMIT_MV:
            raise CurveFailed(f"{folder}: the point at {load:g} mA in mode {mode:g} still moves by {drift:g} mV")
    return points


def plot_against_load(folders, value):
    """Each corner's settled points in both modes against load, with value(point) on the y axis."""
    figure, (axis,) = blank_figure()
    for corner, folder in zip(CORNERS, folders):
        points = regulation_points(folder)
        for mode, marker in ((0, "o"), (1, "s")):
            chosen = [point for point in points if point[1] == mode]
            loads = np.array([point[0] for point in chosen])
            values = np.array([value(point) for point in chosen])
            order = np.argsort(loads)
            label = corner if mode == 0 else None
            axis.plot(loads[order], values[order], marker=marker, markersize=3, color=COLOURS[corner], label=label)
    axis.axvline(0.5, color="0.5", linewidth=0.6, linestyle=":")
    axis.text(0.25, 0.93, "low power (circles)", transform=axis.get_xaxis_transform(), ha="center")
    axis.text(1.25, 0.93, "high speed (squares)", transform=axis.get_xaxis_transform(), ha="center")
    axis.set_xlabel("load (mA)")
    axis.set_xlim(-0.05, 2.05)
    return figure, axis


def plot_load_regulation(folders, run):
    figure, axis = plot_against_load(folders, lambda point: 1.2 + point[2] / 1000)
    axis.yaxis.set_major_formatter(FormatStrFormatter("%.4f"))
    axis.set_ylabel("settled vout (V)")
    axis.legend(loc="upper right", frameon=False)
    finish(figure, "doc/curve_load_regulation.png", "Settled output against load", run)


def plot_ground_current(folders, run):
    figure, axis = plot_against_load(folders, lambda point: point[4])
    axis.set_ylabel("ground current (uA)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="center right", frameon=False)
    finish(figure, "doc/curve_ground_current.png", "Ground current (supply less load) against load", run)


def main():
    os.chdir(ROOT)
    SCRATCH.mkdir(parents=True, exist_ok=True)

    # runs of the sign-off tool
    wake_signoff, wake_run = signoff_sim("wake", CORNERS)
    step_signoff, step_run = signoff_sim("load_step", CORNERS)
    stability_signoff, stability_run = signoff_sim("stability", sorted({corner for corner, _, _ in LOOP_CASES}))
    psrr_signoff, psrr_run = signoff_sim("psrr", CORNERS)
    model_signoff, model_run = signoff_sim("model", ["tt"], ("cells.spice", "ldo_model.spice") + sum(MODEL_RUNS.values(), ()))

    # decks with their outputs
    wake = prepare_wake(wake_signoff)
    load_step = prepare_load_step(step_signoff)
    loop_gain = prepare_loop_gain(stability_signoff)
    psrr = prepare_psrr(psrr_signoff)
    regulation = prepare_load_regulation(step_signoff)
    model = prepare_model(model_signoff)

    # the long regulation transients first
    simulate_all(regulation + load_step + wake + list(model.values()) + loop_gain + psrr)

    # curves
    plot_wake(wake, wake_run)
    plot_load_step(load_step, step_run)
    plot_loop_gain(loop_gain, stability_run)
    plot_psrr(psrr, psrr_run)
    regulation_run = f"{REGULATION_DECK} after the header of {step_run}"
    plot_load_regulation(regulation, regulation_run)
    plot_ground_current(regulation, regulation_run)
    plot_model(model, model_run)


if __name__ == "__main__":
    try:
        main()
    except CurveFailed as failure:
        sys.exit(f"curves: {failure}")
