import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import ldo, ngspice  # noqa: E402

RECORD = ROOT / "runs/sizing"
DROPPED = ldo.Corner("ff_hot_low", "ff", 85, 1.6, "high")


def main():
    best = json.loads((RECORD / "record.json").read_text())
    genes, figures = best["best_genes"], best["best"]["figures"]
    problem = ldo.LdoProblem.from_build()
    cells = ldo.sized_cells(genes, problem.netlists)
    areas = (genes["pair_width"] * genes["pair_length"], genes["load_width"] * genes["load_length"])
    deck = ldo.corner_deck(DROPPED, [cells[cell] for cell in ldo.CELLS], problem.top, areas)
    code, text = ngspice.run(deck, ROOT / "build/sizing/dropped_corner")
    dropped = ngspice.read_figures(text, code, ldo.FIGURES)

    # the dropped corner beside the worst of the five for each scored figure
    names = ["pm_hs_full", "pm_hs_half", "pm_hs_light", "pm_lp_none", "pm_lp_half", "psrr_db", "pair_headroom", "tail_volts"]
    lines = ["# The corner that the sizing run leaves out", "",
             "Written by `python3 runs/sizing/dropped_corner.py`: the best individual of record.json at ff, 85 C, 1.6 V,",
             "res and cap high, against the worst of the five corners that the run scores.", "",
             "| Figure | ff_hot_low | Worst of the five | At |", "|---|---|---|---|"]
    for name in names:
        corner = min(figures, key=lambda item: figures[item][name])
        lines.append(f"| {name} | {dropped[name]:.4g} | {figures[corner][name]:.4g} | {corner} |")
    (RECORD / "dropped_corner.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
