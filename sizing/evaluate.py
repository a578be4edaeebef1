import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Protocol, Sequence

from . import cost, ngspice


class Problem(Protocol):
    """A sizing problem. score returns objectives as (name, perf, spec, sense, weight), with sense
    "min" where the specification is a minimum and "max" where it is a maximum, and constraints as
    (name, g), met when g <= 0."""

    corners: Sequence[str]
    rho: float
    cmax: float

    def deck(self, corner: str, genes: dict[str, float]) -> str: ...

    def expected(self, corner: str) -> Sequence[str]: ...

    def score(
        self, figures: dict[str, dict[str, float]]
    ) -> tuple[list[tuple[str, float, float, str, float]], list[tuple[str, float]]]: ...


@dataclass
class Failure:
    corner: str
    reason: str
    genes: dict[str, float]


@dataclass
class Result:
    genes: dict[str, float]
    fitness: float
    cost: float
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    objectives: list[cost.Objective] = field(default_factory=list)
    constraints: list[cost.Constraint] = field(default_factory=list)
    failure: Failure | None = None
    runs: int = 0


def score(problem, genes, figures, runs=0) -> Result:
    """Cost and fitness of one individual from its figures at every corner."""
    objectives, constraints = problem.score(figures)
    objectives = [cost.Objective(*term) for term in objectives]
    constraints = [cost.Constraint(*term) for term in constraints]
    total = cost.total(objectives, constraints, problem.rho)
    return Result(
        genes=dict(genes),
        fitness=cost.fitness(total, problem.cmax),
        cost=total,
        figures=figures,
        objectives=objectives,
        constraints=constraints,
        runs=runs,
    )


def simulate(problem, genes, folder, executable="ngspice") -> Result:
    """Run every corner of one individual in folder, stopping at the first failed simulation."""
    figures = {}
    runs = 0
    for corner in problem.corners:
        returncode, text = ngspice.run(problem.deck(corner, genes), folder, executable)
        runs += 1
        try:
            figures[corner] = ngspice.read_figures(text, returncode, problem.expected(corner))
        except ngspice.SimulationFailed as failed:
            return Result(
                genes=dict(genes),
                fitness=0.0,
                cost=math.inf,
                figures=figures,
                failure=Failure(corner, failed.reason, dict(genes)),
                runs=runs,
            )
        except ngspice.OutputError as error:
            raise ngspice.OutputError(f"corner {corner}, genes {genes}: {error} (log in {folder}/deck.log)") from None
    return score(problem, genes, figures, runs)


_worker = {}


def _start_worker(problem, work_root, executable, slots):
    folder = Path(work_root) / f"worker-{slots.get()}"
    folder.mkdir(parents=True, exist_ok=True)
    _worker.update(problem=problem, folder=folder, executable=executable)


def _simulate_in_worker(genes):
    return simulate(_worker["problem"], genes, _worker["folder"], _worker["executable"])


class Evaluator:
    """Evaluates lists of individuals on a pool of workers, each in its own run folder."""

    def __init__(self, problem: Problem, workers: int, work_root, executable: str = "ngspice"):
        if workers < 1:
            raise ValueError(f"need at least one worker, got {workers}")
        self.problem = problem
        self.workers = workers
        self.work_root = Path(work_root)
        self.evaluations = 0
        self.ngspice_runs = 0
        self.failures: list[Failure] = []

        # spawned workers share no state with the caller, and each claims one folder
        context = multiprocessing.get_context("spawn")
        slots = context.Queue()
        for index in range(1, workers + 1):
            slots.put(index)
        self._pool = ProcessPoolExecutor(
            max_workers=workers,
            mp_context=context,
            initializer=_start_worker,
            initargs=(problem, str(self.work_root), executable, slots),
        )

    def __call__(self, individuals: list[dict[str, float]]) -> list[Result]:
        try:
            results = list(self._pool.map(_simulate_in_worker, individuals))
        except BaseException:
            self._pool.shutdown(wait=True, cancel_futures=True)
            raise
        self.evaluations += len(results)
        for result in results:
            self.ngspice_runs += result.runs
            if result.failure is not None:
                self.failures.append(result.failure)
        return results

    def close(self):
        self._pool.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
