import math

import pytest

from sizing import cost


def test_objective_exact_values():
    assert cost.objective(2.0, 1.0, "min", 2.0) == pytest.approx(math.exp(-2.0), rel=1e-12)
    assert cost.objective(0.5, 1.0, "min", 2.0) == pytest.approx(math.exp(1.0), rel=1e-12)
    assert cost.objective(2.0, 1.0, "max", 2.0) == pytest.approx(math.exp(2.0), rel=1e-12)
    assert cost.objective(0.5, 1.0, "max", 2.0) == pytest.approx(math.exp(-1.0), rel=1e-12)
    assert cost.objective(3.0, 3.0, "min", 5.0) == 1.0
    assert cost.objective(3.0, 3.0, "max", 5.0) == 1.0


def test_objective_scales_with_spec():
    assert cost.objective(90.0, 45.0, "min", 1.5) == pytest.approx(math.exp(-1.5), rel=1e-12)
    assert cost.objective(30e-6, 150e-6, "max", 3.0) == pytest.approx(math.exp(3.0 * (0.2 - 1)), rel=1e-12)


def test_minimum_spec_rewards_larger_perf():
    assert cost.objective(60.0, 45.0, "min", 1.0) < 1.0
    assert cost.objective(30.0, 45.0, "min", 1.0) > 1.0
    assert cost.objective(30.0, 45.0, "min", 1.0) > cost.objective(40.0, 45.0, "min", 1.0)


def test_maximum_spec_rewards_smaller_perf():
    assert cost.objective(100.0, 150.0, "max", 1.0) < 1.0
    assert cost.objective(200.0, 150.0, "max", 1.0) > 1.0
    assert cost.objective(200.0, 150.0, "max", 1.0) > cost.objective(160.0, 150.0, "max", 1.0)


def test_swapped_sense_changes_the_cost():
    objectives = [("quiescent", 100e-6, 150e-6, "max", 2.0), ("margin", 60.0, 45.0, "min", 1.0)]
    swapped = [("quiescent", 100e-6, 150e-6, "min", 2.0), ("margin", 60.0, 45.0, "max", 1.0)]
    right = cost.total(objectives, [], 10.0)
    wrong = cost.total(swapped, [], 10.0)
    assert right == pytest.approx(math.exp(2.0 * (100 / 150 - 1)) + math.exp(1 - 60 / 45), rel=1e-12)
    assert wrong > right + 0.5


def test_penalty_exact_values():
    assert cost.penalty([], 10.0) == 0.0
    assert cost.penalty([("a", 0.0)], 10.0) == pytest.approx(math.log(2.0), rel=1e-12)
    assert cost.penalty([("a", -0.1), ("b", 0.2)], 10.0) == pytest.approx(
        math.log(1 + math.exp(-1.0) + math.exp(2.0)), rel=1e-12
    )


def test_penalty_is_small_when_satisfied_and_large_when_violated():
    satisfied = cost.penalty([("margin", -0.5)], 20.0)
    violated = cost.penalty([("margin", 0.5)], 20.0)
    assert satisfied < 1e-4
    assert violated == pytest.approx(10.0 + math.log1p(math.exp(-10.0)), rel=1e-12)


def test_swapped_constraint_sign_raises_the_penalty():
    # a margin of 0.3 V that is met, written as g = -margin and as g = +margin
    right = cost.penalty([("headroom", -0.3)], 10.0)
    wrong = cost.penalty([("headroom", 0.3)], 10.0)
    assert wrong > right + 2.0
    assert cost.total([], [("headroom", 0.3)], 10.0) > cost.total([], [("headroom", -0.3)], 10.0)


def test_total_sums_objectives_and_penalty():
    objectives = [("gain", 2.0, 1.0, "min", 2.0), ("power", 2.0, 1.0, "max", 1.0)]
    constraints = [("tail", 0.1)]
    expected = math.exp(-2.0) + math.exp(1.0) + math.log(1 + math.exp(0.5))
    assert cost.total(objectives, constraints, 5.0) == pytest.approx(expected, rel=1e-12)


def test_fitness():
    assert cost.fitness(3.0, 100.0) == 97.0
    assert cost.fitness(100.0, 100.0) == 0.0
    assert cost.fitness(250.0, 100.0) == 0.0
    assert cost.fitness(math.inf, 100.0) == 0.0


def test_overflow_gives_infinite_cost_and_zero_fitness():
    assert cost.objective(1e6, 1.0, "max", 10.0) == math.inf
    assert cost.penalty([("a", 1e300)], 1e10) == math.inf
    total = cost.total([("power", 1e6, 1.0, "max", 10.0)], [("a", 1e3)], 10.0)
    assert total == math.inf
    assert cost.fitness(total, 1000.0) == 0.0


@pytest.mark.parametrize(
    "perf, spec, sense, weight",
    [
        (math.nan, 1.0, "min", 1.0),
        (math.inf, 1.0, "min", 1.0),
        (-math.inf, 1.0, "max", 1.0),
        ("1.0x", 1.0, "min", 1.0),
        (None, 1.0, "min", 1.0),
        (1.0, 0.0, "min", 1.0),
        (1.0, -2.0, "max", 1.0),
        (1.0, math.nan, "min", 1.0),
        (1.0, 1.0, "minimum", 1.0),
        (1.0, 1.0, "MAX", 1.0),
        (1.0, 1.0, "min", 0.0),
        (1.0, 1.0, "min", math.inf),
    ],
)
def test_objective_rejects_bad_input(perf, spec, sense, weight):
    with pytest.raises(cost.CostError):
        cost.objective(perf, spec, sense, weight)


@pytest.mark.parametrize("g, rho", [(math.nan, 10.0), (math.inf, 10.0), ("x", 10.0), (0.0, 0.0), (0.0, -1.0)])
def test_penalty_rejects_bad_input(g, rho):
    with pytest.raises(cost.CostError):
        cost.penalty([("a", g)], rho)


@pytest.mark.parametrize("value, cmax", [(math.nan, 100.0), ("x", 100.0), (1.0, 0.0), (1.0, math.inf)])
def test_fitness_rejects_bad_input(value, cmax):
    with pytest.raises(cost.CostError):
        cost.fitness(value, cmax)
