"""Crossing study"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcpoint as dcpoint_bench  # noqa: E402
import pulse as pulse_bench  # noqa: E402
import settle as startup_bench  # noqa: E402
from kaolin.figures import FigureError, number, read_output  # noqa: E402
from records import aligned, netlist_commit, origins  # noqa: E402

CONFIG = ROOT / "signoff" / "blh.toml"
LIMITS = ROOT / "signoff" / "blh.limits.toml"
NETLIST = ROOT / "cells" / "blh.spice"
WORK = ROOT / "build" / "crossings"
GENERATED = WORK / "blh.toml"
RUNS = WORK / "runs"
RESULTS = ROOT / "studies" / "crossings.txt"
DESIGN = ROOT / "doc" / "design.rst"
COMMAND = ".venv/bin/python studies/crossings.py"
SCRIPT = "studies/crossings.py"

# Files that the study keeps in each run folder beside signoff's own
SIM_OUTPUT = "signoff_sim.txt"
RECORD = "study.json"

DC_BENCHES = ("op", "loop", "leak", "pulse", "startup", "dcpoint")
BENCHES = DC_BENCHES + ("pair", "rate", "noise")
SAMPLED_BENCHES = ("op",)
BINDING = ("leak.gain_uv_per_na", "loop.pm_deg", "pulse.vfp_mv", "pulse.vfp_large_mv", "op.idd_ua", "op.offset_mv")

# DC point check
# The op and leak benches print SENSE as the offset from REF, which their
# decks hold at 1.0 V.
REF_V = 1.0
DC_LIMIT_MV = 0.1

BEGIN = ".. crossing table begins"
END = ".. crossing table ends"

# Crossings in one rst table, so that a table stays readable
TABLE_WIDTH = 7
DIGITS = 4
FAILED = "failed"


class StudyError(Exception):
    """A study input that gives no usable table."""


class Crossing(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    passives: str | None


CROSSINGS = (
    Crossing("ss_cold", "ss", 3.0, -40, "wcs"),
    Crossing("cold_bcs", "ss", 3.0, -40, "bcs"),
    Crossing("ff_30_85_bcs", "ff", 3.0, 85, "bcs"),
    Crossing("ff_30_85_wcs", "ff", 3.0, 85, "wcs"),
    Crossing("ff_36_m40", "ff", 3.6, -40, None),
    Crossing("sf_30_m40", "sf", 3.0, -40, None),
    Crossing("sf_30_85", "sf", 3.0, 85, None),
    Crossing("sf_36_m40", "sf", 3.6, -40, None),
    Crossing("sf_36_85", "sf", 3.6, 85, None),
    Crossing("fs_30_m40", "fs", 3.0, -40, None),
    Crossing("fs_30_85", "fs", 3.0, 85, None),
    Crossing("fs_36_m40", "fs", 3.6, -40, None),
    Crossing("fs_36_85", "fs", 3.6, 85, None),
)
CROSSING_NAMES = tuple(crossing.name for crossing in CROSSINGS)


class Run(NamedTuple):
    bench: str
    corner: str
    folder: Path
    figures: dict
    error: str | None
    record: dict


class Sampled(NamedTuple):
    row: str
    figure: str
    statistic: str | None
    samples: int
    low: float | None
    high: float | None


class Row(NamedTuple):
    figure: str
    note: str
    low: float | None
    high: float | None
    values: dict


# Configuration

def read_toml(path):
    """Return the tables of a TOML file."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def read_corners(paths):
    """Return the [[corner]] tables of the given files, in order."""
    return [corner for path in paths for corner in read_toml(path).get("corner", [])]


def matches(crossing, corner):
    """Tell whether a corner has the crossing's process, supply, temperature and passives."""
    try:
        same_supply = math.isclose(float(corner["vdd"]), crossing.vdd, abs_tol=1e-9)
        same_temperature = math.isclose(float(corner["temp"]), crossing.temp, abs_tol=1e-9)
    except (KeyError, TypeError, ValueError):
        return False
    return (corner.get("process") == crossing.process and same_supply and same_temperature
            and corner.get("res") == crossing.passives and corner.get("cap") == crossing.passives)


def plan(crossings, corners):
    """Return (crossing, corner name, added) for each crossing, reusing a corner that matches it."""
    names = {corner.get("name") for corner in corners}
    planned = []
    for crossing in crossings:
        found = next((corner["name"] for corner in corners if matches(crossing, corner)), None)
        if found is None and crossing.name in names:
            raise StudyError(f"the corner {crossing.name} of the configuration is not the crossing of that name")
        planned.append((crossing, found or crossing.name, found is None))
    return planned


