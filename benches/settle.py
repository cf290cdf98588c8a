"""Start-up settling figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaolin.figures import FigureError, read_columns, read_output, run_post  # noqa: E402

BAND_V = 2e-3
WAVE_FILE = "startup_wave.txt"
COLUMNS = 4

# Take the start-up draw only once VDD is within 1 % of its end value. During
# the ramp the bench's shaper, which has no supply rails, swings SENSE by tens
# of volts, and its fall reaches VDD through the input pair's gate capacitance.
RAMP_END_FRACTION = 0.99


def read_wave(path):
    """Return the time, SENSE, supply current and VDD columns of a wrdata file."""
    return read_columns(path, COLUMNS)


def settle_time(times, values, target, band=BAND_V):
    """Return the last time at which a value lies outside target plus or minus band, or 0."""
    last = 0.0
    for time, value in zip(times, values):
        if abs(value - target) > band:
            last = time
    return last


def ramp_end(supply_v, fraction=RAMP_END_FRACTION):
    """Return the index of the first sample at which VDD has reached fraction of its end value."""
    final = supply_v[-1]
    if final <= 0:
        raise FigureError(f"VDD ends at {final:g} V, so the supply never ramped")
    return next(index for index, value in enumerate(supply_v) if value >= fraction * final)


def start_peak(times, supply, start):
    """Return the greatest supply current from sample start on, and its first time."""
    index = max(range(start, len(times)), key=lambda each: (supply[each], -each))
    return supply[index], times[index]


def charge_above_end(times, supply, start):
    """Return the charge drawn above the end current from sample start on, by trapezoids."""
    end = supply[-1]
    charge = 0.0
    for index in range(start, len(times) - 1):
        excess = (supply[index] + supply[index + 1]) / 2 - end
        charge += excess * (times[index + 1] - times[index])
    return charge


def settling_figures(folder):
    """Return the start-up figures of one run folder."""
    folder = Path(folder)
    sense_op_v = read_output(folder / "run.log", required=["sense_op_v"])["sense_op_v"]
    times, sense, supply, supply_v = read_wave(folder / WAVE_FILE)

    # Find the end of the ramp
    start = ramp_end(supply_v)
    peak, peak_time = start_peak(times, supply, start)

    return {
        "settle_ms": settle_time(times, sense, sense_op_v) * 1e3,
        "idd_peak_ua": max(supply) * 1e6,
        "idd_start_ua": peak * 1e6,
        "idd_start_us": peak_time * 1e6,
        "start_charge_pc": charge_above_end(times, supply, start) * 1e12,
        "err_end_mv": abs(sense[-1] - sense_op_v) * 1e3,
    }


def main():
    return run_post("settle.py", settling_figures)

if __name__ == "__main__":
    sys.exit(main())
