"""Rate shift figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kaolin.figures import FigureError, read_output, run_post  # noqa: E402
from pulse import Wave, check_end, read_wave  # noqa: E402

BLOCK_PULSES = 10
SETTLE_TOLERANCE_V = 20e-6
REST_BAND_V = 0.1e-3
TIME_TOLERANCE_S = 1e-9
WAVE_FILE = "rate_wave.txt"
DECK_FIGURES = ["pulse_start_us", "period_us", "pulse_count", "window_end_us", "first_peak_v"]


def sample_at(wave, time, tolerance=TIME_TOLERANCE_S):
    """Return the index of the last sample at or before time, which must lie within tolerance of it."""
    index = None
    for position, sample_time in enumerate(wave.times):
        if sample_time > time + tolerance:
            break
        index = position
    if index is None or time - wave.times[index] > tolerance:
        raise FigureError(f"{wave.name} has no sample at the pulse start at {time * 1e6:.6g} us")
    return index


def baselines(wave, start, period, count):
    """Return SENSE at each of count + 1 pulse starts, the last one being the end of the run.

    The baseline of a pulse is the level that it starts from, so the first
    is the operating point and the one after pulse k is SENSE at the start
    of pulse k + 1.
    """
    return [wave.sense[sample_at(wave, start + pulse * period)] for pulse in range(count + 1)]


def check_rest(wave, start, band=REST_BAND_V):
    """Raise FigureError unless SENSE stays within band of its level at start for the whole lead-in."""
    first = sample_at(wave, start)
    reference = wave.sense[first]
    for index in range(first + 1):
        if abs(wave.sense[index] - reference) > band:
            raise FigureError(
                f"{wave.name}: SENSE moves {(wave.sense[index] - reference) * 1e3:.4g} mV from its level at the "
                f"first pulse before that pulse starts, so the run does not start from the operating point"
            )


def mean(values):
    return sum(values) / len(values)


def settled_shift(levels, block=BLOCK_PULSES, tolerance=SETTLE_TOLERANCE_V):
    """Return the settled shift of the baselines from the first, and the change of the last block, in volts.

    The shift is the mean baseline over the last block of pulses minus the
    operating point. It counts as settled when that mean lies within
    tolerance of the mean over the block before.
    """
    count = len(levels) - 1
    if count < 2 * block:
        raise FigureError(f"{count} pulses are too few to compare two blocks of {block} pulses")

    reference = levels[0]
    last = mean(levels[-block:])
    previous = mean(levels[-2 * block:-block])
    change = last - previous
    if abs(change) > tolerance:
        raise FigureError(
            f"the mean baseline of the last {block} pulses moves {change * 1e3:.4g} mV from that of the {block} "
            f"before, more than {tolerance * 1e3:.3g} mV, so the shift has not settled after {count} pulses"
        )
    return {"shift": last - reference, "change": change}


def pulse_count(deck):
    """Return the deck's pulse count, which must be a whole number whose pulses fill its window."""
    count = deck["pulse_count"]
    if count != int(count) or count < 1:
        raise FigureError(f"the deck gives {count:.6g} pulses, not a whole number of at least one")
    count = int(count)
    window = deck["window_end_us"] - deck["pulse_start_us"]
    if abs(window - count * deck["period_us"]) > TIME_TOLERANCE_S * 1e6:
        raise FigureError(
            f"the deck's window of {window:.6g} us after the first pulse does not hold {count} periods "
            f"of {deck['period_us']:.6g} us"
        )
    return count


def rate_figures(folder):
    """Return the rate figures of one run folder."""
    folder = Path(folder)
    deck = read_output(folder / "run.log", required=DECK_FIGURES)
    count = pulse_count(deck)
    start = deck["pulse_start_us"] * 1e-6
    period = deck["period_us"] * 1e-6
    end = deck["window_end_us"] * 1e-6
    wave = read_wave(folder / WAVE_FILE)
    check_end(wave, end)
    check_rest(wave, start)

    # Measure the baselines
    levels = baselines(wave, start, period, count)
    settled = settled_shift(levels)
    return {
        "shift_mv": abs(settled["shift"]) * 1e3,
        "shift_signed_mv": settled["shift"] * 1e3,
        "settle_mv": abs(settled["change"]) * 1e3,
        "pulses": count,
        "settle_block": BLOCK_PULSES,
        "peak_mv": (deck["first_peak_v"] - levels[0]) * 1e3,
    }


def main():
    return run_post("rate.py", rate_figures)


if __name__ == "__main__":
    sys.exit(main())
