"""Pulse pair test cases"""

import argparse
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from pair import PAIRS, SINGLE_FILE, pair_file  # noqa: E402
from pulse import BAND_V, last_before, read_wave  # noqa: E402

HEADER = "time v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)"
START_US = 20.0
WINDOW_US = 500.0
REST = (1.0, 0.46, 0.707, 0.421)

# Spacings of the single pulse below, with peak 0.5 us, t_dis 2.5 us and recovery end 11.5 us
SPACINGS_US = {"close": 0.25, "successive": 2.5, "early": 5.5, "late": 8.5}

# Undershoot, V_NL's lowest time, V_LP's drop and the least V_LP - E of each pair, in mV and us
KNOWN = {
    "close": (2.2, 2.7, 0.33, 0.05),
    "successive": (2.8, 4.2, 0.45, 0.02),
    "early": (2.5, 7.1, 0.40, 0.08),
    "late": (2.4, 9.9, 0.38, 0.2),
}

EXCERPT_STRIDE_S = 1e-6
EXCERPT_TAIL_S = (50e-6, 100e-6, 200e-6, 300e-6, 400e-6)


def single_samples():
    """Return the samples of the single pulse as (time in us, SENSE, V_NL, V_LP, E)."""
    return [
        (0.0, *REST),
        (START_US, *REST),
        (20.25, 1.010, 0.45, 0.707, 0.43),
        (20.5, 1.020, 0.40, 0.707, 0.50),
        (21.5, 1.004, 0.32, 0.7068, 0.70),
        (22.5, 0.9995, 0.26, 0.7067, 0.7066),
        (24.0, 0.998, 0.30, 0.7068, 0.70),
        (28.0, 0.999, 0.44, 0.7069, 0.60),
        (31.0, 0.9994, 0.46, 0.70695, 0.50),
        (31.5, 0.99955, 0.46, 0.70696, 0.48),
        (60.0, 0.9998, 0.46, 0.707, 0.421),
        (200.0, *REST),
        (START_US + WINDOW_US, *REST),
    ]


def pair_samples(spacing, undershoot_mv, nl_low, lp_drop_mv, gap_mv):
    """Return the samples of a pair whose second pulse starts spacing us after the first."""
    second = START_US + spacing
    low = START_US + nl_low
    lp_low = REST[2] - lp_drop_mv * 1e-3
    samples = {
        0.0: REST,
        START_US: REST,
        20.5: (1.020, 0.40, 0.707, 0.50),
        second: (1.001, 0.35, 0.7069, 0.65),
        second + 0.5: (1.019, 0.33, 0.7069, 0.68),
        low: (0.9996, 0.20, lp_low, lp_low - gap_mv * 1e-3),
        low + 1.5: (1.0 - undershoot_mv * 1e-3, 0.30, lp_low + 1e-5, 0.70),
        low + 8.0: (0.9994, 0.46, 0.70695, 0.50),
        low + 8.5: (0.99955, 0.46, 0.70696, 0.48),
        200.0: REST,
        second + WINDOW_US: REST,
    }
    if spacing < 0.5:
        samples[20.5] = (1.030, 0.38, 0.707, 0.52)
        samples[second + 0.5] = (1.036, 0.34, 0.707, 0.60)
    return [(time, *values) for time, values in sorted(samples.items())]


def write_wave(path, samples, note):
    """Write samples in us as a wrdata file, its note in the header line."""
    lines = [f"* {note}, columns {HEADER}"]
    for time, *values in samples:
        lines.append(" ".join(f"{number:.10e}" for number in (time / 1e6, *values)))
    path.write_text("\n".join(lines) + "\n")


