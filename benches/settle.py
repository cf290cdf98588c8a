"""Start-up settling figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import FigureError, number, read_output  # noqa: E402

BAND_V = 2e-3
WAVE_FILE = "startup_wave.txt"
COLUMNS = 3


def read_wave(path):
    """Return the time, SENSE and supply current columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no waveform at {path}")

    rows = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or (line_number == 1 and number(words[0]) is None):
            continue
        if len(words) != COLUMNS or any(number(word) is None for word in words):
            raise FigureError(f"{path.name} line {line_number} is not {COLUMNS} numbers: {line.strip()!r}")
        rows.append([number(word) for word in words])

    if len(rows) < 2:
        raise FigureError(f"{path.name} holds fewer than two samples")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"{path.name} has time going backwards")
    return times, [row[1] for row in rows], [row[2] for row in rows]


def settle_time(times, values, target, band=BAND_V):
    """Return the last time at which a value lies outside target plus or minus band, or 0."""
    last = 0.0
    for time, value in zip(times, values):
        if abs(value - target) > band:
            last = time
    return last


def settling_figures(folder):
    """Return the start-up figures of one run folder."""
    folder = Path(folder)
    sense_op_v = read_output(folder / "run.log", required=["sense_op_v"])["sense_op_v"]
    times, sense, supply = read_wave(folder / WAVE_FILE)
    return {
        "settle_ms": settle_time(times, sense, sense_op_v) * 1e3,
        "idd_peak_ua": max(supply) * 1e6,
        "err_end_mv": abs(sense[-1] - sense_op_v) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = settling_figures(folder)
    except FigureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
