"""Loop gain figures"""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaolin.figures import FigureError, number, run_post  # noqa: E402

AC_FILE = "loop_ac.txt"
HEADER = ["frequency", "real(t_tian)", "imag(t_tian)", "real(t_check)", "imag(t_check)"]

# Probe columns and the figure names that each gives
LOOPS = {
    "t_tian": ("pm_deg", "ugf_khz", "gain_db"),
    "t_check": ("pm_check_deg", "ugf_check_khz", "gain_check_db"),
}

# Refuse a sweep whose phase moves more than this between two points, since
# unwrapping and interpolating it could then be wrong by a whole turn.
STEP_LIMIT_DEG = 45.0

# The loop gain must be within this angle of the positive real axis at the
# lowest frequency, or the loop is not negative feedback there.
DC_PHASE_LIMIT_DEG = 90.0


def read_sweep(path):
    """Return the frequencies and the complex loop gain of each loop in a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no ac data at {path}")

    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != HEADER:
        found = lines[0].strip() if lines else "nothing"
        raise FigureError(f"{path.name} does not begin with the columns {' '.join(HEADER)}, but with {found!r}")

    # Read each row as numbers
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        values = [number(word) for word in words]
        if len(words) != len(HEADER) or None in values:
            raise FigureError(f"{path.name} line {line_number} is not {len(HEADER)} numbers: {line.strip()!r}")
        rows.append(values)

    # Check the frequency axis
    if len(rows) < 2:
        raise FigureError(f"{path.name} holds fewer than two frequencies")
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0:
        raise FigureError(f"{path.name} starts at {frequencies[0]} Hz, not above zero")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise FigureError(f"{path.name} has frequencies that do not rise")

    gains = {
        "t_tian": [complex(row[1], row[2]) for row in rows],
        "t_check": [complex(row[3], row[4]) for row in rows],
    }
    return frequencies, gains


def unwrapped_phase(gains):
    """Return the phase of each gain in degrees, continuous from the first."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360.0 * round((phases[-1] - phase) / 360.0)
            if abs(phase - phases[-1]) > STEP_LIMIT_DEG:
                raise FigureError(f"the phase moves {abs(phase - phases[-1]):.1f} deg between two points, so the sweep is too coarse")
        phases.append(phase)
    return phases


def crossings(frequencies, gains):
    """Return (frequency, phase in degrees) at every unity crossing of the loop gain, lowest first.

    The gain in dB and the phase are interpolated linearly in log frequency
    between the two points on either side of each crossing. The phase is
    unwrapped only up to the last crossing, since the gain far below unity
    may turn fast without bearing on the margin.
    """
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    brackets = [index for index in range(len(gains) - 1) if (decibels[index] > 0) != (decibels[index + 1] > 0)]
    if not brackets:
        return []
    phases = unwrapped_phase(gains[: brackets[-1] + 2])
    logs = [math.log10(frequency) for frequency in frequencies]

    found = []
    for index in brackets:
        low, high = decibels[index], decibels[index + 1]
        fraction = low / (low - high)
        log_frequency = logs[index] + fraction * (logs[index + 1] - logs[index])
        phase = phases[index] + fraction * (phases[index + 1] - phases[index])
        found.append((10**log_frequency, phase))
    return found


def loop_figures(frequencies, gains):
    """Return the phase margin in deg, the unity-gain frequency in kHz and the low-frequency gain in dB.

    Where the gain crosses unity more than once, the crossing with the least
    margin gives both the margin and the frequency, the lower one on a tie.
    """
    # Check the sweep
    zeros = [frequency for frequency, gain in zip(frequencies, gains) if gain == 0]
    if zeros:
        raise FigureError(f"the loop gain is zero at {zeros[0]:.6g} Hz, so it has no phase")
    first, last = abs(gains[0]), abs(gains[-1])
    if first <= 1:
        raise FigureError(f"the loop gain is {first:.4g} at the lowest frequency, so it never crosses unity downward")
    if last >= 1:
        raise FigureError(f"the loop gain is still {last:.4g} at the highest frequency, above unity")
    dc_phase = math.degrees(cmath.phase(gains[0]))
    if abs(dc_phase) >= DC_PHASE_LIMIT_DEG:
        raise FigureError(f"the loop gain has a phase of {dc_phase:.1f} deg at the lowest frequency, so the loop is not negative feedback")

    # Take the crossing of least margin
    margins = [(180.0 + phase, frequency) for frequency, phase in crossings(frequencies, gains)]
    margin, frequency = min(margins)
    return margin, frequency * 1e-3, 20 * math.log10(first)


def sweep_figures(path):
    """Return the figures of both loops of one ac data file."""
    frequencies, gains = read_sweep(path)
    figures = {}
    for loop, names in LOOPS.items():
        try:
            values = loop_figures(frequencies, gains[loop])
        except FigureError as error:
            raise FigureError(f"{loop}: {error}") from None
        figures.update(zip(names, values))
    return figures


def main():
    return run_post("loopgain.py", lambda folder: sweep_figures(folder / AC_FILE))

if __name__ == "__main__":
    sys.exit(main())
