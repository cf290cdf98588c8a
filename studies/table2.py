"""Table II study"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

from kaolin import devices, model, ngspice, tables  # noqa: E402
from kaolin.figures import FigureError  # noqa: E402
from kaolin.netlist import load_sizes, render  # noqa: E402
from kaolin.spec import load_spec  # noqa: E402
from noise import noise_figures  # noqa: E402
from undershoot import with_m1_on_v_s  # noqa: E402

CONFIG = "signoff/blh.toml"
CORNER = "tt"
DECK = ROOT / "build" / "signoff" / "blh.sim.noise" / "spec" / "noise" / CORNER
WORK = ROOT / "build" / "studies" / "table2"
RESULTS = ROOT / "studies" / "table2.txt"
SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
PRESENT = ROOT / "cells" / "blh.sizes.json"
COMMAND = ".venv/bin/python studies/table2.py"
GAINS = (40, 100)
WAVE = "noise_wave.txt"
FIGURES = ("ic_sigma_pa", "ic_peak_na", "baseline_rms_mv", "undershoot_mv")

# Length of each record in shaper time constants
# The bench's 3000 tau_SH holds ic_sigma_pa of the limited block to 2 % on
# doubling, but with M1's drain on V_S it still moved 42 % from 6000 to 12000
# tau_SH at tt in stand-alone runs, so the study runs 12000 for every block.
WINDOW_COUNT = 12000

# Amplifier lengths of the study's sizing
# Kaolin's own lengths of 1 to 4 um realise no gain under about 72 at any
# corner, so the study also offers the kit's shortest devices, 0.4 um for the
# pair and 0.45 um for the load, and keeps the choice nearest the design gain.
PAIR_LENGTHS = (0.4, 1.0, 2.0, 4.0)
LOAD_LENGTHS = (0.45, 1.0, 2.0, 4.0)


class StudyError(Exception):
    """A study step that gives no usable block or figure."""


def signoff_deck():
    """Run the noise bench once through signoff, so that the deck and cells of tt stand in DECK."""
    print(f"table2: signoff sim of the noise bench at {CORNER}, schematic level", flush=True)
    run = subprocess.run(["signoff", "sim", CONFIG, "noise", "--schematic", "--corner", CORNER], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0:
        raise StudyError("signoff sim failed:\n" + run.stdout[-2000:])
    for name in ("run.sp", "cells.spice"):
        if not (DECK / name).is_file():
            raise StudyError(f"signoff left no {name} in {DECK}")


# Blocks

def size_amplifier(circuit, spec, point, nodes):
    """Choose the pair and load lengths nearest the point's gain from the study's lengths, as Kaolin does from its own."""
    choices = []
    for pair_length in PAIR_LENGTHS:
        for load_length in LOAD_LENGTHS:
            pair, load, gain = devices.least_offset_area(circuit, spec, nodes, pair_length, load_length)
            choices.append((round(abs(math.log(gain / point.a_amp)), 3), pair.area + load.area, pair, load))
    _, _, circuit.devices["input_pair"], circuit.devices["mirror_load"] = min(choices, key=lambda choice: choice[:2])


def gain_spec(gain, folder):
    """Write a copy of the default specification with A_AMP fixed, kept in the study's folder."""
    text = SPEC.read_text()
    ranges = "  a_amp: [40, 200]\n"
    limits = "limits: ../signoff/blh.limits.toml\n"
    if text.count(ranges) != 1 or text.count(limits) != 1:
        raise StudyError(f"{SPEC} no longer holds the lines {ranges.strip()!r} and {limits.strip()!r}")

    # Give the limits path from the copy's own folder, as Kaolin reads it
    relative = os.path.relpath(ROOT / "signoff" / "blh.limits.toml", folder)
    text = text.replace(ranges, f"  a_amp: [{gain}, {gain}]\n").replace(limits, f"limits: {relative}\n")
    path = folder / f"blh_a{gain}.yaml"
    path.write_text(text)
    return path