def corner_text(crossing):
    """Return the [[corner]] table of one crossing."""
    lines = ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
             f"vdd = {crossing.vdd:g}", f"temp = {crossing.temp:g}"]
    if crossing.passives:
        lines += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    return "\n".join(lines) + "\n"


def config_text(base, planned):
    """Return the configuration text with a corner for each crossing that it lacks."""
    added = [corner_text(crossing) for crossing, _, new in planned if new]
    if not added:
        return base
    header = f"\n# Crossings that the configuration lacks, added by {SCRIPT}\n"
    return base.rstrip("\n") + "\n" + header + "\n".join(added)


# Limits

def read_specs(paths):
    """Return the [[spec]] tables of the given files."""
    return [spec for path in paths for spec in read_toml(path).get("spec", [])]


def figure_limits(specs):
    """Return the tightest least and greatest value of each figure, as (low, high) with None where unbounded.

    A row whose statistic is a spread bounds the spread, not the figure, so
    it gives the figure no direction.
    """
    limits = {}
    for spec in specs:
        if spec.get("statistic") in ("sigma", "sigma/mean", "mean"):
            continue
        low, high = limits.get(spec["figure"], (None, None))
        if "min" in spec:
            low = spec["min"] if low is None else max(low, spec["min"])
        if "max" in spec:
            high = spec["max"] if high is None else min(high, spec["max"])
        limits[spec["figure"]] = (low, high)
    return limits


def sampled_rows(specs):
    """Return the rows that run mismatch samples, with their own limits."""
    return [Sampled(spec["name"], spec["figure"], spec.get("statistic"), spec["samples"], spec.get("min"), spec.get("max"))
            for spec in specs if spec.get("samples")]


def worst(values, low, high):
    """Return the worst of values, a dict of name to number, in the direction of the limits.

    The answer is a list of (value, name): one pair for a bounded figure, and
    the least and the greatest for a figure without a limit. A bound on one
    side picks the value past it farthest, and bounds on both sides the value
    farthest from their centre. The first name wins a tie.
    """
    measured = [(value, name) for name, value in values.items() if value is not None]
    if not measured:
        return []
    if low is None and high is None:
        return [min(measured, key=lambda pair: pair[0]), max(measured, key=lambda pair: pair[0])]
    if low is None:
        return [max(measured, key=lambda pair: pair[0])]
    if high is None:
        return [min(measured, key=lambda pair: pair[0])]
    centre = (low + high) / 2
    return [max(measured, key=lambda pair: abs(pair[0] - centre))]


# Runs

def shown(path):
    """Return a path from the project's root where it lies inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_folder(bench, corner):
    return RUNS / f"{bench}_{corner}"


def signoff_command(bench, corner):
    """Return the signoff sim command of one bench at one corner, one ngspice run at a time.

    Only the op bench runs its mismatch samples. signoff sim runs a bench's
    samples at every corner it is given, and the pulse bench's 40 samples would
    cost about 17 minutes a crossing.
    """
    command = ["signoff", "sim", GENERATED.relative_to(ROOT).as_posix(), bench, "--schematic", "--corner", corner,
               "--out", run_folder(bench, corner).relative_to(ROOT).as_posix(), "-j", "1"]
    return command if bench in SAMPLED_BENCHES else command + ["--samples", "0"]


def run_bench(bench, corner, command, commit):
    """Run one bench at one corner and keep its output and the study's record in its run folder."""
    start = time.monotonic()
    run = subprocess.run(signoff_command(bench, corner), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    seconds = time.monotonic() - start
    folder = run_folder(bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SIM_OUTPUT).write_text(run.stdout)
    record = {"command": command, "commit": commit, "seconds": round(seconds, 1), "status": run.returncode}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return seconds


def run_all(jobs, workers, command, commit):
    """Run every bench at every crossing in a pool of workers, printing each run as it ends."""
    total = len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_bench, bench, corner, command, commit): (bench, corner) for bench, corner in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            bench, corner = futures[future]
            seconds = future.result()
            state = read_run(bench, corner).error or "ok"
            print(f"crossings: [{count}/{total}] {bench} at {corner}, {seconds:.1f} s: {state}", flush=True)


