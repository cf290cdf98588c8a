"""Rate case decimator"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import read_output  # noqa: E402
from rate import DECK_FIGURES, WAVE_FILE, pulse_count, read_wave, sample_at  # noqa: E402

USAGE = """usage: .venv/bin/python tests/cases/rate/decimate.py RUN_FOLDER CASE_FOLDER SOURCE

Write a test case from a run folder of the rate bench: the deck's figures,
and the wave's rows at time zero and at every pulse start, which are all
that benches/rate.py reads of it. SOURCE says how the run was made."""


def decimate(run, case, source):
    """Write the case folder from the run folder."""
    run, case = Path(run), Path(case)
    print(f"decimate: reading {run}")
    deck = read_output(run / "run.log", required=DECK_FIGURES)
    count = pulse_count(deck)
    start = deck["pulse_start_us"] * 1e-6
    period = deck["period_us"] * 1e-6

    # Keep the first row and the row at each pulse start
    lines = (run / WAVE_FILE).read_text().splitlines()
    wave = read_wave(run / WAVE_FILE)
    rows = [0] + [sample_at(wave, start + pulse * period) for pulse in range(count + 1)]
    kept = [lines[0]] + [lines[index + 1] for index in rows]

    # Write the case with its origin
    case.mkdir(parents=True, exist_ok=True)
    header = [
        f"* Decimated by tests/cases/rate/decimate.py from {source}.",
        f"* The wave keeps {len(rows)} of its {len(wave.times)} rows, at time zero and at each pulse start.",
    ]
    figures = [f"{name} = {deck[name]:.10e}" for name in DECK_FIGURES]
    (case / "deck_output.txt").write_text("\n".join(header + figures) + "\n")
    (case / WAVE_FILE).write_text("\n".join(kept) + "\n")
    print(f"decimate: wrote {case} with {len(rows)} rows")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    decimate(*sys.argv[1:])
