import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORD = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = ["pm_hs_deg", "pm_hs_light_deg", "pm_lp_deg"]

# Magic's sky130A extraction adds about 84 aF per um2 of metal4 over metal3 inside a cap_mim_m3_1 array,
# which the MIM top plate shields in silicon.
SPURIOUS_FARADS_PER_UM2 = 84e-18
UNIT_AREA_UM2 = 30 * 30

# the init that signoff gives its own runs: one thread, and the compatibility that the kit's models need
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def figures(text):
    """The bench's printed figures, each exactly once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def without_coupling(cells):
    """The extracted amplifier with the spurious metal4 to metal3 capacitance taken off gate to vout."""
    body = re.search(r"^\.subckt ldo_error_amp .*?^\.ends", cells, re.M | re.S)
    if body is None:
        raise RuntimeError("no extracted ldo_error_amp in the cells")
    text = body[0]
    units = len(re.findall(r"^X\S+ gate vout sky130_fd_pr__cap_mim_m3_1 l=30 w=30$", text, re.M))
    coupling = re.findall(r"^(C\S+) gate vout (\S+)$", text, re.M)
    if units == 0 or len(coupling) != 1:
        raise RuntimeError(f"{units} MIM units and {len(coupling)} gate to vout capacitors in the extraction")
    name, value = coupling[0]
    spurious = units * UNIT_AREA_UM2 * SPURIOUS_FARADS_PER_UM2
    remaining = float(value) - spurious
    if remaining < 0:
        raise RuntimeError(f"gate to vout capacitance {value} F is less than the spurious {spurious:.4g} F")
    text = re.sub(rf"^{name} gate vout \S+$", f"{name} gate vout {remaining:.6g}", text, flags=re.M)
    return cells[:body.start()] + text + cells[body.end():], float(value), spurious


def corner_row(corner):
    out = ROOT / "build/mim_coupling" / corner
    subprocess.run(["signoff", "sim", "signoff/ldo.toml", "stability", "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    run = out / "spec/stability" / corner
    extracted = figures((run / "run.log").read_text())
    cells, total, spurious = without_coupling((run / "cells.spice").read_text())
    (run / "cells.spice").write_text(cells)
    (run / ".spiceinit").write_text(SPICEINIT)
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, check=True)
    corrected = figures(completed.stdout)
    return corner, total, spurious, extracted, corrected


def main():
    rows = [corner_row(corner) for corner in (sys.argv[1:] or CORNERS)]
    lines = ["# Phase margin without the MIM array's metal4 to metal3 coupling", "",
             "Made by `python3 runs/mim_coupling/run.py`: `signoff sim signoff/ldo.toml stability --corner CORNER` on",
             "the extracted amplifier and mode mirror, then the same deck again with the gate to vout capacitance of",
             "the amplifier's extraction lowered by 84 aF per um2 of its MIM units, the coupling that Magic counts",
             "and silicon does not have. Margins in degrees.", "",
             "| Corner | Gate to vout, extracted (pF) | Spurious part (pF) | pm_hs_deg | without | pm_hs_light_deg | without | pm_lp_deg | without |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, total, spurious, extracted, corrected in rows:
        cells = [f"{extracted[name]:.2f} | {corrected[name]:.2f}" for name in FIGURES]
        lines.append(f"| {corner} | {total * 1e12:.3f} | {spurious * 1e12:.3f} | " + " | ".join(cells) + " |")
    (RECORD / "README.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
