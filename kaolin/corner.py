"""Prediction at a signoff corner"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import kaolin.netlist
from kaolin import devices, model, tables
from kaolin.cli import DEFAULT_TABLES, refuse, say
from kaolin.spec import CAP_SPREAD, Reader, SpecError, load_spec

# Figures that signoff compares with a bench, by Kaolin's name and the bench's name
FIGURES = {
    "vfp_mv": "vfp_mv",
    "vfp_large_mv": "vfp_large_mv",
    "recovery_us": "recovery_us",
    "pm_deg": "pm_deg",
    "ugf_khz": "ugf_khz",
    "gain_uv_per_na": "gain_uv_per_na",
    "k_v_per_us": "nl_slew_v_per_us",
    "idd_ua": "idd_ua",
    "vfp_pair_mv": "vfp_pair_mv",
    "shift_mv": "shift_mv",
}

# Variables that signoff sets for a command bench
CORNER = "SIGNOFF_CORNER"
NETLIST = "SIGNOFF_NETLIST"
PROCESS = "SIGNOFF_PROCESS"
SUPPLY = "SIGNOFF_VDD"
TEMPERATURE = "SIGNOFF_TEMP"
CAPACITORS = "SIGNOFF_CAP"

RENDERED = "the rendered netlist"


class CornerError(Exception):
    """An input of the corner prediction that is missing, garbled or of another circuit."""


@dataclass
class Instance:
    """One instance line, its words in lower case since SPICE ignores case."""

    line: str
    number: int

    @property
    def words(self):
        """Return the nodes and model in order, and the parameters as a mapping."""
        words = self.line.lower().split()
        return [word for word in words if "=" not in word], dict(word.split("=", 1) for word in words if "=" in word)


@dataclass
class Subcircuit:
    """One subcircuit, with its ports and its instances by name in lower case."""

    name: str
    ports: list
    instances: dict


# Environment

def variable(name):
    """Return a variable that signoff sets, or raise CornerError."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise CornerError(f"{name} is not set; run this module as the command of a signoff bench")
    return value


def numeric_variable(name):
    """Return a variable that signoff sets as a finite number."""
    text = variable(name)
    try:
        value = float(text)
    except ValueError:
        raise CornerError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CornerError(f"{name} is {text!r}, not a finite number")
    return value


# Netlists

def read_netlist(path):
    """Return the text of the netlist that signoff hands to the bench."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CornerError(f"cannot read the netlist {path} of {NETLIST}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CornerError(f"the netlist {path} of {NETLIST} is not text") from None


def logical_lines(text, source):
    """Return the lines of a netlist as (line number, text), comments dropped and continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CornerError(f"{source}: line {number}: a continuation line has no line to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {stripped[1:].strip()}")
            continue
        lines.append((number, " ".join(stripped.split())))
    return lines


