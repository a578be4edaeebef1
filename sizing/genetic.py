import math
from dataclasses import dataclass, field
from typing import Any, Callable, Sequence

import numpy as np


@dataclass(frozen=True)
class Gene:
    name: str
    low: float
    high: float
    step: float | None = None
    log: bool = False

    def __post_init__(self):
        if not (math.isfinite(self.low) and math.isfinite(self.high) and self.low < self.high):
            raise ValueError(f"gene {self.name}: need finite low < high, got {self.low}, {self.high}")
        if self.log and self.low <= 0:
            raise ValueError(f"gene {self.name}: a log gene needs low > 0, got {self.low}")
        if self.step is not None and not (math.isfinite(self.step) and 0 < self.step <= self.high - self.low):
            raise ValueError(f"gene {self.name}: step must be in (0, high - low], got {self.step}")

    def decode(self, unit):
        """Value at the position unit in [0, 1] of the search range, quantised to step."""
        unit = min(max(float(unit), 0.0), 1.0)
        if self.log:
            value = math.exp(math.log(self.low) + unit * (math.log(self.high) - math.log(self.low)))
        else:
            value = self.low + unit * (self.high - self.low)
        if self.step is not None:
            count = round((value - self.low) / self.step)
            value = self.low + count * self.step
            if value > self.high:
                value -= self.step

        # twelve digits drop the float noise of low + count * step
        value = float(f"{value:.12g}")
        return min(max(value, self.low), self.high)

    def encode(self, value):
        value = float(value)
        if not self.low <= value <= self.high:
            raise ValueError(f"gene {self.name}: {value} is outside [{self.low}, {self.high}]")
        if self.log:
            return (math.log(value) - math.log(self.low)) / (math.log(self.high) - math.log(self.low))
        return (value - self.low) / (self.high - self.low)


# The rule is that of "Circuit-level synthesis of analog circuits based on an adaptive genetic
# algorithm" (Jin Li and Liu Qiao, 2006), section 1.2, in the form of Srinivas and Patnaik. Their
# default mutation rate of 0.005 a bit keeps the best individuals from freezing, and floor is that
# default for a real-valued gene of about ten bits.
@dataclass(frozen=True)
class Rates:
    k1: float = 1.0
    k2: float = 0.5
    k3: float = 1.0
    k4: float = 0.5
    floor: float = 0.05


def _clustered(fmax, favg):
    return fmax - favg <= 1e-12 * max(1.0, abs(fmax))


def crossover_rate(first, second, fmax, favg, rates=Rates()):
    """Crossover probability of a pair of parents with fitness first and second."""
    larger = max(first, second)
    if _clustered(fmax, favg) or larger < favg:
        return rates.k3
    return rates.k1 * (fmax - larger) / (fmax - favg)


def mutation_rate(fitness, fmax, favg, rates=Rates()):
    """Probability that each gene of an individual with this fitness mutates."""
    if _clustered(fmax, favg) or fitness < favg:
        return max(rates.k4, rates.floor)
    return max(rates.k2 * (fmax - fitness) / (fmax - favg), rates.floor)


@dataclass
class Generation:
    index: int
    best_fitness: float
    mean_fitness: float
    evaluations: int
    best_genes: dict[str, float]
    crossover_rate: float | None = None
    mutation_rate: float | None = None


@dataclass
class History:
    seed: int
    population: int
    generations: list[Generation] = field(default_factory=list)
    evaluations: int = 0
    best_fitness: float = -math.inf
    best_genes: dict[str, float] = field(default_factory=dict)
    best_result: Any = None


@dataclass
class _Individual:
    units: np.ndarray
    values: tuple[float, ...]


def _individual(genes, units):
    values = tuple(gene.decode(unit) for gene, unit in zip(genes, units))
    return _Individual(np.array([gene.encode(value) for gene, value in zip(genes, values)]), values)


def _check_fitness(result):
    value = getattr(result, "fitness", None)
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"a result needs a finite fitness >= 0, got {value!r}")
    return float(value)


