import math
from typing import Iterable, NamedTuple

SENSES = ("min", "max")


class CostError(ValueError):
    pass


class Objective(NamedTuple):
    name: str
    perf: float
    spec: float
    sense: str
    weight: float


class Constraint(NamedTuple):
    name: str
    g: float


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CostError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise CostError(f"{what} is not finite: {number!r}")
    return number


def _exp(exponent):
    try:
        return math.exp(exponent)
    except OverflowError:
        return math.inf


# quasi-exact penalty of "Circuit-level synthesis of analog circuits based on an adaptive genetic
# algorithm" (Jin Li and Liu Qiao, 2006), section 1.1, equations 2 to 5
def objective(perf, spec, sense, weight, name="objective"):
    """Objective term of one figure, 1 exactly at the specification.

    Sense "min" means the specification is a minimum (larger is better, perf >= spec),
    sense "max" means it is a maximum (smaller is better, perf <= spec).
    """
    perf = _finite(perf, f"{name} perf")
    spec = _finite(spec, f"{name} spec")
    weight = _finite(weight, f"{name} weight")
    if spec <= 0:
        raise CostError(f"{name} spec must be positive, got {spec!r}")
    if weight <= 0:
        raise CostError(f"{name} weight must be positive, got {weight!r}")
    if sense == "min":
        return _exp(weight * (1 - perf / spec))
    if sense == "max":
        return _exp(weight * (perf / spec - 1))
    raise CostError(f"{name} sense must be one of {SENSES}, got {sense!r}")


def penalty(constraints: Iterable, rho):
    """ln(1 + sum exp(rho g)) over (name, g) pairs, where g <= 0 is satisfied."""
    rho = _finite(rho, "rho")
    if rho <= 0:
        raise CostError(f"rho must be positive, got {rho!r}")
    exponents = [0.0]
    for name, g in constraints:
        exponents.append(rho * _finite(g, f"constraint {name}"))

    # log-sum-exp keeps a badly violated constraint finite and exact
    top = max(exponents)
    if math.isinf(top):
        return math.inf
    return top + math.log(sum(math.exp(x - top) for x in exponents))


def total(objectives: Iterable, constraints: Iterable, rho):
    """Sum of the objective terms plus the constraint penalty."""
    terms = [objective(perf, spec, sense, weight, name) for name, perf, spec, sense, weight in objectives]
    return math.fsum(terms) + penalty(constraints, rho)


def fitness(cost, cmax):
    """Cmax - cost while the cost is below Cmax, otherwise 0."""
    cmax = _finite(cmax, "cmax")
    if cmax <= 0:
        raise CostError(f"cmax must be positive, got {cmax!r}")
    try:
        cost = float(cost)
    except (TypeError, ValueError):
        raise CostError(f"cost is not a number: {cost!r}") from None
    if math.isnan(cost):
        raise CostError("cost is nan")
    if cost < cmax:
        return cmax - cost
    return 0.0