def subcircuits(text, source):
    """Return the subcircuits of a netlist by name in lower case.

    Refuse a line outside every subcircuit and a dot line other than .subckt
    and .ends, since either could change the circuit in a way that this
    comparison does not read.
    """
    found = {}
    current = None
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CornerError(f"{source}: line {number}: .subckt inside subcircuit {current.name}")
            if len(words) < 2:
                raise CornerError(f"{source}: line {number}: .subckt without a name")
            if words[1].lower() in found:
                raise CornerError(f"{source}: line {number}: subcircuit {words[1]} is given twice")
            current = Subcircuit(words[1], [word.lower() for word in words[2:]], {})
            found[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise CornerError(f"{source}: line {number}: .ends outside every subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise CornerError(f"{source}: line {number}: .ends {words[1]} closes subcircuit {current.name}")
            current = None
        elif keyword.startswith("."):
            raise CornerError(f"{source}: line {number}: {words[0]} cannot be compared, only .subckt, .ends and instances")
        elif current is None:
            raise CornerError(f"{source}: line {number}: {line!r} stands outside every subcircuit")
        elif keyword in current.instances:
            raise CornerError(f"{source}: line {number}: instance {words[0]} is given twice in subcircuit {current.name}")
        else:
            current.instances[keyword] = Instance(line, number)
    if current is not None:
        raise CornerError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def compare_netlists(rendered, simulated, path):
    """Raise CornerError at the first subcircuit, port or instance where the simulated netlist differs from the rendered one.

    Compare subcircuit by subcircuit and instance by instance, since signoff
    reorders the subcircuits and drops the comments of the netlist that it
    hands to a bench. Other subcircuits of the simulated netlist are the
    bench's and are not compared.
    """
    expected = subcircuits(rendered, RENDERED)
    found = subcircuits(simulated, str(path))
    for key, subcircuit in expected.items():
        twin = found.get(key)
        if twin is None:
            raise CornerError(f"{path} has no subcircuit {subcircuit.name}, which {RENDERED} holds")
        if twin.ports != subcircuit.ports:
            raise CornerError(
                f"subcircuit {subcircuit.name} has the ports {' '.join(twin.ports)} in {path} "
                f"and {' '.join(subcircuit.ports)} in {RENDERED}"
            )
        for name, instance in subcircuit.instances.items():
            other = twin.instances.get(name)
            if other is None:
                raise CornerError(f"subcircuit {subcircuit.name} of {path} has no instance {instance.line.split()[0]}, which {RENDERED} holds")
            if other.words != instance.words:
                raise CornerError(
                    f"subcircuit {subcircuit.name}: line {other.number} of {path} reads {other.line!r}, "
                    f"and {RENDERED} has {instance.line!r}"
                )
        for name, other in twin.instances.items():
            if name not in subcircuit.instances:
                raise CornerError(f"subcircuit {subcircuit.name}: line {other.number} of {path}, {other.line!r}, is not in {RENDERED}")


# Prediction

def read_sizing(path, sizes):
    """Return the Sizing of a checked sizes dictionary, as kaolin.devices predicts from it."""
    try:
        model.check_keys(path, sizes["point"], "point", model.VARIABLES + ("c_e",), model.VARIABLES)
    except model.PointError as error:
        raise CornerError(str(error)) from None
    return devices.Sizing(
        spec_path=sizes["spec"],
        point=model.Point(**sizes["point"]),
        devices={role: devices.Device(**device) for role, device in sizes["devices"].items()},
        capacitors={role: devices.Capacitor(**capacitor) for role, capacitor in sizes["capacitors"].items()},
    )


def find_corner(spec, name):
    """Return the specification's corner of a name, and its index."""
    for index, corner in enumerate(spec.corners):
        if corner.name == name:
            return index, corner
    names = ", ".join(corner.name for corner in spec.corners)
    raise CornerError(f"corner {name} of {CORNER} is not a corner of {spec.path}, which has {names}")


def match_conditions(spec, index, corner):
    """Raise SpecError or CornerError unless signoff's process, supply, temperature and cap are those of the specification's corner.

    The specification checks its corners against the limits file only, and a
    corner that the configuration adds, such as cold_bcs, is checked here.
    """
    cap = variable(CAPACITORS)
    if cap not in CAP_SPREAD:
        raise CornerError(f"{CAPACITORS} is {cap!r}, not one of {', '.join(key for key in CAP_SPREAD if key)}")
    reference = {"process": variable(PROCESS), "vdd": numeric_variable(SUPPLY), "temp": numeric_variable(TEMPERATURE), "cap": cap}
    Reader(Path(spec.path)).match_corner(corner, index, reference, "the signoff run")


def predict(spec, data, sizing, corner):
    """Return the figures that the benches measure at one corner, by the benches' names."""
    predicted = devices.predict_corner(spec, data, sizing, corner)
    figures = {}
    for name, bench_name in FIGURES.items():
        if name not in predicted:
            raise CornerError(f"kaolin.devices.predict_corner gives no {name} at {corner.name}")
        value = float(predicted[name])
        if not math.isfinite(value):
            raise CornerError(f"kaolin.devices.predict_corner gives {name} = {value} at {corner.name}")
        figures[bench_name] = value
    return figures


# Command line

def build_parser():
    """Return the parser of the corner command."""
    parser = argparse.ArgumentParser(
        prog="python -m kaolin.corner",
        description=f"Print Kaolin's prediction at the signoff corner {CORNER} for the netlist {NETLIST}.",
    )
    parser.add_argument("sizes", type=Path, metavar="SIZES", help="sizes file, such as cells/blh.sizes.json")
    parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES, metavar="DIR", help=f"device tables (default {DEFAULT_TABLES})")
    return parser


def main(argv=None):
    """Print the predicted figures at signoff's corner and return the exit status."""
    arguments = build_parser().parse_args(argv)
    try:
        # Read signoff's corner, its netlist and the sizes file
        name = variable(CORNER)
        netlist_path = Path(variable(NETLIST))
        say(f"reading {arguments.sizes}")
        sizes = kaolin.netlist.load_sizes(arguments.sizes)
        sizing = read_sizing(arguments.sizes, sizes)

        # Refuse a netlist that the sizes file does not render
        say(f"comparing the netlist that {arguments.sizes} renders with {netlist_path}")
        compare_netlists(kaolin.netlist.render(sizes), read_netlist(netlist_path), netlist_path)

        # Find the specification's corner of signoff's name
        say(f"reading {sizes['spec']}")
        spec = load_spec(sizes["spec"])
        index, corner = find_corner(spec, name)
        match_conditions(spec, index, corner)

        # Predict from the device tables
        say(f"reading the device tables in {arguments.tables}")
        data = tables.load(arguments.tables)

        say(f"predicting at {corner.name}")
        figures = predict(spec, data, sizing, corner)
    except (CornerError, kaolin.netlist.SizesError, SpecError, tables.TableError) as error:
        return refuse(error)
    except devices.SizingError as error:
        return refuse(f"the sized block cannot be predicted: {error}")

    # Print each figure at full precision, so that a ratio in signoff carries no rounding
    for figure, value in figures.items():
        print(f"{figure} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