def run(
    genes: Sequence[Gene],
    evaluate: Callable[[list[dict[str, float]]], list[Any]],
    population: int,
    generations: int,
    seed: int,
    rates: Rates = Rates(),
    initial: Sequence[dict[str, float]] = (),
    blend: float = 0.5,
    mutation_scale: float = 0.1,
) -> History:
    """Adaptive genetic algorithm over the genes, maximising the results' fitness."""
    genes = list(genes)
    names = [gene.name for gene in genes]
    if not genes or len(set(names)) != len(names):
        raise ValueError(f"genes need unique names, got {names}")
    if population < 2 or generations < 1:
        raise ValueError(f"need population >= 2 and generations >= 1, got {population}, {generations}")
    if len(initial) > population:
        raise ValueError(f"{len(initial)} initial individuals exceed the population of {population}")

    rng = np.random.default_rng(seed)
    cache: dict[tuple[float, ...], Any] = {}
    history = History(seed=seed, population=population)

    # first generation
    members = []
    for start in initial:
        if set(start) != set(names):
            raise ValueError(f"initial individual {start} does not name exactly the genes {names}")
        members.append(_individual(genes, [gene.encode(start[gene.name]) for gene in genes]))
    while len(members) < population:
        members.append(_individual(genes, rng.random(len(genes))))

    rates_used = (None, None)
    for index in range(generations):

        # evaluate the vectors not seen before in this run
        fresh = list(dict.fromkeys(member.values for member in members if member.values not in cache))
        if fresh:
            results = evaluate([dict(zip(names, values)) for values in fresh])
            if len(results) != len(fresh):
                raise ValueError(f"evaluate returned {len(results)} results for {len(fresh)} individuals")
            for values, result in zip(fresh, results):
                _check_fitness(result)
                cache[values] = result
        history.evaluations += len(fresh)

        fitness = np.array([_check_fitness(cache[member.values]) for member in members])
        best = int(np.argmax(fitness))
        fmax = float(fitness[best])
        favg = float(fitness.mean())
        generation = Generation(
            index=index,
            best_fitness=fmax,
            mean_fitness=favg,
            evaluations=len(fresh),
            best_genes=dict(zip(names, members[best].values)),
            crossover_rate=rates_used[0],
            mutation_rate=rates_used[1],
        )
        history.generations.append(generation)
        if fmax > history.best_fitness:
            history.best_fitness = fmax
            history.best_genes = dict(generation.best_genes)
            history.best_result = cache[members[best].values]
        if index == generations - 1:
            break

        members, crossover, mutation = _breed(genes, members, fitness, best, rng, rates, blend, mutation_scale)
        rates_used = (crossover, mutation)

    return history


def _tournament(rng, fitness):
    first, second = rng.integers(0, len(fitness), 2)
    return int(first) if fitness[first] >= fitness[second] else int(second)


def _breed(genes, members, fitness, best, rng, rates, blend, mutation_scale):
    fmax = float(fitness[best])
    favg = float(fitness.mean())
    count = len(genes)

    # the best individual passes unchanged
    children = [members[best]]
    crossover_rates = []
    mutation_rates = []

    while len(children) < len(members):
        mother = _tournament(rng, fitness)
        father = _tournament(rng, fitness)
        pc = crossover_rate(fitness[mother], fitness[father], fmax, favg, rates)
        crossover_rates.append(pc)

        # blend crossover in the unit range of every gene
        if rng.random() < pc:
            low = np.minimum(members[mother].units, members[father].units)
            spread = np.abs(members[mother].units - members[father].units)
            offspring = [
                (np.clip(low - blend * spread + rng.random(count) * (1 + 2 * blend) * spread, 0, 1), mother),
                (np.clip(low - blend * spread + rng.random(count) * (1 + 2 * blend) * spread, 0, 1), father),
            ]
        else:
            offspring = [(None, mother), (None, father)]

        # gaussian mutation with the rate of the parent
        for units, parent in offspring:
            pm = mutation_rate(fitness[parent], fmax, favg, rates)
            mutation_rates.append(pm)
            mask = rng.random(count) < pm
            steps = rng.normal(0.0, mutation_scale, count)
            if units is None and not mask.any():
                child = members[parent]
            else:
                base = members[parent].units if units is None else units
                child = _individual(genes, np.clip(base + mask * steps, 0, 1))
            if len(children) < len(members):
                children.append(child)

    return children, float(np.mean(crossover_rates)), float(np.mean(mutation_rates))
