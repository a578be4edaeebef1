import math
import re
import subprocess
from pathlib import Path
from typing import Iterable

END_MARKER = "end_of_figures"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

_ABORTS = re.compile(r"timestep too small|simulation\(s\) aborted|iteration limit reached", re.IGNORECASE)
_STEPPING = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
_MEASURES = re.compile(r"^\s*meas\b.*\bfailed!|^\s*error:\s*measure\s+\S+\s.*:", re.IGNORECASE)

# a deck prints "no_figure NAME: REASON" where its own check withholds a figure, such as a wake-up whose
# output never regulates
_NO_FIGURE = re.compile(r"^no_figure\s+\S+:")

_FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^{_NUMBER}$")
_MEASURE_SUFFIX = re.compile(rf"^(?:at=\s*{_NUMBER}|from=\s*{_NUMBER}\s+to=\s*{_NUMBER})$")


class OutputError(RuntimeError):
    """The output of ngspice cannot be trusted, so the run must stop."""


class SimulationFailed(RuntimeError):
    """ngspice reported that the simulation itself failed."""

    @property
    def reason(self):
        return self.args[0]


def run(deck_text: str, folder, executable: str = "ngspice") -> tuple[int, str]:
    """Run one deck in batch mode in folder and return the exit code and the merged output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    completed = subprocess.run(
        [executable, "-b", "deck.sp"],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        check=False,
    )
    text = completed.stdout.decode("utf-8", errors="replace")
    (folder / "deck.log").write_text(text)
    return completed.returncode, text


def failure(text: str) -> str | None:
    """First line of an explicit ngspice failure in text, or None."""
    lines = [line.strip() for line in text.splitlines() if not line.lstrip().startswith("Circuit:")]
    aborted = any(_ABORTS.search(line) for line in lines)

    # a failed gmin or source stepping is rescued by the next method unless the run aborts
    for line in lines:
        if (_ABORTS.search(line) or _MEASURES.search(line) or _NO_FIGURE.match(line)
                or (aborted and _STEPPING.search(line))):
            return line
    return None


def read_figures(text: str, returncode: int, expected_names: Iterable[str]) -> dict[str, float]:
    """Figures printed as "name = number" before the end marker, every expected one exactly once."""
    expected = {}
    for name in expected_names:
        key = name.lower()
        if key in expected or key == END_MARKER:
            raise ValueError(f"figure name {name!r} repeated or reserved")
        expected[key] = name

    message = failure(text)
    if message is not None:
        raise SimulationFailed(message)
    if returncode != 0:
        raise OutputError(f"ngspice exited with code {returncode}")
    if not text.strip():
        raise OutputError("ngspice printed nothing")

    figures: dict[str, float] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key != END_MARKER and key not in expected:
            continue

        # ngspice's own meas lines may carry the position of the result after it
        words = match.group(2).split(None, 1)
        if not words or (len(words) == 2 and not _MEASURE_SUFFIX.match(words[1])):
            raise OutputError(f"line {number}: garbled figure {line.strip()!r}")
        if words[0].lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise OutputError(f"line {number}: figure is not finite {line.strip()!r}")
        if not _VALUE.match(words[0]):
            raise OutputError(f"line {number}: garbled figure {line.strip()!r}")
        value = float(words[0])
        if not math.isfinite(value):
            raise OutputError(f"line {number}: figure overflows {line.strip()!r}")

        if ended:
            raise OutputError(f"line {number}: {key} printed after the end marker")
        if key == END_MARKER:
            if value != 1:
                raise OutputError(f"line {number}: end marker is {value}, not 1")
            ended = True
            continue
        if expected[key] in figures:
            raise OutputError(f"line {number}: figure {expected[key]} printed twice")
        figures[expected[key]] = value

    if not ended:
        raise OutputError(f"no {END_MARKER} line, so the output is truncated")
    missing = [name for name in expected.values() if name not in figures]
    if missing:
        raise OutputError(f"figures missing from the output: {', '.join(missing)}")
    return figures
