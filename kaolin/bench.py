"""Optimiser benchmark"""

import sys
import time
from pathlib import Path

from kaolin.optimise import design
from kaolin.spec import load_spec

DEFAULT_SPEC = Path(__file__).resolve().parents[1] / "specs" / "blh_sg13g2.yaml"
OPTIMISERS = ("scipy", "optuna")


def run(spec_path=DEFAULT_SPEC):
    """Design the spec with each optimiser and print its wall time, evaluations and objective."""
    spec = load_spec(spec_path)
    print(f"bench: sizing {spec.path} with {' and '.join(OPTIMISERS)}", flush=True)

    results = {}
    for optimiser in OPTIMISERS:
        print(f"bench: running {optimiser}", flush=True)
        start = time.perf_counter()
        _, _, stats = design(spec, optimiser)
        seconds = time.perf_counter() - start
        results[optimiser] = (seconds, stats["evaluations"], stats["objective"])
        print(f"bench: {optimiser} took {seconds:.1f} s for {stats['evaluations']} evaluations", flush=True)

    # Print one line per optimiser, then the ratios of optuna to scipy
    print()
    print(f"{'optimiser':<10} {'wall s':>8} {'evaluations':>12} {'objective':>12}")
    for optimiser, (seconds, evaluations, objective) in results.items():
        print(f"{optimiser:<10} {seconds:8.1f} {evaluations:12d} {objective:12.1f}")
    scipy_seconds, scipy_evaluations, scipy_objective = results["scipy"]
    optuna_seconds, optuna_evaluations, optuna_objective = results["optuna"]
    print()
    print(f"evaluations, optuna to scipy: {optuna_evaluations / scipy_evaluations:.2f}")
    print(f"wall time, optuna to scipy:   {optuna_seconds / scipy_seconds:.2f}")
    print(f"objective, optuna to scipy:   {optuna_objective / scipy_objective:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(*sys.argv[1:2]))