# Reading the runs

FIGURE_PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def figure_line(rest):
    """Return the figures of the part of a figure line after its colon, or None for a message."""
    if not re.match(r"^[A-Za-z_]\w*=", rest):
        return None
    figures = {}
    for pair in rest.split(", "):
        match = FIGURE_PAIR.match(pair.strip())
        value = number(match.group(2)) if match else None
        if value is None or match.group(1) in figures:
            raise FigureError(f"garbled figure line: {rest!r}")
        figures[match.group(1)] = value
    return figures


def parse_output(text, bench, corner):
    """Return the figures of one run's signoff sim output and its first error, or None."""
    prefix = f"{bench} {corner}: "
    figures, error = {}, None
    lines = text.splitlines()
    nominal = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if nominal:
        try:
            found = figure_line(nominal[0])
        except FigureError as garbled:
            error = str(garbled)
        else:
            if found is None:
                error = nominal[0].strip()
            else:
                figures = found
    if error is None:
        error = next((line.strip() for line in lines if "ngspice: Error" in line), None)
    if error is None and not figures:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "nothing")
        error = f"no figure line in the output of signoff sim, which ends with {last!r}"
    return figures, error


def read_run(bench, corner):
    """Return one run of a bench at a corner, as its run folder holds it."""
    folder = run_folder(bench, corner)
    output = folder / SIM_OUTPUT
    if not output.is_file():
        raise StudyError(f"no run of {bench} at {corner}: {output} is missing, so run the study without --no-run")
    try:
        record = json.loads((folder / RECORD).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"the study's record of {bench} at {corner} in {folder} is missing or garbled: {error}") from None
    figures, error = parse_output(output.read_text(errors="replace"), bench, corner)
    return Run(bench, corner, folder / "spec" / bench / corner, figures, error, record)


def sample_values(run, row):
    """Return the values that signoff gave a sampled row in one run, or None where the run gave too few."""
    path = run.folder.parents[1] / "values.csv"
    if run.error or not path.is_file():
        return None
    with open(path, newline="") as handle:
        values = [number(entry["value"]) for entry in csv.DictReader(handle) if entry.get("row") == row.row]
    if not values or None in values:
        return None
    if row.statistic is None and len(values) != row.samples:
        return None
    return values


# DC point

def sense_of(run):
    """Return SENSE at the operating point of one run, in volts."""
    log = run.folder / "run.log"
    if run.bench in ("op", "leak"):
        return REF_V + read_output(log, required=["offset_mv"])["offset_mv"] * 1e-3
    if run.bench in ("loop", "startup"):
        return read_output(log, required=["sense_op_v"])["sense_op_v"]
    if run.bench == "pulse":
        return pulse_bench.read_wave(run.folder / pulse_bench.SINGLE_FILE).sense[0]
    if run.bench == "dcpoint":
        names, rows = dcpoint_bench.read_raw(run.folder / dcpoint_bench.OP_FILE, dcpoint_bench.OP_PLOT)
        if dcpoint_bench.SENSE not in names:
            raise FigureError(f"{dcpoint_bench.OP_FILE} holds no {dcpoint_bench.SENSE}")
        return rows[0][names.index(dcpoint_bench.SENSE)]
    raise StudyError(f"the bench {run.bench} has no operating-point SENSE")


def startup_end(run):
    """Return SENSE at the last sample of the start-up bench's power-up transient, in volts."""
    sense = startup_bench.read_wave(run.folder / startup_bench.WAVE_FILE)[1]
    return sense[-1]


def dc_check(runs):
    """Return the end of power-up and each bench's SENSE less it, in mV, with None and a reason where it failed.

    runs maps each bench to its run at one crossing. The answer is
    (end in volts or None, {bench: (difference or None, reason or None)}).
    """
    startup = runs["startup"]
    end, reason = None, None
    if startup.error:
        reason = f"the startup run failed: {startup.error}"
    else:
        try:
            end = startup_end(startup)
        except FigureError as error:
            reason = f"no end of power-up: {error}"
    differences = {}
    for bench, run in runs.items():
        if reason:
            differences[bench] = (None, reason)
        elif run.error:
            differences[bench] = (None, f"the {bench} run failed: {run.error}")
        else:
            try:
                differences[bench] = ((sense_of(run) - end) * 1e3, None)
            except FigureError as error:
                differences[bench] = (None, str(error))
    return end, differences