def write_deck_output(path, figures, note):
    """Write the deck's figures as ngspice prints them."""
    lines = [f"* {note}"] + [f"{name} = {value:.10e}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def known_deck_figures():
    """Return the deck figures of the single pulse of single_samples."""
    figures = {"pulse_start_us": START_US, "window_us": WINDOW_US, "deck_t_dis_us": 2.5, "deck_peak_us": 0.5,
               "deck_recovery_us": 11.0}
    figures.update({f"deck_{name}_us": value for name, value in SPACINGS_US.items()})
    return figures


def write_case(folder, pairs):
    """Write a case of the single pulse and four pairs of the given figures."""
    note = "made by tests/cases/pair/make_cases.py"
    folder.mkdir(parents=True, exist_ok=True)
    write_deck_output(folder / "deck_output.txt", known_deck_figures(), f"Deck figures {note}")
    write_wave(folder / SINGLE_FILE, single_samples(), f"Single pulse {note}")
    for name in PAIRS:
        samples = pair_samples(SPACINGS_US[name], *pairs[name])
        write_wave(folder / pair_file(name), samples, f"{name.capitalize()} pair {note}")


def with_undershoots(undershoots):
    """Return the known pairs with the given undershoots in mV, in the order of PAIRS."""
    return {name: (depth, *KNOWN[name][1:]) for name, depth in zip(PAIRS, undershoots)}


def write_synthetic_cases():
    """Write every synthetic case."""
    cases = {
        "known": KNOWN,
        "past_limit": with_undershoots((4.0, 5.01, 3.0, 2.0)),
        "inside_limit": with_undershoots((4.0, 4.99, 3.0, 2.0)),
        "worst_first": with_undershoots((3.0, 2.5, 2.2, 2.1)),
        "worst_last": with_undershoots((2.1, 2.2, 2.5, 3.0)),
        "missing_late": KNOWN,
        "garbled": KNOWN,
    }
    for name, pairs in cases.items():
        print(f"make_cases: writing {name}")
        write_case(HERE / name, pairs)

    # Drop the late pair's wave, and garble one line of the early pair's
    (HERE / "missing_late" / pair_file("late")).unlink()
    garbled = HERE / "garbled" / pair_file("early")
    lines = garbled.read_text().splitlines()
    words = lines[4].split()
    words[2] += "V"
    lines[4] = " ".join(words)
    garbled.write_text("\n".join(lines) + "\n")


def kept_indices(wave, start):
    """Return the sample indices of a wave that keep every figure of benches/pair.py and benches/pulse.py."""
    first = last_before(wave, start)
    count = len(wave.times)
    after = range(first + 1, count)
    baseline = wave.sense[first]
    peak = max(after, key=lambda index: wave.sense[index])
    outside = [index for index in range(peak, count) if abs(wave.sense[index] - baseline) > BAND_V]
    kept = {0, first, first + 1, peak, count - 1}
    kept.add(min(after, key=lambda index: wave.sense[index]))
    kept.add(min(after, key=lambda index: wave.v_nl[index]))
    kept.add(min(after, key=lambda index: wave.v_lp[index]))
    kept.add(min(after, key=lambda index: wave.v_lp[index] - wave.e[index]))
    if outside:
        kept.update({outside[-1], outside[-1] + 1})

    # Keep a sample every stride while the pulses last, and a few in the tail
    end_of_pulses = wave.times[max(kept - {count - 1})] + 2e-6
    moment = start
    for index, time in enumerate(wave.times):
        if moment <= time <= end_of_pulses:
            kept.add(index)
            moment = time + EXCERPT_STRIDE_S
    for tail in EXCERPT_TAIL_S:
        kept.add(min(range(count), key=lambda index: abs(wave.times[index] - (start + tail))))
    return sorted(kept)


def write_excerpt(run, corner):
    """Write excerpts of the waves of one signoff run folder, with its deck figures."""
    folder = HERE / corner
    folder.mkdir(exist_ok=True)
    note = (f"Excerpt of signoff sim signoff/blh.toml pair --schematic --corner {corner}, "
            f"made by tests/cases/pair/make_cases.py")
    deck = [line for line in (run / "run.log").read_text().splitlines()
            if line.startswith(("pulse_start_us", "window_us", "deck_"))]
    (folder / "deck_output.txt").write_text("\n".join([f"* {note}", *deck]) + "\n")
    shutil.copy(run / "post.log", folder / "post_output.txt")
    start = START_US / 1e6
    for name in (SINGLE_FILE, *map(pair_file, PAIRS)):
        wave = read_wave(run / name)
        lines = [f"* {note}, columns {HEADER}"]
        source = (run / name).read_text().splitlines()[1:]
        lines += [source[index] for index in kept_indices(wave, start)]
        (folder / name).write_text("\n".join(lines) + "\n")
        print(f"make_cases: {corner} {name}: {len(lines) - 1} of {len(wave.times)} samples")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--excerpt", type=Path, help="signoff run folder of the pair bench to excerpt")
    parser.add_argument("--corner", default="tt", help="corner of that run folder")
    arguments = parser.parse_args(argv)
    if arguments.excerpt:
        write_excerpt(arguments.excerpt, arguments.corner)
    else:
        write_synthetic_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
