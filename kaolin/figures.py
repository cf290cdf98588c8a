"""Bench figure reader"""

import math
import os
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")

# Accept plain decimal numbers only, because Python's float also takes 1_000 and digits of other scripts
NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


class FigureError(Exception):
    """A bench output that gives no usable figures."""


def read_figures(text, required=()):
    """Return the figures of ngspice output text as a dict of floats, with every required name."""
    if text is None or not text.strip():
        raise FigureError("the bench output is empty")

    figures = parse_figures(text)
    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError("figures missing from the bench output: " + ", ".join(missing))
    return figures


def parse_figures(text):
    """Return every figure of a text as a dict of floats, which may be empty.

    A figure is a line `name = number`, as ngspice's print, echo and meas
    write it. Anything after the number, such as meas's `at= time`, is
    ignored, and so are lines of any other form. A line of that form without
    a finite number, or a name given twice, raises FigureError.
    """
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
    return figures


def read_output(path, required=()):
    """Return the figures of an ngspice output file, failing with its path in the message."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no bench output at {path}")
    try:
        return read_figures(path.read_text(errors="replace"), required)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None


def number(word):
    """Return word as a finite float, or None."""
    if not NUMBER.fullmatch(word):
        return None
    value = float(word)
    return value if math.isfinite(value) else None


def read_columns(path, count):
    """Return the columns of a wrdata file of count columns, time first and rising."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no waveform at {path}")

    rows = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or (line_number == 1 and number(words[0]) is None):
            continue
        if len(words) != count or any(number(word) is None for word in words):
            raise FigureError(f"{path.name} line {line_number} is not {count} numbers: {line.strip()!r}")
        rows.append([number(word) for word in words])

    if len(rows) < 2:
        raise FigureError(f"{path.name} holds fewer than two samples")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"{path.name} has time going backwards")
    return [list(column) for column in zip(*rows)]


def run_post(script, measure):
    """Print the figures that measure returns for signoff's run folder, and return the exit status.

    A missing SIGNOFF_DIR or a FigureError prints the reason and returns 1,
    so that signoff counts the run as failed and no figure is printed.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(folder))
    except FigureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
