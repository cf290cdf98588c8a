"""Netlist from a sizes file"""

import argparse
import json
import math
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE = "blh.spice.j2"

# Roles of the MOS devices and their kit devices
DEVICE_ROLES = {
    "tail": "pmos",
    "input_pair": "pmos",
    "mirror_load": "nmos",
    "load_diode": "nmos",
    "nl_follower": "nmos",
    "nl_sink": "nmos",
    "lp_follower": "pmos",
    "lp_source": "pmos",
    "lp_source_copy": "pmos",
    "limiter": "nmos",
    "limiter_replica": "nmos",
    "shift_diode": "nmos",
    "output_nmos": "nmos",
    "output_pmos": "pmos",
    "replica_pmos": "pmos",
    "replica_nmos": "nmos",
    "precharge_switch": "nmos",
    "replica_switch": "nmos",
    "timer_source": "pmos",
    "timer_inverter_p": "pmos",
    "timer_inverter_n": "nmos",
    "boost_lp_switch": "pmos",
    "boost_lp": "pmos",
    "boost_limit_switch": "pmos",
    "boost_limit": "pmos",
    "bias_diode": "nmos",
    "bias_master_n": "nmos",
    "bias_master_p": "pmos",
    "lp_bias_n": "nmos",
    "lp_bias_p": "pmos",
    "shift_feed_n": "nmos",
    "shift_feed_p": "pmos",
    "shift_source": "pmos",
}
CAPACITOR_ROLES = ("c1", "c2", "timer")
KIT_DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CAPACITOR = "cap_cmim"

# Keys of the file, of a device and of a capacitor
TOP_KEYS = ("generated", "spec", "point", "devices", "capacitors", "predicted")
DEVICE_KEYS = ("type", "w", "l", "ng", "stack", "copies")
CAPACITOR_KEYS = ("w", "l", "units")

# Round every dimension to the kit's 5 nm grid, half away from zero, so that the netlist and the layout agree
GRID = Decimal("0.005")


class SizesError(ValueError):
    """A sizes file that is missing, garbled or incomplete."""


