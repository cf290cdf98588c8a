"""Pulse response figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaolin.figures import FigureError, read_columns, read_output, run_post  # noqa: E402

BAND_V = 0.5e-3
SETTLED_TAIL_S = 100e-6
SLEW_FROM = 0.25
SLEW_TO = 0.75
LEAST_FALL_V = 20e-3
PASSED_FRACTION = 0.5
END_TOLERANCE_S = 1e-9
SINGLE_FILE = "pulse_single.txt"
LARGE_FILE = "pulse_large.txt"
COLUMNS = 5


class Wave:
    """Time, SENSE, V_NL, V_LP and E of one transient."""

    def __init__(self, name, times, sense, v_nl, v_lp, e):
        self.name = name
        self.times = times
        self.sense = sense
        self.v_nl = v_nl
        self.v_lp = v_lp
        self.e = e


def read_wave(path):
    """Return the columns of a wrdata file as a Wave."""
    return Wave(Path(path).name, *read_columns(path, COLUMNS))


def last_before(wave, start):
    """Return the index of the last sample at or before start."""
    index = None
    for position, time in enumerate(wave.times):
        if time > start:
            break
        index = position
    if index is None or index == len(wave.times) - 1:
        raise FigureError(f"{wave.name} has no samples on both sides of the pulse start at {start * 1e6:.6g} us")
    return index


def response(wave, start, band=BAND_V, tail=SETTLED_TAIL_S):
    """Return the baseline, peak, undershoot and recovery of one pulse, in volts and seconds.

    The baseline is SENSE at the last sample before the pulse. The undershoot
    is the baseline minus the lowest SENSE after the peak. The recovery is the
    time from the peak until SENSE stays within band of the baseline, and it
    must end at least tail before the end of the waveform, so that the lowest
    point has been passed and the loop has settled.
    """
    first = last_before(wave, start)
    baseline = wave.sense[first]
    after = range(first + 1, len(wave.times))

    peak_index = max(after, key=lambda index: wave.sense[index])
    lowest = min(wave.sense[peak_index:])

    last_outside = None
    for index in range(peak_index, len(wave.times)):
        if abs(wave.sense[index] - baseline) > band:
            last_outside = index
    if last_outside is None:
        last_outside = peak_index - 1
    if last_outside == len(wave.times) - 1:
        raise FigureError(
            f"{wave.name}: SENSE is {(wave.sense[-1] - baseline) * 1e3:.4g} mV off its baseline at the end "
            f"of the window, so the pulse never recovers within it"
        )
    recovered = wave.times[last_outside + 1]
    settled_for = wave.times[-1] - recovered
    if settled_for < tail:
        raise FigureError(
            f"{wave.name}: SENSE is back within {band * 1e3:.3g} mV only {settled_for * 1e6:.4g} us before the end "
            f"of the window, less than the {tail * 1e6:.4g} us needed to call it settled"
        )

    return {
        "baseline": baseline,
        "peak": wave.sense[peak_index] - baseline,
        "peak_time": wave.times[peak_index],
        "undershoot": baseline - lowest,
        "recovery": recovered - wave.times[peak_index],
    }


def undershoot(wave, start, passed=PASSED_FRACTION):
    """Return the baseline, peak and undershoot of a pulse whose lowest point has passed.

    The large pulse's figure needs no recovery, and without a limiter its
    return can outlast the window. The lowest point counts as passed once
    SENSE has come back up by the fraction passed of the undershoot before
    the end of the window. SENSE that ends more than BAND_V above its baseline
    never came back from the pulse, and fails.
    """
    first = last_before(wave, start)
    baseline = wave.sense[first]
    peak_index = max(range(first + 1, len(wave.times)), key=lambda index: wave.sense[index])
    lowest_index = min(range(peak_index, len(wave.times)), key=lambda index: wave.sense[index])
    if wave.sense[-1] - baseline > BAND_V:
        raise FigureError(
            f"{wave.name}: SENSE ends {(wave.sense[-1] - baseline) * 1e3:.4g} mV above its baseline, "
            f"so it never comes back from the pulse"
        )
    depth = baseline - wave.sense[lowest_index]
    check_passed(wave, lowest_index, depth, passed)
    return {"baseline": baseline, "peak": wave.sense[peak_index] - baseline, "undershoot": depth}


def check_passed(wave, lowest, depth, passed=PASSED_FRACTION):
    """Raise FigureError unless SENSE rises from its lowest point by the fraction passed of depth before the end."""
    rise = max(wave.sense[lowest:]) - wave.sense[lowest]
    if depth > 0 and rise < passed * depth:
        raise FigureError(
            f"{wave.name}: SENSE rises only {rise * 1e3:.4g} mV from its lowest point, {depth * 1e3:.4g} mV below "
            f"the baseline, before the end of the window, so the lowest point may not have passed"
        )


def crossing(times, values, level, first, last):
    """Return the time at which values last fall through level between two indices, interpolated."""
    for index in range(last - 1, first - 1, -1):
        high, low = values[index], values[index + 1]
        if high >= level > low:
            fraction = (high - level) / (high - low)
            return times[index] + fraction * (times[index + 1] - times[index])
    raise FigureError(f"V_NL never falls through {level:.6g} V")


def nl_fall(wave, start, reason):
    """Return the index of the last sample before start, that of V_NL's lowest point after it, and V_NL's fall.

    A fall under LEAST_FALL_V raises FigureError, which ends with reason.
    """
    first = last_before(wave, start)
    lowest = min(range(first + 1, len(wave.times)), key=lambda index: wave.v_nl[index])
    fall = wave.v_nl[first] - wave.v_nl[lowest]
    if fall < LEAST_FALL_V:
        raise FigureError(
            f"{wave.name}: V_NL falls by {fall * 1e3:.4g} mV, less than {LEAST_FALL_V * 1e3:.3g} mV, so {reason}"
        )
    return first, lowest, fall


def nl_slew(wave, start):
    """Return the mean fall rate of V_NL in V/s over the middle of its fall after start.

    The fall runs from V_NL's level before the pulse to its lowest point. The
    rate is taken between SLEW_FROM and SLEW_TO of that drop, on the last fall
    into the lowest point, where the NL follower is cut off and C1 discharges
    at I_NL alone.
    """
    first, lowest_index, drop = nl_fall(wave, start, "it never slews")
    rest = wave.v_nl[first]

    upper = rest - SLEW_FROM * drop
    lower = rest - SLEW_TO * drop
    upper_time = crossing(wave.times, wave.v_nl, upper, first, lowest_index)
    lower_time = crossing(wave.times, wave.v_nl, lower, first, lowest_index)
    return (upper - lower) / (lower_time - upper_time)


def check_end(wave, end):
    """Raise FigureError unless a wave runs to the end of the deck's window."""
    if wave.times[-1] < end - END_TOLERANCE_S:
        raise FigureError(
            f"{wave.name} ends at {wave.times[-1] * 1e6:.6g} us, before the window's end at {end * 1e6:.6g} us"
        )


