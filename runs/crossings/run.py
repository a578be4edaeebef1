import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "runs/crossings/crossings.toml"
RECORD = Path("runs/crossings")
WORKERS = 4


def benches():
    with open("signoff/ldo.toml", "rb") as file:
        return [bench["name"] for bench in tomllib.load(file)["bench"]]


def sampled_rows():
    """Rows held over mismatch samples, which a run without samples does not judge, from both files."""
    rows = []
    for path in ("signoff/ldo.limits.toml", "signoff/ldo.toml"):
        with open(path, "rb") as file:
            rows += [row for row in tomllib.load(file).get("spec", []) if "samples" in row]
    return rows


def nominal_misses(rows, bench, corner, output):
    """Rows held over samples whose figure, printed without samples at each of the row's points, lies
    outside their limits."""
    misses = []
    for row in rows:
        row_bench, name = row["figure"].split(".")
        if row_bench != bench:
            continue
        pattern = rf"^\s*{re.escape(bench)} ({re.escape(corner)}(?: [^:]*)?): .*?\b{re.escape(name)}=([^,\s]+)"
        values = re.findall(pattern, output, re.M)
        if not values:
            raise ValueError(f"{bench} at {corner} printed no {name}")
        for point, value in values:
            value = float(value)
            if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
                misses.append(f"row {row['name']}, nominal {name} {value:g} outside {row.get('min', '')} to {row.get('max', '')} at {point}")
    return misses


def crossings():
    with open(CONFIG, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def simulate(job):
    bench, corner = job
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", f"build/crossings/{corner}/{bench}"]
    result = subprocess.run(command, capture_output=True, text=True)
    return bench, corner, " ".join(command), result.returncode, result.stdout + result.stderr


def main(corners):
    jobs = [(bench, corner) for corner in corners for bench in benches()]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(simulate, jobs))

    # one record a corner, each bench with its command, exit code and what it printed
    for corner in corners:
        lines = [f"# {corner}", ""]
        for bench, bench_corner, command, code, output in results:
            if bench_corner != corner:
                continue
            lines += [f"## {bench}", "", f"    {command}", f"    exit {code}", ""]
            lines += [f"    {line}" for line in output.splitlines() if not line.startswith("Not a sign-off")]
            lines.append("")
        (RECORD / f"{corner}.md").write_text("\n".join(lines))

    # every row that a run printed as missed or not measured, read from the same output
    misses = ["# Misses at the crossings", "", "Written by run.py from the records of this folder.", "",
              "| Corner | Bench | Row line |", "|---|---|---|"]
    rows = sampled_rows()
    for bench, corner, command, code, output in results:
        for line in output.splitlines():
            if line.startswith("row ") and (" missed " in line or " not measured" in line):
                misses.append(f"| {corner} | {bench} | {line.strip()} |")
        misses += [f"| {corner} | {bench} | {line} |" for line in nominal_misses(rows, bench, corner, output)]
    if len(misses) == 6:
        misses.append("| none | | |")
    (RECORD / "misses.md").write_text("\n".join(misses) + "\n")
    failed = sum(code != 0 for *_, code, _ in results)
    print(f"{len(results)} runs, {failed} exited non-zero; records in {RECORD}")


if __name__ == "__main__":
    main(sys.argv[1:] or crossings())