def load_sizes(path):
    """Read and check a sizes file, returning its contents as a dictionary."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    return parse_sizes(text, str(path))


def parse_sizes(text, source="sizes"):
    """Check the text of a sizes file and return its contents."""
    first = text.split("\n", 1)[0]
    match = re.fullmatch(r'\{"generated": ("(?:[^"\\]|\\.)*"),', first)
    if not match:
        raise SizesError(f'{source}: the first line is not {{"generated": "...", saying that Kaolin generated the file')
    note = json.loads(match.group(1))
    if "generated" not in note.lower() or "Kaolin" not in note:
        raise SizesError(f"{source}: the first line does not say that Kaolin generated the file")
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{source}: garbled JSON at line {error.lineno}, column {error.colno} ({error.msg})") from None
    check_sizes(sizes, source)
    if sizes["spec"] not in note:
        raise SizesError(f"{source}: the first line does not name the specification {sizes['spec']}")
    return sizes


def check_sizes(sizes, source="sizes"):
    """Raise SizesError unless sizes holds every role once, with whole counts of one or more and positive sizes."""
    if not isinstance(sizes, dict):
        raise SizesError(f"{source}: the file does not hold one JSON object")
    check_keys(sizes, TOP_KEYS, source)
    for key in ("generated", "spec"):
        if not isinstance(sizes[key], str) or not sizes[key].strip():
            raise SizesError(f"{source}: {key} is not a text")

    # Check the design point and the predicted figures
    if not isinstance(sizes["point"], dict):
        raise SizesError(f"{source}: point is not a table")
    for key, value in sizes["point"].items():
        check_number(value, f"{source}: point.{key}")
    if not isinstance(sizes["predicted"], dict):
        raise SizesError(f"{source}: predicted is not a table")
    for corner, figures in sizes["predicted"].items():
        if not isinstance(figures, dict):
            raise SizesError(f"{source}: predicted.{corner} is not a table")
        for figure, value in figures.items():
            check_number(value, f"{source}: predicted.{corner}.{figure}")

    # Check the devices
    devices = table(sizes, "devices", DEVICE_ROLES, source)
    for role, kind in DEVICE_ROLES.items():
        where = f"{source}: devices.{role}"
        device = devices[role]
        if not isinstance(device, dict):
            raise SizesError(f"{where} is not a table")
        check_keys(device, DEVICE_KEYS, where)
        if device["type"] != kind:
            raise SizesError(f"{where}.type is {device['type']!r}, and the role needs {kind!r}")
        for key in ("w", "l"):
            check_number(device[key], f"{where}.{key}", positive=True)
        for key in ("ng", "stack", "copies"):
            check_count(device[key], f"{where}.{key}")
        if grid(device["w"] / device["ng"]) <= 0 or grid(device["l"]) <= 0:
            raise SizesError(f"{where}: a finger of w {device['w']} and l {device['l']} rounds to nothing on the 5 nm grid")

    # Check the capacitors
    capacitors = table(sizes, "capacitors", CAPACITOR_ROLES, source)
    for role in CAPACITOR_ROLES:
        where = f"{source}: capacitors.{role}"
        capacitor = capacitors[role]
        if not isinstance(capacitor, dict):
            raise SizesError(f"{where} is not a table")
        check_keys(capacitor, CAPACITOR_KEYS, where)
        for key in ("w", "l"):
            check_number(capacitor[key], f"{where}.{key}", positive=True)
            if grid(capacitor[key]) <= 0:
                raise SizesError(f"{where}.{key} rounds to nothing on the 5 nm grid")
        check_count(capacitor["units"], f"{where}.units")
    return sizes


def table(sizes, key, roles, source):
    """The roles of one section, each required once and no other."""
    section = sizes[key]
    if not isinstance(section, dict):
        raise SizesError(f"{source}: {key} is not a table")
    for role in section:
        if role not in roles:
            raise SizesError(f"{source}: {key}.{role} is not a known role")
    for role in roles:
        if role not in section:
            raise SizesError(f"{source}: {key}.{role} is missing")
    return section


def check_keys(entry, keys, where):
    for key in keys:
        if key not in entry:
            raise SizesError(f"{where}: {key} is missing")
    for key in entry:
        if key not in keys:
            raise SizesError(f"{where}: {key} is not a known key")


def check_number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where} is not a number: {value!r}")
    if positive and value <= 0:
        raise SizesError(f"{where} is not above zero: {value!r}")


def check_count(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizesError(f"{where} is not a whole number: {value!r}")
    if value < 1:
        raise SizesError(f"{where} is below 1: {value!r}")


def grid(value):
    """A dimension in um on the 5 nm grid, as a Decimal."""
    steps = (Decimal(repr(float(value))) / GRID).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return steps * GRID


def microns(value):
    """A Decimal dimension written the way the netlist writes it, such as 0.6u or 10u."""
    text = format(value.normalize(), "f")
    return f"{text}u"


def device_parameters(device):
    """The w, l and ng of one instance of a device, as the netlist and the PCells take them.

    The width of a finger is rounded to the grid first, so that w is ng whole fingers.
    """
    finger = grid(device["w"] / device["ng"])
    return {"w": microns(finger * device["ng"]), "l": microns(grid(device["l"])), "ng": str(device["ng"])}


def capacitor_parameters(capacitor):
    """The w and l of one MIM unit."""
    return {"w": microns(grid(capacitor["w"])), "l": microns(grid(capacitor["l"]))}


def letter(index):
    """A, B, ... Z, AA, AB, ... for index 0, 1, ..."""
    text = ""
    index += 1
    while index:
        index, rest = divmod(index - 1, 26)
        text = chr(ord("A") + rest) + text
    return text


class Placement:
    """Writes the instances of each role for the template and keeps what it wrote, to check the result."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.used = set()
        self.inner = {}

    def mos(self, role, name, drain, gate, source, bulk, first_copy=None):
        """The instances of one device site: copies in parallel, each a stack in series from the drain down.

        Copies are lettered from first_copy, or from A when there are several.
        Each stack's instances are lettered from A at the drain, and its inner
        nodes carry the copy's name in lower case, lettered when there are
        several (m2, m0a, m0b).
        """
        device = self.sizes["devices"][role]
        self.used.add(role)
        parameters = device_parameters(device)
        kit = KIT_DEVICES[device["type"]]
        sizing = f"w={parameters['w']} l={parameters['l']} ng={parameters['ng']}"
        copies, stack = device["copies"], device["stack"]
        lettered = first_copy is not None or copies > 1
        start = ord(first_copy) - ord("A") if first_copy else 0
        lines = []
        for copy in range(copies):
            base = name + (letter(start + copy) if lettered else "")
            names = [base + (letter(k) if stack > 1 else "") for k in range(stack)]
            inner = [base.lower() + (letter(k).lower() if stack > 2 else "") for k in range(stack - 1)]
            nodes = [drain, *inner, source]
            for k, instance in enumerate(names):
                line = f"X{instance} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {kit} {sizing}"
                lines.append(line)
                self.inner[line] = (role, [node for node in (nodes[k], nodes[k + 1]) if node in inner])
        return "\n".join(lines)

    def cap(self, role, name, bottom, top):
        """The equal MIM units of one capacitor, lettered from A when there are several."""
        capacitor = self.sizes["capacitors"][role]
        self.used.add(role)
        parameters = capacitor_parameters(capacitor)
        units = capacitor["units"]
        names = [name + (letter(k) if units > 1 else "") for k in range(units)]
        return "\n".join(f"X{unit} {bottom} {top} {CAPACITOR} w={parameters['w']} l={parameters['l']}" for unit in names)