def largest_difference(end, differences):
    """Return the largest difference by size and its bench, or None and what failed."""
    if end is None:
        return None, "no end of power-up"
    failed = [bench for bench, (value, _) in differences.items() if value is None]
    if failed:
        return None, ", ".join(failed)
    bench = max(differences, key=lambda name: abs(differences[name][0]))
    return differences[bench][0], bench


# Table

def table_rows(runs, crossings, specs):
    """Return the rows of the figure table: the binding figures first, then each bench's figures in its order.

    runs maps (bench, crossing name) to a Run. Each row's values map a
    crossing name to a number or None where that crossing gave none.
    """
    limits = figure_limits(specs)
    sampled = [row for row in sampled_rows(specs) if row.figure.split(".")[0] in SAMPLED_BENCHES]
    figures = []
    for bench in BENCHES:
        for crossing in crossings:
            for name in runs[bench, crossing].figures:
                if f"{bench}.{name}" not in figures:
                    figures.append(f"{bench}.{name}")

    def figure_row(figure):
        bench, name = figure.split(".", 1)
        low, high = limits.get(figure, (None, None))
        return Row(figure, "", low, high, {crossing: runs[bench, crossing].figures.get(name) for crossing in crossings})

    def sampled_row(row):
        bench = row.figure.split(".")[0]
        kind = row.statistic or "worst"
        values = {}
        for crossing in crossings:
            found = sample_values(runs[bench, crossing], row)
            best = worst(dict(enumerate(found)), row.low, row.high) if found else []
            values[crossing] = best[0][0] if len(best) == 1 else None
        return Row(row.figure, f"{kind} of {row.samples} samples", row.low, row.high, values)

    rows = []
    for figure in BINDING:
        rows.append(figure_row(figure))
        rows += [sampled_row(row) for row in sampled if row.figure == figure]
    for bench in BENCHES:
        rows += [figure_row(figure) for figure in figures if figure.startswith(bench + ".") and figure not in BINDING]
        rows += [sampled_row(row) for row in sampled if row.figure.startswith(bench + ".") and row.figure not in BINDING]
    return rows


def label(row):
    return f"{row.figure}, {row.note}" if row.note else row.figure


def number_text(value):
    return FAILED if value is None else f"{value:.{DIGITS}g}"


def limit_text(low, high, short=False):
    """Return a row's limits in words, or in symbols for the plain text table."""
    if low is None and high is None:
        return "-" if short else "no limit"
    if low is None:
        return f"<={high:g}" if short else f"at most {high:g}"
    if high is None:
        return f">={low:g}" if short else f"at least {low:g}"
    return f"{low:g}..{high:g}" if short else f"{low:g} to {high:g}"


def worst_text(row, separator=" at "):
    """Return the worst value of a row and the crossing that gives it, or the range of a row without a limit."""
    found = worst(row.values, row.low, row.high)
    if not found:
        return FAILED
    missing = sum(value is None for value in row.values.values())
    if len(found) == 2 and number_text(found[0][0]) == number_text(found[1][0]):
        text = f"{number_text(found[0][0])}{separator}every crossing"
    else:
        text = " to ".join(f"{number_text(value)}{separator}{name}" for value, name in found)
    return text + (f", {missing} failed" if missing else "")


# Outputs

def passives_text(crossing):
    return crossing.passives or "typical"


def crossing_rows(planned):
    """Return the cells of each crossing for the tables: name, process, supply, temperature, passives, corner."""
    return [[crossing.name, crossing.process, f"{crossing.vdd:.1f}", f"{crossing.temp:g}", passives_text(crossing), corner]
            for crossing, corner, _ in planned]


