"""Bench figure reader"""

import math
import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")


class FigureError(Exception):
    """A bench output that gives no usable figures."""


def read_figures(text, required=()):
    """Return the figures of ngspice output text as a dict of floats.

    A figure is a line `name = number`, as ngspice's print, echo and meas
    write it. Anything after the number, such as meas's `at= time`, is
    ignored, and so are lines of any other form.
    """
    if text is None or not text.strip():
        raise FigureError("the bench output is empty")

    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        value = number(words[0]) if words else None
        if value is None:
            raise FigureError(f"line {line_number}: {name} is not a number: {line.strip()!r}")
        if name in figures:
            raise FigureError(f"line {line_number}: {name} is given twice")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError("figures missing from the bench output: " + ", ".join(missing))
    return figures


def read_output(path, required=()):
    """Return the figures of an ngspice output file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no bench output at {path}")
    return read_figures(path.read_text(errors="replace"), required)


def number(word):
    """Return word as a finite float, or None."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None
