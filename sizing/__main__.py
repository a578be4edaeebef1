import argparse
import json
import os
import time
from pathlib import Path

from . import genetic, ldo, record
from .evaluate import Evaluator


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="size the amplifier, tail, pass device and compensation")
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--population", type=int, default=32)
    parser.add_argument("--generations", type=int, default=20)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--record", default="runs/sizing")
    parser.add_argument("--include", action="append", default=[], help="more SPICE read before the cells")
    parser.add_argument("--time-one", action="store_true", help="evaluate the hand sizes once and stop")
    arguments = parser.parse_args()

    problem = ldo.LdoProblem.from_build(extra=arguments.include)

    # one evaluation of the hand sizes, timed, before any run is planned
    if arguments.time_one:
        with Evaluator(problem, 1, Path(arguments.work) / "timing") as evaluator:
            start = time.monotonic()
            result = evaluator([ldo.HAND_SIZES])[0]
            elapsed = time.monotonic() - start
        print(json.dumps({"seconds": round(elapsed, 2), "fitness": result.fitness, "cost": result.cost,
                          "figures": result.figures, "failure": None if result.failure is None else result.failure.reason},
                         indent=1))
        return

    start = time.monotonic()
    with Evaluator(problem, arguments.workers, arguments.work) as evaluator:

        # one line a generation, so a long run shows its progress
        def evaluate(individuals):
            results = evaluator(individuals)
            best = max(result.fitness for result in results)
            print(f"{time.monotonic() - start:7.0f} s  {len(individuals):3d} new  best new fitness {best:.4g}", flush=True)
            return results

        history = genetic.run(ldo.GENES, evaluate, arguments.population, arguments.generations, arguments.seed,
                              initial=[ldo.HAND_SIZES])
        elapsed = time.monotonic() - start
        paths = record.write(arguments.record, history, evaluator, elapsed, title="Joint sizing of the amplifier, tail, pass device and compensation")
    print(f"best fitness {history.best_fitness:.4g}, record in {paths[0]} and {paths[1]}")


if __name__ == "__main__":
    main()