def results_text(planned, rows, checks, failures, records):
    """Return the plain text table of the study."""
    names = [crossing.name for crossing, _, _ in planned]
    seconds = sum(record["seconds"] for record in records)
    made = "; ".join(origins(records))
    lines = [f"# Generated by {SCRIPT} from the runs of {made}, schematic level.",
             f"# The {len(records)} runs took {seconds:.0f} s of ngspice time in all, one core each. Each figure",
             "# is the one that signoff sim printed at the crossing, and failed marks one that it did not give.",
             "", "Crossings"]
    table = [["crossing", "process", "vdd_v", "temp_c", "passives", "corner"], *crossing_rows(planned)]
    lines += aligned(table)

    lines += ["", "Figures"]
    table = [["figure", "limit", *names, "worst"]]
    table += [[label(row).replace(" ", "_"), limit_text(row.low, row.high, short=True),
               *(number_text(row.values[name]) for name in names), worst_text(row, "@").replace(" ", "_")]
              for row in rows]
    lines += aligned(table)

    lines += ["", f"DC point: SENSE of each bench's operating point less SENSE at the end of the startup bench's "
                  f"power-up, in mV, over {DC_LIMIT_MV:g} mV marked !"]
    table = [["crossing", "end_v", *DC_BENCHES, "largest"]]
    for name in names:
        end, differences = checks[name]
        cells = [dc_cell(differences[bench][0]) for bench in DC_BENCHES]
        largest, bench = largest_difference(end, differences)
        table.append([name, FAILED if end is None else f"{end:.6f}", *cells,
                      f"{dc_cell(largest)}@{bench.replace(' ', '_')}"])
    lines += aligned(table)

    lines += ["", "Failures"]
    lines += failures or ["none"]
    return "\n".join(lines) + "\n"


def dc_cell(value):
    if value is None:
        return FAILED
    return f"{value:+.3g}" + ("!" if abs(value) > DC_LIMIT_MV else "")


def csv_cell(cell):
    return '"' + str(cell).replace('"', '""') + '"'


def csv_table(title, header, body, indent="   "):
    """Return the lines of an rst csv-table, one line a row, so that a wide table stays short in the source."""
    lines = [f".. csv-table:: {title}", f"{indent}:header: " + ", ".join(csv_cell(cell) for cell in header), ""]
    lines += [indent + ", ".join(csv_cell(cell) for cell in row) for row in body]
    return lines + [""]


def design_text(planned, rows, checks, records):
    """Return the rst that stands between the markers in the design notes."""
    names = [crossing.name for crossing, _, _ in planned]
    made = " and ".join(origins(records, "``"))
    about = (f"The tables below come from {made}, at schematic level. Each figure of the op bench that a row "
             "samples is also given as its statistic over the mismatch samples, and every other figure comes "
             f"from one run. A figure that a crossing did not give reads {FAILED}.")
    lines = [f".. The lines up to the end marker are generated by {SCRIPT}.", "",
             *textwrap.wrap(about, 79, break_long_words=False, break_on_hyphens=False), ""]
    lines += csv_table("Crossings", ["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives", "Corner"],
                       crossing_rows(planned))

    # Split the crossings over tables of TABLE_WIDTH, the worst column on the last
    groups = [names[start:start + TABLE_WIDTH] for start in range(0, len(names), TABLE_WIDTH)]
    for index, group in enumerate(groups):
        last = index == len(groups) - 1
        title = f"Figures at {group[0]}" + (f" to {group[-1]}" if len(group) > 1 else "")
        header = ["Figure", "Limit", *group]
        if last:
            title += ", and the worst of every crossing"
            header.append("Worst")
        body = []
        for row in rows:
            cells = [f"``{row.figure}``" + (f", {row.note}" if row.note else ""), limit_text(row.low, row.high)]
            cells += [number_text(row.values[name]) for name in group]
            body.append(cells + ([worst_text(row)] if last else []))
        lines += csv_table(title, header, body)

    body = []
    for name in names:
        end, differences = checks[name]
        largest, bench = largest_difference(end, differences)
        if largest is None:
            body.append([name, FAILED, bench, FAILED])
        else:
            body.append([name, f"{largest:+.3g}", bench, "no" if abs(largest) > DC_LIMIT_MV else "yes"])
    lines += csv_table("Operating-point SENSE less the end of power-up, largest over the benches",
                        ["Crossing", "Largest (mV)", "Bench", f"Within {DC_LIMIT_MV:g} mV"], body)
    return "\n".join(lines)


def rewrite_design(path, text):
    """Replace what stands between the two markers of the design notes with text."""
    lines = Path(path).read_text().splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        raise StudyError(f"{path} must hold the lines {BEGIN!r} and {END!r} once each, "
                         f"and holds them {len(begins)} and {len(ends)} times")
    if ends[0] < begins[0]:
        raise StudyError(f"{path} holds {END!r} before {BEGIN!r}")
    kept = lines[:begins[0] + 1] + [""] + text.rstrip("\n").splitlines() + [""] + lines[ends[0]:]
    Path(path).write_text("\n".join(kept) + "\n")


# Study

