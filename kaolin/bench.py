"""Optimiser benchmark"""

import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from kaolin import devices, netlist, tables
from kaolin.optimise import design
from kaolin.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
TABLES = ROOT / "data" / "devices"
OPTIMISERS = ("scipy", "optuna")

# One op bench run at tt on the committed netlist
OP_COMMAND = ("signoff", "sim", "signoff/blh.toml", "op", "--corner", "tt", "--schematic")
OP_TIMEOUT = 600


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

    # Time the whole flow to a netlist beside one op bench run
    flow_seconds = time_flow(spec)
    op_seconds = time_op_bench()
    print()
    print(f"{'step':<32} {'wall s':>8}")
    print(f"{'design, size and render':<32} {flow_seconds:8.1f}")
    print(f"{'op bench at tt, one run':<32} {op_seconds:8.1f}")
    print(f"flow to op bench:             {flow_seconds / op_seconds:.2f}")
    return 0


def time_flow(spec):
    """Design the spec with scipy, size its devices and render the netlist, and return the wall time."""
    print("bench: designing, sizing and rendering", flush=True)
    start = time.perf_counter()
    point, _, _ = design(spec, "scipy")
    sizing = devices.size(spec, point, tables.load(TABLES))
    devices.check_levels(sizing.predicted)
    with tempfile.TemporaryDirectory() as folder:
        sizes_path = Path(folder) / "blh.sizes.json"
        devices.write_sizes(sizes_path, sizing)
        text = netlist.render(netlist.load_sizes(sizes_path))
    seconds = time.perf_counter() - start
    print(f"bench: flow took {seconds:.1f} s for {len(text.splitlines())} netlist lines", flush=True)
    return seconds


def time_op_bench():
    """Run the op bench once at tt through signoff and return its wall time."""
    print(f"bench: running {' '.join(OP_COMMAND)}", flush=True)
    start = time.perf_counter()
    result = subprocess.run(OP_COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=OP_TIMEOUT)
    seconds = time.perf_counter() - start
    if result.returncode != 0 or not re.search(r"idd_ua\s*=", result.stdout):
        raise RuntimeError(f"the op bench did not run: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"bench: op bench took {seconds:.1f} s", flush=True)
    return seconds


if __name__ == "__main__":
    sys.exit(run(*sys.argv[1:2]))
