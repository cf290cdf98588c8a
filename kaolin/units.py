"""Quantity strings"""

import math
import numbers
import re
from decimal import Decimal

# Prefixes as powers of ten, with both micro signs beside u
PREFIXES = {
    "f": -15,
    "p": -12,
    "n": -9,
    "u": -6,
    "\u00b5": -6,
    "\u03bc": -6,
    "m": -3,
    "k": 3,
    "M": 6,
    "G": 9,
}

# Base units that take a prefix, with the power the prefix is raised to
SCALED = {"s": 1, "V": 1, "A": 1, "S": 1, "F": 1, "ohm": 1, "Hz": 1, "m2": 2}

# Units that take no prefix, with their SI unit and power of ten
PLAIN = {"%": ("fraction", -2), "C": ("C", 0), "deg": ("deg", 0)}

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
QUANTITY = re.compile(r"\s*(" + NUMBER.pattern + r")\s*([^\s\d.+-]\S*)?\s*")


class UnitError(ValueError):
    """A quantity that is garbled or in the wrong unit."""


def parse_quantity(value, unit):
    """Return a quantity string such as '167 ns' as a float in the SI unit named by unit."""
    if isinstance(value, bool) or isinstance(value, numbers.Number):
        raise UnitError(f"{value!r} has no unit, expected {unit}")
    if not isinstance(value, str):
        raise UnitError(f"{value!r} is not a quantity, expected a number and {unit}")

    match = QUANTITY.fullmatch(value)
    if not match:
        raise UnitError(f"{value!r} is not a number followed by a unit")
    number, written = match.groups()
    if not written:
        raise UnitError(f"{value!r} has no unit, expected {unit}")

    # Convert decibels to ohm, the only unit that is not a scale
    if written == "dB":
        if unit != "ohm":
            raise UnitError(f"{value!r} is in dB, expected {unit}")
        try:
            return finite(10 ** (float(number) / 20), value)
        except OverflowError:
            raise UnitError(f"{value!r} is not a finite number") from None

    # Shift the decimal point, so that '10 uS' is the nearest float to 1e-5
    base, exponent = unit_exponent(written)
    if base != unit:
        raise UnitError(f"{value!r} is in {written}, expected {unit}")
    return finite(float(Decimal(number).scaleb(exponent)), value)


def parse_number(value):
    """Return a plain number without a unit as a float."""
    if isinstance(value, bool):
        raise UnitError(f"{value!r} is not a number")
    if isinstance(value, numbers.Real):
        return finite(float(value), value)
    if isinstance(value, str) and NUMBER.fullmatch(value.strip()):
        return finite(float(value), value)
    if isinstance(value, str) and QUANTITY.fullmatch(value):
        raise UnitError(f"{value!r} is not a plain number, it has a unit or text after the number")
    raise UnitError(f"{value!r} is not a number")


def split_unit(written):
    """Return the SI unit and the scale of a written unit such as 'fF/um2'."""
    base, exponent = unit_exponent(written)
    return base, 10.0**exponent


def unit_exponent(written):
    """Return the SI unit and the power of ten of a written unit."""
    parts = written.split("/")
    if len(parts) > 2:
        raise UnitError(f"unknown unit {written!r}")

    bases = []
    exponents = []
    for part in parts:
        base, exponent = split_simple(part, written)
        bases.append(base)
        exponents.append(exponent)

    if len(parts) == 1:
        return bases[0], exponents[0]
    if any(base in ("fraction", "C", "deg") for base in bases):
        raise UnitError(f"unknown unit {written!r}")
    return f"{bases[0]}/{bases[1]}", exponents[0] - exponents[1]


def split_simple(part, written):
    """Return the SI unit and power of ten of one unit without a slash."""
    if part in PLAIN:
        return PLAIN[part]
    if part in SCALED:
        return part, 0

    # Read the first character as a prefix only when the rest is a base unit
    prefix, base = part[:1], part[1:]
    if prefix in PREFIXES and base in SCALED:
        return base, PREFIXES[prefix] * SCALED[base]
    raise UnitError(f"unknown unit {written!r}")


def finite(number, value):
    """Return number, or raise when it is not finite."""
    if not math.isfinite(number):
        raise UnitError(f"{value!r} is not a finite number")
    return number
