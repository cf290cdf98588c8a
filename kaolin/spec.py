"""Specification reader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from kaolin import equations
from kaolin.units import UnitError, parse_number, parse_quantity, split_unit

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The kit's cornerCAP.lib scales cap_carea by 1.1 at wcs and 0.9 at bcs
CAP_SPREAD = {None: 0.0, "typ": 0.0, "wcs": 0.10, "bcs": -0.10}

# Rows of the limits file that Kaolin sizes to or predicts against
LIMIT_ROWS = (
    "supply_current",
    "area",
    "vfp_single",
    "vfp_large",
    "leak_gain",
    "leak_gain_loop",
    "phase_margin",
    "recovery",
    "vfp_pair",
    "rate_shift",
)

ZERO_CELSIUS = 273.15

# Sections and their keys
TOP_KEYS = (
    "kit", "limits", "shaper", "supply", "ranges", "amplifier", "followers",
    "bias", "c_e", "lp_leakage", "rate", "area", "margins", "sizing", "corners", "seeds",
)
SHAPER_KEYS = ("h0", "tau", "order", "noise")
RANGE_UNITS = {
    "a_amp": None,
    "g0": "S",
    "i_nl": "A",
    "c1": "F",
    "i_lp": "A",
    "c2": "F",
    "shift": "V",
}
AMPLIFIER_KEYS = ("tail", "load")
FOLLOWER_KEYS = ("nl_gain", "lp_gain")
BIAS_KEYS = ("ibias", "fixed", "output_copies")
RATE_KEYS = ("frequency", "k_a")
AREA_KEYS = ("budget", "fixed", "mim_density", "mim_packing")
MARGIN_UNITS = {
    "lambda": None,
    "k_max": "V/s",
    "lag_max": "deg",
    "amp_pole_ratio": None,
    "vfp_fraction": None,
    "leak_fraction": None,
    "supply_fraction": None,
    "leakage_ratio": None,
}
SIZING_UNITS = {
    "offset_sigma": "V",
    "offset_bound": "V",
    "offset_allowance": None,
    "limit_sigmas": None,
    "v_lp": "V",
}
FRACTIONS = ("vfp_fraction", "leak_fraction", "supply_fraction")
CORNER_KEYS = ("name", "process", "supply", "temperature", "mim", "n_nmos", "n_pmos")
SEED_KEYS = ("optimiser", "mismatch")
LIMIT_CORNER_KEYS = ("name", "process", "vdd", "temp")


class SpecError(Exception):
    """Raised with the file, the key (dotted path, e.g. 'corners[1].supply') and the reason."""

    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path = str(path)
        self.key = key
        self.reason = reason


@dataclass(frozen=True)
class Corner:
    """One process, supply, temperature and MIM corner."""

    name: str
    process: str
    supply: float
    temperature: float
    mim: float
    n_nmos: float
    n_pmos: float

    @property
    def thermal_voltage(self):
        """Return k*T/q at this corner's temperature, in V."""
        return equations.thermal_voltage(self.temperature)


@dataclass(frozen=True)
class Range:
    """A search range of one design variable."""

    low: float
    high: float


@dataclass(frozen=True)
class Limit:
    """One [[spec]] row of the limits file, in the file's own unit."""

    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str

    @property
    def scale(self):
        """Return the factor that takes this row's unit to SI."""
        return split_unit(self.unit)[1]


@dataclass(frozen=True)
class Spec:
    """A checked BLH specification in SI units."""

    path: str
    kit: str
    limits_path: str
    limits: dict
    h0: float
    tau: float
    order: int
    noise: float
    supply: float
    ranges: dict
    amp_tail: float
    amp_load: float
    nl_gain: float
    lp_gain: float
    ibias: float
    bias_fixed: float
    output_copies: int
    c_e: float
    lp_leakage: float
    rate: float
    k_a: float
    area_budget: float
    area_fixed: float
    mim_density: float
    mim_packing: float
    margins: dict
    sizing: dict
    corners: tuple
    seed: int
    mismatch_seeds: tuple


