import json
import math
from dataclasses import asdict
from pathlib import Path

from . import cost


def _plain(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _number(value, digits=6):
    if value is None:
        return "-"
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return f"{value:.{digits}g}"


def content(history, evaluator, wall_time: float) -> dict:
    """Run record as plain data, ready for JSON."""
    best = history.best_result
    record = {
        "seed": history.seed,
        "population": history.population,
        "generations": len(history.generations),
        "workers": evaluator.workers,
        "wall_time_s": round(wall_time, 1),
        "evaluations": evaluator.evaluations,
        "ngspice_runs": evaluator.ngspice_runs,
        "failed_simulations": [
            {"corner": failure.corner, "reason": failure.reason, "genes": failure.genes}
            for failure in evaluator.failures
        ],
        "history": [asdict(generation) for generation in history.generations],
        "best_genes": history.best_genes,
        "best": {
            "fitness": best.fitness,
            "cost": best.cost,
            "figures": best.figures,
            "objectives": [
                {**term._asdict(), "term": cost.objective(term.perf, term.spec, term.sense, term.weight, term.name)}
                for term in best.objectives
            ],
            "constraints": [term._asdict() for term in best.constraints],
            "failure": None if best.failure is None else asdict(best.failure),
        },
    }
    return _plain(record)


def summary(record: dict, title: str) -> str:
    """Short markdown summary of a run record."""
    lines = [f"# {title}", ""]
    lines += [
        "| Seed | Population | Generations | Workers | Wall time (s) | Evaluations | ngspice runs | Failed simulations |",
        "|---|---|---|---|---|---|---|---|",
        f"| {record['seed']} | {record['population']} | {record['generations']} | {record['workers']} "
        f"| {record['wall_time_s']} | {record['evaluations']} | {record['ngspice_runs']} "
        f"| {len(record['failed_simulations'])} |",
        "",
    ]

    if record["failed_simulations"]:
        lines += ["| Corner | Reason |", "|---|---|"]
        lines += [f"| {item['corner']} | {item['reason']} |" for item in record["failed_simulations"]]
        lines.append("")

    lines += ["## History", "", "| Generation | Best fitness | Mean fitness | Crossover rate | Mutation rate |"]
    lines.append("|---|---|---|---|---|")
    for generation in record["history"]:
        lines.append(
            f"| {generation['index']} | {_number(generation['best_fitness'])} | {_number(generation['mean_fitness'])} "
            f"| {_number(generation['crossover_rate'], 3)} | {_number(generation['mutation_rate'], 3)} |"
        )
    lines.append("")

    best = record["best"]
    lines += ["## Best individual", "", f"Fitness {_number(best['fitness'])}, cost {_number(best['cost'])}.", ""]
    lines += ["| Gene | Value |", "|---|---|"]
    lines += [f"| {name} | {_number(value)} |" for name, value in record["best_genes"].items()]
    lines.append("")

    corners = list(best["figures"])
    names = list(dict.fromkeys(name for figures in best["figures"].values() for name in figures))
    if corners:
        lines += ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in names:
            values = [_number(best["figures"][corner].get(name)) for corner in corners]
            lines.append(f"| {name} | " + " | ".join(values) + " |")
        lines.append("")

    if best["objectives"]:
        lines += ["| Objective | Perf | Spec | Sense | Weight | Term |", "|---|---|---|---|---|---|"]
        for term in best["objectives"]:
            lines.append(
                f"| {term['name']} | {_number(term['perf'])} | {_number(term['spec'])} "
                f"| {term['sense']} | {_number(term['weight'])} | {_number(term['term'])} |"
            )
        lines.append("")

    if best["constraints"]:
        lines += ["| Constraint | g |", "|---|---|"]
        lines += [f"| {term['name']} | {_number(term['g'])} |" for term in best["constraints"]]
        lines.append("")

    if best["failure"]:
        lines += [f"The best individual failed at {best['failure']['corner']}: {best['failure']['reason']}", ""]
    return "\n".join(lines)


def write(folder, history, evaluator, wall_time: float, title: str = "Sizing run") -> tuple[Path, Path]:
    """Write record.json and record.md into folder and return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = content(history, evaluator, wall_time)
    json_path = folder / "record.json"
    markdown_path = folder / "record.md"
    json_path.write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
    markdown_path.write_text(summary(record, title))
    return json_path, markdown_path
