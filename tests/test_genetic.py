import math
from dataclasses import asdict, dataclass

import pytest

from sizing import cost, genetic

GENES = [
    genetic.Gene("width", 0.1, 10.0, log=True),
    genetic.Gene("length", 0.0, 10.0),
    genetic.Gene("fingers", 0.0, 20.0, step=0.5),
]
OPTIMUM = {"width": 2.0, "length": 3.0, "fingers": 7.5}


@dataclass
class Outcome:
    fitness: float


class Bowl:
    """Each figure is held to the same value as a minimum and as a maximum, so the cost is
    2 cosh(w (perf / spec - 1)) per figure, lowest exactly at the specification."""

    def __init__(self):
        self.calls = []

    def __call__(self, individuals):
        self.calls.append([dict(genes) for genes in individuals])
        outcomes = []
        for genes in individuals:
            figures = [
                ("width", genes["width"], OPTIMUM["width"]),
                ("length", genes["length"] + 1.0, OPTIMUM["length"] + 1.0),
                ("fingers", genes["fingers"] + 0.5, OPTIMUM["fingers"] + 0.5),
            ]
            objectives = [(name, perf, spec, sense, 4.0) for name, perf, spec in figures for sense in cost.SENSES]
            outcomes.append(Outcome(cost.fitness(cost.total(objectives, [], 10.0), 100.0)))
        return outcomes


def test_finds_the_known_optimum():
    # twenty seeds at these counts all ended within 2.1 % on every gene
    history = genetic.run(GENES, Bowl(), population=40, generations=60, seed=7)
    assert history.best_genes["width"] == pytest.approx(2.0, rel=0.03)
    assert history.best_genes["length"] == pytest.approx(3.0, rel=0.03)
    assert history.best_genes["fingers"] == 7.5
    assert history.best_fitness == pytest.approx(100.0 - 6.0, abs=0.05)
    assert history.best_result.fitness == history.best_fitness


def test_same_seed_same_history():
    first = genetic.run(GENES, Bowl(), population=12, generations=8, seed=3)
    second = genetic.run(GENES, Bowl(), population=12, generations=8, seed=3)
    other = genetic.run(GENES, Bowl(), population=12, generations=8, seed=4)
    assert [asdict(item) for item in first.generations] == [asdict(item) for item in second.generations]
    assert first.best_genes == second.best_genes
    assert [asdict(item) for item in first.generations] != [asdict(item) for item in other.generations]


def test_best_never_gets_worse():
    history = genetic.run(GENES, Bowl(), population=10, generations=15, seed=11)
    best = [generation.best_fitness for generation in history.generations]
    assert best == sorted(best)
    assert len(history.generations) == 15
    assert history.generations[0].crossover_rate is None
    assert all(generation.crossover_rate is not None for generation in history.generations[1:])


def test_one_call_a_generation_and_no_vector_twice():
    bowl = Bowl()
    history = genetic.run(GENES, bowl, population=10, generations=12, seed=5)
    assert 1 <= len(bowl.calls) <= 12
    vectors = [tuple(genes.values()) for call in bowl.calls for genes in call]
    assert len(vectors) == len(set(vectors))
    assert history.evaluations == len(vectors)
    assert sum(generation.evaluations for generation in history.generations) == len(vectors)


def test_values_respect_bounds_and_steps():
    bowl = Bowl()
    genetic.run(GENES, bowl, population=16, generations=10, seed=2)
    for call in bowl.calls:
        for genes in call:
            assert 0.1 <= genes["width"] <= 10.0
            assert 0.0 <= genes["length"] <= 10.0
            assert 0.0 <= genes["fingers"] <= 20.0
            assert genes["fingers"] * 2 == round(genes["fingers"] * 2)


def test_initial_individual_is_evaluated_first():
    bowl = Bowl()
    genetic.run(GENES, bowl, population=6, generations=1, seed=1, initial=[OPTIMUM])
    assert bowl.calls[0][0] == OPTIMUM


def test_flat_fitness_uses_the_clustered_rates():
    rates = genetic.Rates(k1=0.9, k2=0.3, k3=0.8, k4=0.2)
    history = genetic.run(GENES, lambda individuals: [Outcome(5.0)] * len(individuals), 8, 3, seed=1, rates=rates)
    assert [generation.crossover_rate for generation in history.generations] == [None, 0.8, 0.8]
    assert [generation.mutation_rate for generation in history.generations] == [None, 0.2, 0.2]