def load_spec(path):
    """Return the checked specification of a YAML file, or raise SpecError."""
    path = Path(path)
    reader = Reader(path)
    data = reader.document()
    top = reader.section(data, "", TOP_KEYS)

    # Check the kit and read the limits
    kit = top["kit"]
    if kit != KIT:
        raise reader.error("kit", f"{kit!r} is not a supported kit, only {KIT} is")
    limits_path = reader.limits_path(top["limits"])
    limits_file = read_limits(limits_path, kit)

    # Read the shaper
    shaper = reader.section(top["shaper"], "shaper", SHAPER_KEYS)
    h0 = reader.quantity(shaper["h0"], "shaper.h0", "ohm")
    tau = reader.quantity(shaper["tau"], "shaper.tau", "s")
    order = reader.count(shaper["order"], "shaper.order")
    noise = reader.quantity(shaper["noise"], "shaper.noise", "V")
    supply = reader.quantity(top["supply"], "supply", "V")

    # Read the search ranges
    ranges_data = reader.section(top["ranges"], "ranges", RANGE_UNITS)
    ranges = {name: reader.range(ranges_data[name], f"ranges.{name}", unit) for name, unit in RANGE_UNITS.items()}

    # Read the fixed parts
    amplifier = reader.section(top["amplifier"], "amplifier", AMPLIFIER_KEYS)
    followers = reader.section(top["followers"], "followers", FOLLOWER_KEYS)
    bias = reader.section(top["bias"], "bias", BIAS_KEYS)
    rate = reader.section(top["rate"], "rate", RATE_KEYS)
    fixed = {
        "amp_tail": reader.quantity(amplifier["tail"], "amplifier.tail", "A"),
        "amp_load": reader.quantity(amplifier["load"], "amplifier.load", "F"),
        "nl_gain": reader.number(followers["nl_gain"], "followers.nl_gain", most=1.0),
        "lp_gain": reader.number(followers["lp_gain"], "followers.lp_gain", most=1.0),
        "ibias": reader.quantity(bias["ibias"], "bias.ibias", "A"),
        "bias_fixed": reader.quantity(bias["fixed"], "bias.fixed", "A"),
        "output_copies": reader.count(bias["output_copies"], "bias.output_copies"),
        "c_e": reader.quantity(top["c_e"], "c_e", "F"),
        "lp_leakage": reader.quantity(top["lp_leakage"], "lp_leakage", "A"),
        "rate": reader.quantity(rate["frequency"], "rate.frequency", "Hz"),
        "k_a": reader.number(rate["k_a"], "rate.k_a"),
    }

    # Read the area and hold its budget within the limits file
    area = reader.section(top["area"], "area", AREA_KEYS)
    area_budget = reader.quantity(area["budget"], "area.budget", "m2")
    area_limit = limits_file["rows"]["area"]
    if area_limit.max is not None and area_budget > area_limit.max * area_limit.scale:
        raise reader.error("area.budget", f"{area['budget']} is above the {area_limit.max:g} {area_limit.unit} of row area in {limits_path}")
    fixed.update(
        area_budget=area_budget,
        area_fixed=reader.quantity(area["fixed"], "area.fixed", "m2"),
        mim_density=reader.quantity(area["mim_density"], "area.mim_density", "F/m2"),
        mim_packing=reader.number(area["mim_packing"], "area.mim_packing"),
    )

    # Read the margins
    margins_data = reader.section(top["margins"], "margins", MARGIN_UNITS)
    margins = {}
    for name, unit in MARGIN_UNITS.items():
        key = f"margins.{name}"
        if unit is None:
            margins[name] = reader.number(margins_data[name], key, most=1.0 if name in FRACTIONS else None)
        else:
            margins[name] = reader.quantity(margins_data[name], key, unit)

    # Read the device sizing targets
    sizing_data = reader.section(top["sizing"], "sizing", SIZING_UNITS)
    sizing = {}
    for name, unit in SIZING_UNITS.items():
        key = f"sizing.{name}"
        if unit is None:
            sizing[name] = reader.number(sizing_data[name], key)
        else:
            sizing[name] = reader.quantity(sizing_data[name], key, unit)

    # Read the corners and check them against the limits file
    corners = reader.corners(top["corners"])
    for index, corner in enumerate(corners):
        reference = limits_file["corners"].get(corner.name)
        if reference is not None:
            reader.match_corner(corner, index, reference, limits_path)

    # Read the seeds
    seeds = reader.section(top["seeds"], "seeds", SEED_KEYS)
    seed = reader.seed(seeds["optimiser"], "seeds.optimiser")
    mismatch = reader.seed_range(seeds["mismatch"], "seeds.mismatch")

    return Spec(
        path=str(path),
        kit=kit,
        limits_path=str(limits_path),
        limits=limits_file["rows"],
        h0=h0,
        tau=tau,
        order=order,
        noise=noise,
        supply=supply,
        ranges=ranges,
        **fixed,
        margins=margins,
        sizing=sizing,
        corners=corners,
        seed=seed,
        mismatch_seeds=mismatch,
    )


