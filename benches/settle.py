"""Start-up settling figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaolin.figures import read_columns, read_output, run_post  # noqa: E402

BAND_V = 2e-3
WAVE_FILE = "startup_wave.txt"
COLUMNS = 3


def read_wave(path):
    """Return the time, SENSE and supply current columns of a wrdata file."""
    return read_columns(path, COLUMNS)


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
    return run_post("settle.py", settling_figures)

if __name__ == "__main__":
    sys.exit(main())