def test_gene_decoding():
    linear = genetic.Gene("a", 1.0, 3.0)
    assert linear.decode(0.0) == 1.0 and linear.decode(1.0) == 3.0 and linear.decode(0.25) == 1.5
    logarithmic = genetic.Gene("b", 1.0, 100.0, log=True)
    assert logarithmic.decode(0.5) == pytest.approx(10.0, rel=1e-9)
    assert logarithmic.encode(10.0) == pytest.approx(0.5, rel=1e-12)
    stepped = genetic.Gene("c", 0.2, 1.0, step=0.3)
    assert [stepped.decode(unit) for unit in (0.0, 0.1, 0.5, 1.0)] == [0.2, 0.2, 0.5, 0.8]


@pytest.mark.parametrize(
    "arguments",
    [("a", 1.0, 1.0), ("a", 2.0, 1.0), ("a", 0.0, 1.0, None, True), ("a", 0.0, 1.0, 0.0), ("a", 0.0, math.inf)],
)
def test_bad_gene_is_rejected(arguments):
    with pytest.raises(ValueError):
        genetic.Gene(*arguments)


def test_bad_fitness_stops_the_run():
    with pytest.raises(ValueError):
        genetic.run(GENES, lambda individuals: [Outcome(math.nan)] * len(individuals), 4, 2, seed=1)
    with pytest.raises(ValueError):
        genetic.run(GENES, lambda individuals: [Outcome(-1.0)] * len(individuals), 4, 2, seed=1)


def test_rates_exact():
    rates = genetic.Rates(k1=0.9, k2=0.3, k3=0.8, k4=0.2, floor=0.0)
    assert genetic.crossover_rate(8.0, 2.0, 10.0, 6.0, rates) == pytest.approx(0.9 * 2 / 4)
    assert genetic.mutation_rate(8.0, 10.0, 6.0, rates) == pytest.approx(0.3 * 2 / 4)
    assert genetic.crossover_rate(4.0, 2.0, 10.0, 6.0, rates) == 0.8
    assert genetic.mutation_rate(4.0, 10.0, 6.0, rates) == 0.2
    assert genetic.crossover_rate(10.0, 3.0, 10.0, 6.0, rates) == 0.0
    assert genetic.mutation_rate(10.0, 10.0, 6.0, rates) == 0.0


def test_mutation_floor():
    rates = genetic.Rates(floor=0.05)
    assert genetic.mutation_rate(10.0, 10.0, 6.0, rates) == 0.05
    assert genetic.mutation_rate(9.0, 10.0, 6.0, rates) == pytest.approx(0.5 * 1 / 4)
    assert genetic.mutation_rate(2.0, 10.0, 6.0, rates) == 0.5


def test_rates_fall_above_the_mean():
    # population 10, 8, 4, 2 with mean 6
    above, below = 8.0, 4.0
    assert genetic.mutation_rate(above, 10.0, 6.0) < genetic.mutation_rate(below, 10.0, 6.0)
    assert genetic.crossover_rate(above, 2.0, 10.0, 6.0) < genetic.crossover_rate(below, 2.0, 10.0, 6.0)


def test_crossover_rate_follows_the_fitter_parent_in_either_order():
    assert genetic.crossover_rate(8.0, 2.0, 10.0, 6.0) == genetic.crossover_rate(2.0, 8.0, 10.0, 6.0) == 0.5
    assert genetic.crossover_rate(9.0, 8.0, 10.0, 6.0) == genetic.crossover_rate(8.0, 9.0, 10.0, 6.0) == 0.25


def test_rates_rise_as_the_population_clusters():
    # the same individual, one below the best, in a spread population (10, 9, 1, 0)
    # and in a clustered one (10, 9, 9, 8)
    spread = dict(fmax=10.0, favg=5.0)
    clustered = dict(fmax=10.0, favg=9.0)
    assert genetic.mutation_rate(9.0, **clustered) > genetic.mutation_rate(9.0, **spread)
    assert genetic.crossover_rate(9.0, 0.0, **clustered) > genetic.crossover_rate(9.0, 0.0, **spread)
    assert genetic.mutation_rate(9.0, **spread) == pytest.approx(0.1)
    assert genetic.mutation_rate(9.0, **clustered) == pytest.approx(0.5)


def test_fully_clustered_population_gets_the_highest_rates():
    rates = genetic.Rates()
    assert genetic.crossover_rate(7.0, 7.0, 7.0, 7.0) == rates.k3
    assert genetic.mutation_rate(7.0, 7.0, 7.0) == rates.k4
    assert genetic.mutation_rate(7.0, 7.0, 7.0 - 1e-15) == rates.k4