def render(sizes):
    """The netlist text of a checked sizes dictionary."""
    check_sizes(sizes)
    placement = Placement(sizes)
    text = template().render(spec=sizes["spec"], mos=placement.mos, cap=placement.cap)
    missing = (set(DEVICE_ROLES) | set(CAPACITOR_ROLES)) - placement.used
    if missing:
        raise RuntimeError(f"the template places no instance of {', '.join(sorted(missing))}")
    check_names(text, placement)
    return text


def template():
    """The netlist template.

    Import Jinja2 here rather than at the top, since the layout scripts read
    sizes through this module in KLayout's own Python, which lacks it.
    """
    import jinja2

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    return environment.get_template(TEMPLATE)


def check_names(text, placement):
    """Raise SizesError when counts make two instances share a name or a stack's inner node reach another device."""
    subcircuits = re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S)
    for subcircuit, body in subcircuits:
        instances = set()
        terminals = []
        for line in body.splitlines():
            if not line.startswith("X"):
                continue
            words = line.split()
            if words[0] in instances:
                raise SizesError(f"{subcircuit}: two instances are named {words[0]}; change a stack, copy or unit count")
            instances.add(words[0])
            terminals += [word for word in words[1:] if "=" not in word][:-1]
        for line in body.splitlines():
            role, nodes = placement.inner.get(line, (None, []))
            for node in nodes:
                if terminals.count(node) != 2:
                    raise SizesError(f"{subcircuit}: inner node {node} of role {role} meets another net; change a stack or copy count")


def dump_sizes(sizes):
    """The text of a sizes file, with the generated line first and one line for each role."""
    check_sizes(sizes)
    lines = [f'{{"generated": {json.dumps(sizes["generated"])},']
    lines.append(f'  "spec": {json.dumps(sizes["spec"])},')
    lines.append(f'  "point": {json.dumps(sizes["point"])},')
    for key in ("devices", "capacitors", "predicted"):
        section = sizes[key]
        end = "" if key == "predicted" else ","
        if not section:
            lines.append(f'  "{key}": {{}}{end}')
            continue
        lines.append(f'  "{key}": {{')
        entries = list(section.items())
        for index, (name, value) in enumerate(entries):
            comma = "," if index < len(entries) - 1 else ""
            lines.append(f"    {json.dumps(name)}: {json.dumps(value)}{comma}")
        lines.append(f"  }}{end}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(sizes, path):
    """Render sizes into a netlist file."""
    path = Path(path)
    text = render(sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaolin.netlist", description="Render the BLH netlist from a sizes file.")
    parser.add_argument("sizes", metavar="SIZES", help="sizes file, such as cells/blh.sizes.json")
    parser.add_argument("--out", required=True, metavar="FILE", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        sizes = load_sizes(arguments.sizes)
        path = write(sizes, arguments.out)
    except SizesError as error:
        print(f"kaolin: {error}", file=sys.stderr)
        return 2
    print(f"kaolin: wrote {path} from {arguments.sizes}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