def read_limits(path, kit):
    """Return the rows by name and the corners by name of a limits file."""
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SpecError(path, "(file)", f"cannot read the limits file: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(path, "(toml)", f"does not parse: {error}") from None

    if data.get("kit") != kit:
        raise SpecError(path, "kit", f"{data.get('kit')!r} differs from the specification's kit {kit}")

    # Read every row, then check the rows that Kaolin sizes to
    rows = {}
    for index, row in enumerate(tables(data, "spec", path)):
        key = f"spec[{index}]"
        for field in ("name", "figure", "unit"):
            if not isinstance(row.get(field), str):
                raise SpecError(path, f"{key}.{field}", "is missing or not a string")
        bounds = {}
        for field in ("min", "max"):
            value = row.get(field)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise SpecError(path, f"{key}.{field}", f"{value!r} is not a number")
            bounds[field] = None if value is None else float(value)
        name = row["name"]
        if name in rows:
            raise SpecError(path, f"{key}.name", f"row {name} is given twice")
        rows[name] = Limit(name=name, figure=row["figure"], min=bounds["min"], max=bounds["max"], unit=row["unit"])

    for name in LIMIT_ROWS:
        if name not in rows:
            raise SpecError(path, f"spec.{name}", "the limits file has no such row, and Kaolin sizes to it")
        limit = rows[name]
        if limit.min is None and limit.max is None:
            raise SpecError(path, f"spec.{name}", "the row has neither min nor max")
        try:
            limit.scale
        except UnitError as error:
            raise SpecError(path, f"spec.{name}.unit", str(error)) from None

    # Read the corners that the specification may name
    corners = {}
    for index, corner in enumerate(tables(data, "corner", path)):
        key = f"corner[{index}]"
        for field in LIMIT_CORNER_KEYS:
            if field not in corner:
                raise SpecError(path, f"{key}.{field}", "is missing")
        if corner.get("cap") not in CAP_SPREAD:
            raise SpecError(path, f"{key}.cap", f"{corner['cap']!r} is not one of typ, wcs, bcs")
        corners[corner["name"]] = corner
    return {"rows": rows, "corners": corners}


def tables(data, name, path):
    """Return the array of tables of one name in a limits file."""
    rows = data.get(name, [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(path, name, f"is not an array of [[{name}]] tables")
    return rows


class Reader:
    """Checks the parts of one YAML specification and names the key of each error."""

    def __init__(self, path):
        self.path = path

    def error(self, key, reason):
        """Return a SpecError for this file."""
        return SpecError(self.path, key, reason)

    def document(self):
        """Return the parsed YAML document."""
        try:
            text = self.path.read_text()
        except OSError as error:
            raise self.error("(file)", f"cannot read the specification: {error.strerror}") from None
        try:
            return yaml.load(text, Loader=UniqueKeyLoader)
        except yaml.MarkedYAMLError as error:
            mark = error.problem_mark
            raise self.error("(yaml)", f"does not parse at line {mark.line + 1}, column {mark.column + 1}: {error.problem}") from None
        except yaml.YAMLError as error:
            raise self.error("(yaml)", f"does not parse: {error}") from None

    def limits_path(self, value):
        """Return the limits path, a relative one taken from the specification's own folder."""
        if not isinstance(value, str) or not value.strip():
            raise self.error("limits", f"{value!r} is not a file path")
        limits = Path(value)
        if not limits.is_absolute():
            limits = (self.path.resolve().parent / limits).resolve()
        if not limits.is_file():
            raise self.error("limits", f"no limits file at {limits}, where a relative path is taken from the specification's own folder")
        return limits

    def section(self, data, key, names):
        """Return a mapping after checking that it holds exactly the given keys."""
        where = key or "the top level"
        if not isinstance(data, dict):
            raise self.error(key or "(file)", "the top level is not a mapping of keys" if not key else "is not a mapping of keys")
        prefix = f"{key}." if key else ""
        for name in names:
            if name not in data:
                raise self.error(prefix + name, "is missing")
        for name in data:
            if name not in names:
                raise self.error(prefix + str(name), f"is not a known key of {where}")
        return data

    def quantity(self, value, key, unit, positive=True):
        """Return a quantity in SI units."""
        try:
            number = parse_quantity(value, unit)
        except UnitError as error:
            raise self.error(key, str(error)) from None
        if positive and number <= 0:
            raise self.error(key, f"{value} is not above zero")
        return number

    def number(self, value, key, most=None):
        """Return a positive plain number, at most the given bound."""
        try:
            number = parse_number(value)
        except UnitError as error:
            raise self.error(key, str(error)) from None
        if number <= 0:
            raise self.error(key, f"{value} is not above zero")
        if most is not None and number > most:
            raise self.error(key, f"{value} is above {most:g}")
        return number

    def count(self, value, key):
        """Return a positive integer."""
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise self.error(key, f"{value!r} is not a positive integer")
        return value

    def seed(self, value, key):
        """Return a seed, an integer of zero or more."""
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise self.error(key, f"{value!r} is not an integer of zero or more")
        return value

    def seed_range(self, value, key):
        """Return the first and last seed of a range."""
        if not isinstance(value, list) or len(value) != 2:
            raise self.error(key, f"{value!r} is not a list of the first and last seed")
        first, last = (self.seed(item, key) for item in value)
        if first > last:
            raise self.error(key, f"the first seed {first} is above the last {last}")
        return first, last

    def range(self, value, key, unit):
        """Return a range of positive values with low at most high."""
        if not isinstance(value, list) or len(value) != 2:
            raise self.error(key, f"{value!r} is not a list of low and high")
        if unit is None:
            low, high = (self.number(item, key) for item in value)
        else:
            low, high = (self.quantity(item, key, unit) for item in value)
        if low > high:
            raise self.error(key, f"low {value[0]} is above high {value[1]}")
        return Range(low=low, high=high)

    def corners(self, value):
        """Return the corners, each checked."""
        if not isinstance(value, list):
            raise self.error("corners", "is not a list of corners")
        if not value:
            raise self.error("corners", "lists no corner")

        corners = []
        names = set()
        for index, data in enumerate(value):
            key = f"corners[{index}]"
            data = self.section(data, key, CORNER_KEYS)
            name = data["name"]
            if not isinstance(name, str) or not name:
                raise self.error(f"{key}.name", f"{name!r} is not a corner name")
            if name in names:
                raise self.error(f"{key}.name", f"corner {name} is given twice")
            names.add(name)
            if data["process"] not in PROCESSES:
                raise self.error(f"{key}.process", f"{data['process']!r} is not one of {', '.join(PROCESSES)}")

            # Allow a negative temperature and MIM spread, within what is physical
            temperature = self.quantity(data["temperature"], f"{key}.temperature", "C", positive=False)
            if temperature <= -ZERO_CELSIUS:
                raise self.error(f"{key}.temperature", f"{data['temperature']} is not above absolute zero")
            mim = self.quantity(data["mim"], f"{key}.mim", "fraction", positive=False)
            if mim <= -1:
                raise self.error(f"{key}.mim", f"{data['mim']} leaves no capacitance")

            # Reject n below 1, which no MOS device reaches
            slopes = {}
            for device in ("n_nmos", "n_pmos"):
                slopes[device] = self.number(data[device], f"{key}.{device}")
                if slopes[device] < 1:
                    raise self.error(f"{key}.{device}", f"{data[device]} is below 1")

            corners.append(Corner(
                name=name,
                process=data["process"],
                supply=self.quantity(data["supply"], f"{key}.supply", "V"),
                temperature=temperature,
                mim=mim,
                n_nmos=slopes["n_nmos"],
                n_pmos=slopes["n_pmos"],
            ))
        return tuple(corners)

    def match_corner(self, corner, index, reference, limits_path):
        """Check one corner against the corner of the same name in the limits file."""
        key = f"corners[{index}]"
        cap = reference.get("cap")
        checks = (
            ("process", corner.process, reference["process"], "{}"),
            ("supply", corner.supply, reference["vdd"], "{:g} V"),
            ("temperature", corner.temperature, reference["temp"], "{:g} C"),
            ("mim", corner.mim * 100, CAP_SPREAD[cap] * 100, "{:+g} %"),
        )
        for field, value, expected, form in checks:
            if isinstance(value, str):
                same = value == expected
            else:
                same = isinstance(expected, (int, float)) and math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-9)
            if not same:
                given = form.format(expected) if isinstance(expected, (int, float, str)) else repr(expected)
                source = ""
                if field == "mim":
                    source = f" for cap {cap}" if cap else " for a corner without cap"
                raise self.error(f"{key}.{field}", f"{form.format(value)} differs from corner {corner.name} of {limits_path}, which gives {given}{source}")


class UniqueKeyLoader(yaml.SafeLoader):
    """A safe YAML loader that rejects a key given twice in one mapping."""

    def construct_mapping(self, node, deep=False):
        """Return the mapping of node, or raise on a repeated key."""
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if not isinstance(key, (str, int, float, bool)):
                continue
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} is given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)