def pulse_figures(folder):
    """Return the pulse figures of one run folder."""
    folder = Path(folder)
    deck = read_output(folder / "run.log", required=["pulse_start_us", "window_end_us", "shaper_peak_mv"])
    start = deck["pulse_start_us"] * 1e-6
    end = deck["window_end_us"] * 1e-6
    shaper_peak_mv = deck["shaper_peak_mv"]
    if shaper_peak_mv <= 0:
        raise FigureError(f"the shaper alone peaks at {shaper_peak_mv:.6g} mV, not above its rest level")
    single = read_wave(folder / SINGLE_FILE)
    large = read_wave(folder / LARGE_FILE)
    check_end(single, end)
    check_end(large, end)

    # Measure both pulses
    small = response(single, start)
    big = undershoot(large, start)
    return {
        "vfp_mv": small["undershoot"] * 1e3,
        "vfp_large_mv": big["undershoot"] * 1e3,
        "recovery_us": small["recovery"] * 1e6,
        "peak_mv": small["peak"] * 1e3,
        "peak_ratio": small["peak"] * 1e3 / shaper_peak_mv,
        "peak_large_mv": big["peak"] * 1e3,
        "nl_slew_v_per_us": nl_slew(large, start) * 1e-6,
    }


def main():
    return run_post("pulse.py", pulse_figures)

if __name__ == "__main__":
    sys.exit(main())