def design_block(gain):
    """Design and size a block with A_AMP fixed at gain, and return its sizes file."""
    folder = WORK / f"a{gain}"
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = gain_spec(gain, folder)
    point_path = folder / "blh.point.json"
    sizes_path = folder / "blh.sizes.json"

    # Design the point with Kaolin's optimiser
    print(f"table2: designing the block of A_AMP {gain}", flush=True)
    run = subprocess.run([sys.executable, "-m", "kaolin", "design", str(spec_path), "--out", str(point_path)],
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0:
        raise StudyError(f"kaolin design of A_AMP {gain} failed:\n" + run.stdout[-2000:])

    # Size the devices with the study's amplifier lengths
    print(f"table2: sizing the block of A_AMP {gain}", flush=True)
    _, point = model.load_point(point_path)
    original = devices.size_amplifier
    devices.size_amplifier = size_amplifier
    try:
        sizing = devices.size(load_spec(spec_path), point, tables.load(ROOT / "data" / "devices"))
    finally:
        devices.size_amplifier = original
    devices.write_sizes(sizes_path, sizing)
    return sizes_path


def blocks():
    """Return (name, designed gain, sizes path) for each block of the study, the present block last."""
    found = [(f"a{gain}", gain, design_block(gain)) for gain in GAINS]
    present = load_sizes(PRESENT)
    return found + [("present", present["point"]["a_amp"], PRESENT)]


# Runs

def deck_with_seed(seed, window_count):
    """Return the tt noise deck with its seed and record length set."""
    deck = (DECK / "run.sp").read_text()
    edited, count = re.subn(r"^(\.option seed=)\d+", rf"\g<1>{seed}", deck, flags=re.M)
    if count != 1:
        raise StudyError(f"found {count} seed options in {DECK / 'run.sp'}, not one")
    edited, count = re.subn(r"^\.param window_count = \d+$", f".param window_count = {window_count}", edited, flags=re.M)
    if count != 1:
        raise StudyError(f"found {count} lines .param window_count in {DECK / 'run.sp'}, not one")
    return edited


def run_variant(job, pdk_root, window_count):
    """Run one block, limited or with M1's drain on V_S, at one seed, and return its figures."""
    name, sizes_path, limited, seed = job
    cells = render(load_sizes(sizes_path))
    if not limited:
        cells = with_m1_on_v_s(cells)
    folder = WORK / name / ("limited" if limited else "shorted") / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    print(f"table2: {name}, {'limiter' if limited else 'M0 shorted'}, seed {seed}", flush=True)
    ngspice.run(folder, deck_with_seed(seed, window_count), pdk_root, outputs=[WAVE])
    return noise_figures(folder)


def summary(values):
    """Return the mean of values and their spread as least and greatest."""
    return sum(values) / len(values), min(values), max(values)


def write_results(rows, seeds, window_count):
    """Write the table of results, with the command that made it."""
    lines = [f"# Generated by {COMMAND} --seeds {' '.join(map(str, seeds))} --window-count {window_count}, at {CORNER}, schematic level.",
             "# A_AMP is Kaolin's design gain and its prediction of the realised gain at tt. Each figure is the",
             "# mean over the seeds, with the least and greatest in brackets, and the peak is the greatest.",
             "block a_amp_design a_amp_realised limiter ic_sigma_pa ic_peak_na baseline_rms_mv undershoot_mv"]
    for row in rows:
        sigma = summary(row["ic_sigma_pa"])
        rms = summary(row["baseline_rms_mv"])
        under = summary(row["undershoot_mv"])
        lines.append(
            f"{row['name']} {row['design']:.4g} {row['realised']:.4g} {row['limiter']} "
            f"{sigma[0]:.4g}[{sigma[1]:.4g},{sigma[2]:.4g}] {max(row['ic_peak_na']):.4g} "
            f"{rms[0]:.4g}[{rms[1]:.4g},{rms[2]:.4g}] {under[0]:.4g}[{under[1]:.4g},{under[2]:.4g}]"
        )
    RESULTS.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:]))
    print(f"table2: wrote {RESULTS.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the noise bench on blocks of A_AMP 40 and 100, with and without the limiter.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2], help="noise seeds of each block")
    parser.add_argument("--window-count", type=int, default=WINDOW_COUNT, help="record length in shaper time constants")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        signoff_deck()
        found = blocks()
        jobs = [(name, sizes, limited, seed) for name, _, sizes in found for limited in (True, False) for seed in arguments.seeds]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run_variant(job, pdk_root, arguments.window_count), jobs))
    except (StudyError, FigureError, ngspice.NgspiceError, devices.SizingError) as error:
        print(f"table2: {error}", file=sys.stderr)
        return 1

    # Gather the seeds of each block and limiter
    rows = []
    for name, design, sizes in found:
        realised = load_sizes(sizes)["predicted"][CORNER]["a_amp"]
        for limited in (True, False):
            figures = [result for job, result in zip(jobs, results) if job[0] == name and job[2] == limited]
            row = {"name": name, "design": design, "realised": realised, "limiter": "yes" if limited else "no"}
            row.update({figure: [result[figure] for result in figures] for figure in FIGURES})
            rows.append(row)
    write_results(rows, arguments.seeds, arguments.window_count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
