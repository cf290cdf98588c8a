"""Transient noise figures"""

import math
import sys
from collections import deque
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kaolin.figures import FigureError, read_columns, read_output, run_post  # noqa: E402
from pulse import check_end  # noqa: E402

WAVE_FILE = "noise_wave.txt"
COLUMNS = 4
UNDERSHOOT_SPAN_COUNT = 60
END_TOLERANCE_S = 1e-9
GRID_TOLERANCE = 0.01
DECK_FIGURES = ["tau_sh_ns", "noise_step_ns", "window_start_us", "window_end_us", "i_lp_pa", "held_noise_mv"]


class Wave:
    """Time, SENSE, the held shaper's output and M1's drain current over the window."""

    def __init__(self, name, times, sense, held, i_m1):
        self.name = name
        self.times = times
        self.sense = sense
        self.held = held
        self.i_m1 = i_m1


def read_wave(path):
    """Return the columns of a wrdata file as a Wave."""
    return Wave(Path(path).name, *read_columns(path, COLUMNS))


def check_window(wave, start, end, step):
    """Raise FigureError unless a wave covers the window on an even grid of at most one noise step."""
    if wave.times[0] > start + END_TOLERANCE_S:
        raise FigureError(
            f"{wave.name} starts at {wave.times[0] * 1e6:.6g} us, after the window's start at {start * 1e6:.6g} us"
        )
    check_end(wave, end)

    # Count the samples, one for each noise step at least
    needed = int((end - start) / step * (1 - GRID_TOLERANCE)) + 1
    if len(wave.times) < needed:
        raise FigureError(
            f"{wave.name} holds {len(wave.times)} samples, fewer than the {needed} of one for each "
            f"{step * 1e9:.4g} ns noise step over the window"
        )

    # Check that the grid is even, since the figures weigh every sample alike
    spacing = (wave.times[-1] - wave.times[0]) / (len(wave.times) - 1)
    for earlier, later in zip(wave.times, wave.times[1:]):
        if abs(later - earlier - spacing) > GRID_TOLERANCE * spacing:
            raise FigureError(
                f"{wave.name} steps by {(later - earlier) * 1e9:.4g} ns at {earlier * 1e6:.6g} us, "
                f"off its grid of {spacing * 1e9:.4g} ns"
            )


def deviation(values):
    """Return the standard deviation of values about their mean."""
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def largest_rise(times, values, span):
    """Return the largest rise of values from a lower point at most span earlier, with its start and end times.

    A values that never rises gives a rise of zero.
    """
    best = (0.0, times[0], times[0])
    lows = deque()
    for index, value in enumerate(values):
        while lows and values[lows[-1]] >= value:
            lows.pop()
        lows.append(index)
        while times[lows[0]] < times[index] - span:
            lows.popleft()
        rise = value - values[lows[0]]
        if rise > best[0]:
            best = (rise, times[lows[0]], times[index])
    return best


def undershoot(wave, span):
    """Return the largest undershoot that the BLH adds to SENSE, in volts.

    The held shaper takes the same noise with the BLH's operating current in
    place of the BLH, so the held output minus SENSE is what the BLH adds
    below the noise. The undershoot is its largest rise within span, which
    takes in one triangle's fall and leaves out the slow wander of the
    baseline.
    """
    added = [held - sense for held, sense in zip(wave.held, wave.sense)]
    return largest_rise(wave.times, added, span)[0]


def noise_figures(folder):
    """Return the noise figures of one run folder."""
    folder = Path(folder)
    deck = read_output(folder / "run.log", required=DECK_FIGURES)
    start = deck["window_start_us"] * 1e-6
    end = deck["window_end_us"] * 1e-6
    step = deck["noise_step_ns"] * 1e-9
    tau_sh = deck["tau_sh_ns"] * 1e-9
    if step <= 0 or tau_sh <= 0 or end <= start:
        raise FigureError(
            f"the deck gives a noise step of {step * 1e9:.6g} ns, tau_SH of {tau_sh * 1e9:.6g} ns and a window "
            f"from {start * 1e6:.6g} to {end * 1e6:.6g} us, which make no record"
        )
    held_noise_mv = deck["held_noise_mv"]
    if held_noise_mv <= 0:
        raise FigureError(
            f"the held shaper's noise from .noise is {held_noise_mv:.6g} mV, so the static ratio cannot be computed"
        )

    wave = read_wave(folder / WAVE_FILE)
    check_window(wave, start, end, step)

    # Check the record against the held shaper's noise
    static_rms = deviation(wave.held)
    if static_rms == 0:
        raise FigureError(f"{wave.name}: the held shaper's output is flat, so the noise source never ran")

    return {
        "ic_sigma_pa": deviation(wave.i_m1) * 1e12,
        "ic_peak_na": (max(wave.i_m1) - deck["i_lp_pa"] * 1e-12) * 1e9,
        "baseline_rms_mv": deviation(wave.sense) * 1e3,
        "undershoot_mv": undershoot(wave, UNDERSHOOT_SPAN_COUNT * tau_sh) * 1e3,
        "static_rms_mv": static_rms * 1e3,
        "static_ratio": static_rms * 1e3 / held_noise_mv,
    }


def main():
    return run_post("noise.py", noise_figures)


if __name__ == "__main__":
    sys.exit(main())