def parse_crossings(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CROSSING_NAMES]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"unknown crossings {', '.join(unknown) or '(none)'}; "
                                         f"choose from {', '.join(CROSSING_NAMES)}")
    return [crossing for crossing in CROSSINGS if crossing.name in names]


def run_command(arguments):
    """Return the command that makes the runs, without the options that do not change them."""
    words = [COMMAND, "--jobs", str(arguments.jobs)]
    if len(arguments.crossings) < len(CROSSINGS):
        words += ["--crossings", ",".join(crossing.name for crossing in arguments.crossings)]
    return " ".join(words)


def study(arguments):
    """Run the study, or read its runs again, and write its outputs. Return the list of failures."""
    planned = plan(arguments.crossings, read_corners([CONFIG, LIMITS]))
    specs = read_specs([CONFIG, LIMITS])
    jobs = [(bench, corner) for bench in BENCHES for _, corner, _ in planned]

    # Write the configuration and run the benches
    if not arguments.no_run:
        WORK.mkdir(parents=True, exist_ok=True)
        GENERATED.write_text(config_text(CONFIG.read_text(), planned))
        added = sum(new for _, _, new in planned)
        print(f"crossings: wrote {shown(GENERATED)} with {added} added corners", flush=True)
        commit = netlist_commit(arguments.repository, NETLIST, ROOT, "crossings")
        command = run_command(arguments)
        start = time.monotonic()
        run_all(jobs, arguments.jobs, command, commit)
        print(f"crossings: {len(jobs)} runs took {time.monotonic() - start:.0f} s with {arguments.jobs} workers",
              flush=True)

    # Read every run
    runs = {}
    failures = []
    for bench, corner in jobs:
        runs[bench, corner] = read_run(bench, corner)
        if runs[bench, corner].error:
            failures.append(f"{bench} at {corner}: {runs[bench, corner].error}")
    by_crossing = {(bench, crossing.name): runs[bench, corner] for bench in BENCHES for crossing, corner, _ in planned}
    names = [crossing.name for crossing, _, _ in planned]
    rows = table_rows(by_crossing, names, specs)
    for row in rows:
        for name, value in row.values.items():
            bench = row.figure.split(".")[0]
            if value is None and not by_crossing[bench, name].error:
                failures.append(f"{label(row)} at {name}: the {bench} run did not give it")

    # Check the DC point at each crossing
    checks = {}
    for name in names:
        checks[name] = dc_check({bench: by_crossing[bench, name] for bench in DC_BENCHES})
        end, differences = checks[name]
        print(f"crossings: DC point at {name}, end of power-up "
              f"{FAILED if end is None else f'{end:.6f} V'}", flush=True)
        for bench, (difference, reason) in differences.items():
            if difference is None:
                print(f"crossings:   {bench}: {FAILED}, {reason}", flush=True)
                if not by_crossing[bench, name].error:
                    failures.append(f"DC point of {bench} at {name}: {reason}")
            else:
                mark = f", over {DC_LIMIT_MV:g} mV" if abs(difference) > DC_LIMIT_MV else ""
                print(f"crossings:   {bench}: {difference:+.3g} mV{mark}", flush=True)
                if mark:
                    failures.append(f"DC point of {bench} at {name}: {difference:+.3g} mV{mark}")

    # Write the table and the design notes
    records = [run.record for run in runs.values()]
    text = results_text(planned, rows, checks, failures, records)
    rewrite_design(DESIGN, design_text(planned, rows, checks, records))
    RESULTS.write_text(text)
    print(text, end="")
    print(f"crossings: wrote {shown(RESULTS)} and the crossing table of {shown(DESIGN)}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the op, loop, leak, pulse, startup, dcpoint, pair, rate and noise benches at the crossings "
                    "of the supply, temperature and process ranges, and tabulate every figure with its worst value.")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once, one ngspice thread each")
    parser.add_argument("--crossings", type=parse_crossings, default=list(CROSSINGS),
                        help="a subset, with commas between the names")
    parser.add_argument("--no-run", action="store_true",
                        help="read the runs of build/crossings again and rewrite the outputs")
    parser.add_argument("--repository", type=Path, default=ROOT,
                        help="git checkout whose HEAD holds the netlist, for a copy of the project outside git")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        failures = study(arguments)
    except (StudyError, FigureError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"crossings: {len(failures)} failures", file=sys.stderr)
        for failure in failures:
            print(f"crossings: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
