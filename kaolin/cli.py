"""Command line"""

import argparse
import os
import sys
from pathlib import Path

from kaolin import devices, model, optimise, paper, tables
from kaolin.spec import SpecError, load_spec

DEFAULT_OUT = Path("build/design/blh.point.json")
DEFAULT_SIZES = Path("build/design/blh.sizes.json")
DEFAULT_TABLES = Path("data/devices")

# Exit status of every refused input, the same as argparse's usage errors
REFUSED = 2


def main(argv=None):
    """Run one Kaolin command and return its exit status."""
    parser = build_parser()
    arguments = parser.parse_args(argv)
    if arguments.command == "design" and arguments.trials is not None and arguments.optimiser != "optuna":
        parser.error("--trials applies to --optimiser optuna only")
    return arguments.run(arguments)


def build_parser():
    """Return the parser of the paper, design and predict commands."""
    parser = argparse.ArgumentParser(prog="kaolin", description="Size a baseline holder for a detector shaper loop.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    paper_parser = commands.add_parser("paper", help="print the figures that Table I of the paper implies")
    paper_parser.set_defaults(run=run_paper)

    design_parser = commands.add_parser("design", help="size a design point for a specification")
    design_parser.add_argument("spec", metavar="SPEC", help="YAML specification")
    design_parser.add_argument("--optimiser", choices=("scipy", "optuna"), default="scipy", help="search engine (default scipy)")
    design_parser.add_argument("--trials", type=positive_integer, default=None, metavar="N", help="number of trials, optuna only")
    design_parser.add_argument("--out", type=Path, default=DEFAULT_OUT, metavar="FILE", help=f"design point JSON (default {DEFAULT_OUT})")
    design_parser.set_defaults(run=run_design)

    predict_parser = commands.add_parser("predict", help="predict the figures of a design point")
    predict_parser.add_argument("point", metavar="POINT", help="design point, JSON from design or YAML by hand")
    predict_parser.set_defaults(run=run_predict)

    size_parser = commands.add_parser("size", help="size every device of a design point from the device tables")
    size_parser.add_argument("point", metavar="POINT", help="design point, JSON from design or YAML by hand")
    size_parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES, metavar="DIR", help=f"device tables (default {DEFAULT_TABLES})")
    size_parser.add_argument("--out", type=Path, default=DEFAULT_SIZES, metavar="FILE", help=f"sizes file (default {DEFAULT_SIZES})")
    size_parser.set_defaults(run=run_size)
    return parser


def positive_integer(text):
    """Return text as an integer of one or more, for argparse."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not one or more")
    return value


def say(text):
    """Print one progress line."""
    print(f"kaolin: {text}", file=sys.stderr, flush=True)


def refuse(text):
    """Print an error line and return the exit status of a refused input."""
    print(f"kaolin: error: {text}", file=sys.stderr, flush=True)
    return REFUSED


# Commands

def run_paper(arguments):
    """Print the figures of the paper's Table I as name = value lines."""
    say("evaluating Table I of the paper")
    print(paper.format_table_one(paper.table_one()))
    return 0


def run_design(arguments):
    """Size a design point, write it and print its predicted figures."""
    say(f"reading {arguments.spec}")
    try:
        spec = load_spec(arguments.spec)
    except SpecError as error:
        return refuse(error)

    say(f"optimising with {arguments.optimiser}")
    try:
        point, prediction, stats = optimise.design(spec, arguments.optimiser, arguments.trials)
    except optimise.Infeasible as error:
        refuse(f"no design point in the ranges of {arguments.spec} meets every constraint")
        for violation in error.violations:
            print(f"kaolin:   {describe_violation(violation, error.prediction)}", file=sys.stderr)
        return REFUSED
    say(", ".join(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in stats.items()))

    say(f"writing {arguments.out}")
    write_whole(arguments.out, spec, point, prediction, arguments.optimiser)
    print(model.format_table(prediction))
    return 0


def describe_violation(violation, prediction):
    """Return one missed constraint, its corner and its shortfall in display units."""
    constraint, corner, value, bound, shortfall = violation
    scale, unit = 1.0, ""
    for row in prediction.rows:
        if row.name == constraint and row.corner == corner:
            scale, unit = row.scale, f" {row.unit}" if row.unit else ""
    return f"{constraint} at {corner} is {value / scale:.4g}{unit} against {bound / scale:.4g}{unit}, short by {shortfall / scale:.4g}{unit}"


def write_whole(path, spec, point, prediction, optimiser):
    """Write a design point file whole or not at all."""
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write a hidden sibling first, so that a failed write leaves no partial point file
    partial = path.with_name(f".{path.name}")
    try:
        model.write_point(partial, spec, point, prediction, optimiser)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def run_predict(arguments):
    """Print the predicted figures of a design point file."""
    say(f"reading {arguments.point}")
    try:
        spec_path, point = model.load_point(arguments.point)
    except model.PointError as error:
        return refuse(error)

    say(f"reading {spec_path}")
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        return refuse(error)

    say("predicting at every corner")
    print(model.format_table(model.predict(spec, point)))
    return 0


def run_size(arguments):
    """Size the devices of a design point, check its levels at every corner and write the sizes file."""
    say(f"reading {arguments.point}")
    try:
        spec_path, point = model.load_point(arguments.point)
        spec = load_spec(spec_path)
    except (model.PointError, SpecError) as error:
        return refuse(error)

    say(f"reading the device tables in {arguments.tables}")
    try:
        data = tables.load(arguments.tables)
    except tables.TableError as error:
        return refuse(error)

    say("sizing at the reference corner and predicting every corner")
    try:
        sizing = devices.size(spec, point, data)
        devices.check_levels(sizing.predicted)
    except (devices.SizingError, tables.TableError) as error:
        return refuse(f"the design point cannot be realised: {error}")

    say(f"writing {arguments.out}")
    devices.write_sizes(arguments.out, sizing)
    print(devices.format_sizing(sizing))
    return 0
