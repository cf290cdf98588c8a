"""Offset share study"""

import argparse
import csv
import fnmatch
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import kaolin.netlist  # noqa: E402
from kaolin import devices, tables  # noqa: E402
from kaolin.cli import DEFAULT_TABLES  # noqa: E402
from kaolin.corner import CornerError, find_corner, read_sizing  # noqa: E402
from kaolin.figures import FigureError, number, read_output  # noqa: E402
from kaolin.spec import SpecError, load_spec  # noqa: E402
from records import aligned, netlist_commit, origins  # noqa: E402

CONFIG = ROOT / "signoff" / "blh.toml"
LIMITS = ROOT / "signoff" / "blh.limits.toml"
NETLIST = ROOT / "cells" / "blh.spice"
SIZES = ROOT / "cells" / "blh.sizes.json"
WORK = ROOT / "build" / "offsets"
GROUP_FILES = WORK / "groups"
RUNS = WORK / "runs"
RESULTS = ROOT / "studies" / "offsets.txt"
COMMAND = ".venv/bin/python studies/offsets.py"
SCRIPT = "studies/offsets.py"

# The sampled row whose figure, corners and sample count the study takes
ROW = "offset_3sigma"

# Files that the study keeps in each run folder beside signoff's own
SIM_OUTPUT = "signoff_sim.txt"
RECORD = "study.json"

# Run folder of the configuration's own run of the row
ROW_RUN = "row"

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SWITCH = "mm_ok=0"
DRAW_SUFFIX = "_draw"
SCHEMATIC_LINE = re.compile(r'^(\s*schematic\s*=\s*)"cells/blh\.spice"(\s*)$', re.MULTILINE)

# Tolerances
# The draw copies must leave the nominal offset alone, and the group without
# mismatch must repeat it in every sample. The study's statistic of the row
# must equal signoff's to rounding, and Kaolin's two parts must give its own
# offset sigma.
INERT_TOLERANCE_MV = 1e-4
ROW_TOLERANCE_MV = 1e-6
PELGROM_TOLERANCE = 1e-9

# Largest rms of all less the sum of the parts, as a fraction of all's sigma.
# Groups that drew other numbers than all would leave about 1.4 times sigma.
RESIDUAL_LIMIT = 0.1


class StudyError(Exception):
    """A study input that gives no usable table."""


class Group(NamedTuple):
    name: str
    about: str
    patterns: tuple
    part: bool


# Groups
# A pattern is SUBCIRCUIT.INSTANCE in any case, and * takes every MOS of a
# subcircuit. The groups marked as parts split the block's MOS devices between
# them, so that their shares add up to about one.
GROUPS = (
    Group("pair", "input pair", ("erramp.XMP1", "erramp.XMP2"), True),
    Group("load", "mirror load and load diode", ("erramp.XMN1", "erramp.XMN2", "erramp.XMX"), True),
    Group("tail", "tail source", ("erramp.XMT",), True),
    Group("nl", "NL follower and sink", ("nlstage.XMF", "nlstage.XMI"), True),
    Group("lp", "every MOS of the LP stage", ("lpstage.*",), True),
    Group("output", "output transconductor", ("outstage.XMO", "outstage.XMOP"), True),
    Group("bias", "every MOS of the bias", ("bias.*",), True),
    Group("startup", "every MOS of the start-up", ("startup.*",), True),
    Group("load_diode", "load diode alone", ("erramp.XMX",), False),
    Group("all", "every MOS, as signoff runs the row", ("*.*",), False),
    Group("none", "no MOS, a check that mm_ok=0 turns mismatch off", (), False),
)
GROUP_NAMES = tuple(group.name for group in GROUPS)
ALL = "all"
NONE = "none"

# Groups of Kaolin's Pelgrom sum
AMPLIFIER = ("pair", "load")


class Stats(NamedTuple):
    nominal: float
    mean: float
    sigma: float
    low: float
    high: float
    values: tuple


# Netlist

def mos_instances(text):
    """Return (line index, subcircuit, instance) of every MOS instance of a netlist, in order.

    Refuse continuation lines and MOS instances outside a subcircuit, which
    the rewrite would not read, and an instance that already sets mm_ok.
    """
    found = []
    subcircuit = None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword.startswith("+"):
            raise StudyError(f"netlist line {index + 1} continues a line, which the rewrite does not read")
        if keyword == ".subckt":
            subcircuit = words[1] if len(words) > 1 else ""
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        if not keyword.startswith("x"):
            continue
        nodes = [word for word in words if "=" not in word]
        if nodes[-1].lower() not in MOS_MODELS:
            continue
        if subcircuit is None:
            raise StudyError(f"netlist line {index + 1}: MOS instance {words[0]} stands outside every subcircuit")
        if any(word.lower().startswith("mm_ok=") for word in words):
            raise StudyError(f"netlist line {index + 1}: MOS instance {words[0]} already sets mm_ok")
        found.append((index, subcircuit, words[0]))
    if not found:
        raise StudyError("the netlist holds no MOS instance")
    return found


def matches(pattern, subcircuit, instance):
    return fnmatch.fnmatchcase(f"{subcircuit}.{instance}".lower(), pattern.lower())


def members(group, instances):
    """Return the (subcircuit, instance) pairs of a group, failing on a pattern that matches none."""
    chosen = []
    for pattern in group.patterns:
        found = [(subcircuit, name) for _, subcircuit, name in instances if matches(pattern, subcircuit, name)]
        if not found:
            raise StudyError(f"group {group.name}: {pattern} matches no MOS instance of the netlist")
        chosen += [pair for pair in found if pair not in chosen]
    return chosen


def check_parts(groups, instances):
    """Fail unless the part groups hold every MOS instance once."""
    owners = {(subcircuit, name): [] for _, subcircuit, name in instances}
    for group in groups:
        if group.part:
            for pair in members(group, instances):
                owners[pair].append(group.name)
    for (subcircuit, name), names in owners.items():
        if len(names) != 1:
            held = " and ".join(names) if names else "no group"
            raise StudyError(f"{name} of {subcircuit} is in {held}, and must be in one part group")


def draw_copy(line, name):
    """Return a copy of a MOS instance line with its four terminals on its bulk node."""
    words = line.split()
    nodes = [word for word in words if "=" not in word]
    if len(nodes) != 6:
        raise StudyError(f"MOS instance {name} has {len(nodes) - 2} nodes, not four: {line.strip()!r}")
    bulk = nodes[4]
    return " ".join([f"{name}{DRAW_SUFFIX}", bulk, bulk, bulk, bulk, *words[5:]])


def rewrite(text, group):
    """Return the netlist with mm_ok=0 on every MOS instance outside the group.

    Put a copy of each switched-off device after it, with its four terminals
    on its bulk node, so that the copy draws the random numbers that the
    device would have drawn. ngspice draws none for a device with mm_ok=0, and
    without the copy every later device would take another device's draws,
    so the group would not see the samples of the row.
    """
    instances = mos_instances(text)
    kept = set(members(group, instances))
    names = {name.lower() for _, _, name in instances}
    lines = text.splitlines()
    for index, subcircuit, name in reversed(instances):
        if (subcircuit, name) in kept:
            continue
        if f"{name}{DRAW_SUFFIX}".lower() in names:
            raise StudyError(f"the netlist already holds an instance {name}{DRAW_SUFFIX}")
        copy = draw_copy(lines[index], name)
        lines[index] = f"{lines[index].rstrip()} {SWITCH}"
        lines.insert(index + 1, copy)
    return "\n".join(lines) + "\n"


def config_text(base, netlist):
    """Return the configuration with every schematic of cells/blh.spice pointed at netlist."""
    text, count = SCHEMATIC_LINE.subn(lambda match: f'{match.group(1)}"{netlist}"{match.group(2)}', base)
    if count == 0:
        raise StudyError(f'{CONFIG.name} has no line schematic = "cells/blh.spice"')
    return text


# Row

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def read_row(paths, name=ROW):
    """Return the row's bench, figure, corners and sample count from the configuration."""
    rows = [spec for path in paths for spec in read_toml(path).get("spec", []) if spec.get("name") == name]
    if len(rows) != 1:
        raise StudyError(f"the configuration holds {len(rows)} rows named {name}, not one")
    row = rows[0]
    try:
        bench, figure = row["figure"].split(".", 1)
        return bench, figure, tuple(row["corners"]), int(row["samples"])
    except (KeyError, ValueError) as error:
        raise StudyError(f"row {name} lacks a figure, corners or samples: {error}") from None


# Runs

def relative(path):
    return path.relative_to(ROOT).as_posix()


def shown(path):
    """Return a path from the project's root where it lies inside it."""
    return relative(path) if path.is_relative_to(ROOT) else str(path)


def group_folder(group):
    return GROUP_FILES / group


def places(count, row_count):
    """Return the folder of the runs and the table of a sample count.

    The row's count writes build/offsets/runs and studies/offsets.txt, and
    another count gets its own of each, so that neither run overwrites the
    other.
    """
    if count == row_count:
        return RUNS, RESULTS
    return RUNS.with_name(f"{RUNS.name}_{count}"), RESULTS.with_name(f"{RESULTS.stem}_{count}{RESULTS.suffix}")


def run_folder(runs, name, corner):
    return runs / f"{name}_{corner}"


def write_group(group, base, netlist):
    """Write a group's netlist and configuration under build/offsets/groups."""
    folder = group_folder(group.name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blh.spice").write_text(rewrite(netlist, group))
    (folder / "blh.toml").write_text(config_text(base, relative(folder / "blh.spice")))


def signoff_command(runs, name, corner, bench, samples):
    """Return the signoff sim command of one group, or of the configuration itself, at one corner.

    The configuration's own run takes the row's samples as signoff does,
    and each group takes the study's count. Each run starts one ngspice at a
    time.
    """
    out = ["--out", relative(run_folder(runs, name, corner)), "-j", "1"]
    if name == ROW_RUN:
        return ["signoff", "sim", relative(CONFIG), bench, "--schematic", "--corner", corner, *out]
    config = relative(group_folder(name) / "blh.toml")
    return ["signoff", "sim", config, bench, "--schematic", "--corner", corner, *out, "--samples", str(samples)]


def run_one(runs, name, corner, command, record):
    """Run one command and keep signoff's output and the study's record in its run folder."""
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    folder = run_folder(runs, name, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SIM_OUTPUT).write_text(run.stdout)
    record = {**record, "seconds": round(seconds, 1), "status": run.returncode}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return seconds, run.returncode


def run_all(runs, jobs, workers, bench, samples, record):
    """Run every job in a pool of workers, printing each run as it ends."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, runs, name, corner, signoff_command(runs, name, corner, bench, samples), record):
                   (name, corner) for name, corner in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            name, corner = futures[future]
            seconds, status = future.result()
            print(f"offsets: [{count}/{len(jobs)}] {name} at {corner}, {seconds:.1f} s, exit {status}", flush=True)


# Reading the runs

def read_figure(log, figure):
    """Return one figure of a deck's output, failing on a missing file, a missing figure or a garbled value."""
    try:
        return read_output(log, required=[figure])[figure]
    except FigureError as error:
        raise StudyError(str(error)) from None


def read_samples(folder, bench, corner, figure, count):
    """Return the nominal figure and the figure of samples 1 to count of one run folder.

    Fail where a sample is missing or an extra one stands beside them, so
    that the statistic covers exactly the samples asked for.
    """
    runs = folder / "spec" / bench
    nominal = read_figure(runs / corner / "run.log", figure)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for path in runs.glob(f"{corner}_sample_*")
                   if (match := pattern.match(path.name)))
    expected = list(range(1, count + 1))
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise StudyError(f"{runs} should hold samples 1 to {count} of {corner}, and lacks {missing or 'none'} "
                         f"and holds {extra or 'no'} others")
    values = [read_figure(runs / f"{corner}_sample_{index}" / "run.log", figure) for index in expected]
    return nominal, values


def read_row_values(path, corner, count, row=ROW):
    """Return the least and greatest value of the row that signoff wrote in values.csv at one corner."""
    where = f"{corner}, 3sigma of {count} samples"
    if not path.is_file():
        raise StudyError(f"no {path}")
    with open(path, newline="") as handle:
        entries = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    values = [number(entry.get("value") or "") for entry in entries if entry.get("where") == where]
    if len(values) != 2 or None in values:
        raise StudyError(f"{path} gives row {row} at {where!r} as {values}, not two numbers")
    return min(values), max(values)


def statistics_of(nominal, values):
    """Return the nominal, mean, sample sigma and mean minus and plus three sigma of the values."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Stats(nominal, mean, sigma, mean - 3 * sigma, mean + 3 * sigma, tuple(values))


def same_spread(stats, low, high):
    return abs(low - stats.low) <= ROW_TOLERANCE_MV and abs(high - stats.high) <= ROW_TOLERANCE_MV


def read_run(runs, group, corner, bench, figure, count):
    """Return the statistics of one group at one corner, checked against signoff's own statistic of the row."""
    folder = run_folder(runs, group, corner)
    if not (folder / RECORD).is_file():
        raise StudyError(f"no run of {group} at {corner} in {folder}, so run the study without --no-run")
    nominal, values = read_samples(folder, bench, corner, figure, count)
    stats = statistics_of(nominal, values)
    low, high = read_row_values(folder / "spec" / "values.csv", corner, count)
    if not same_spread(stats, low, high):
        raise StudyError(f"{group} at {corner}: the samples give {stats.low:.6g} to {stats.high:.6g} mV, "
                         f"and signoff's row {ROW} gives {low:.6g} to {high:.6g} mV")
    return stats


def check_row(runs, every, corner, row_count):
    """Fail unless the first samples of all give the row's figure of signoff's own configuration."""
    folder = run_folder(runs, ROW_RUN, corner)
    low, high = read_row_values(folder / "spec" / "values.csv", corner, row_count)
    first = statistics_of(every.nominal, every.values[:row_count])
    if not same_spread(first, low, high):
        raise StudyError(f"at {corner} the first {row_count} samples of all give {first.low:.6g} to "
                         f"{first.high:.6g} mV, and {relative(CONFIG)} gives {low:.6g} to {high:.6g} mV, "
                         "so the groups do not draw the row's samples")
    return first


def check_inert(stats, corner):
    """Fail unless the draw copies leave the circuit alone and mm_ok=0 turns the mismatch off.

    Every group must give the nominal offset of all, and the group without
    mismatch must give it in every sample.
    """
    nominal = stats[ALL, corner].nominal
    for name in GROUP_NAMES:
        if abs(stats[name, corner].nominal - nominal) > INERT_TOLERANCE_MV:
            raise StudyError(f"the nominal offset of {name} at {corner} is {stats[name, corner].nominal:.6g} mV, "
                             f"and that of all is {nominal:.6g} mV")
    spread = max(abs(value - nominal) for value in stats[NONE, corner].values)
    if spread > INERT_TOLERANCE_MV:
        raise StudyError(f"with mm_ok=0 on every MOS a sample at {corner} lies {spread:.3g} mV from the nominal "
                         "offset, so the mismatch is not off")


# Shares

def shares(sigmas, groups=GROUPS):
    """Return each group's share of the variance of all, and the sum over the part groups."""
    total = sigmas[ALL] ** 2
    if total <= 0:
        raise StudyError("the samples of all have no spread, so no group has a share")
    each = {group.name: sigmas[group.name] ** 2 / total for group in groups if group.name not in (ALL, NONE)}
    return each, sum(each[group.name] for group in groups if group.part)


def residual(stats, corner, groups=GROUPS):
    """Return the rms over the samples of all's offset less the sum of the part groups' shifts, in mV.

    Each group draws the samples of all, so in a block that adds the
    groups' offsets linearly the residual is near zero.
    """
    every = stats[ALL, corner]
    parts = [stats[group.name, corner] for group in groups if group.part]
    left = [value - every.nominal - sum(part.values[index] - part.nominal for part in parts)
            for index, value in enumerate(every.values)]
    return math.sqrt(statistics.fmean(value**2 for value in left))


def check_residual(stats, corner, groups=GROUPS):
    """Return the residual of all at one corner, failing where it shows that the groups drew other numbers."""
    left = residual(stats, corner, groups)
    sigma = stats[ALL, corner].sigma
    if left > RESIDUAL_LIMIT * sigma:
        raise StudyError(f"at {corner} all less the sum of the parts leaves {left:.3g} mV rms against a sigma of "
                         f"{sigma:.3g} mV, so the groups did not draw the samples of all")
    return left


def correlation(stats, corner, first, second):
    """Return the correlation over the samples of two groups' offsets at one corner."""
    one, other = stats[first, corner], stats[second, corner]
    if one.sigma == 0 or other.sigma == 0:
        raise StudyError(f"{first} or {second} has no spread at {corner}, so they have no correlation")
    return statistics.correlation(one.values, other.values)


def largest(values):
    """Return the name of the largest value; the first name wins a tie."""
    if not values:
        raise StudyError("no value to pick the largest of")
    return max(values, key=lambda name: values[name])


def part_names(groups=GROUPS):
    return [group.name for group in groups if group.part]


# Kaolin's prediction

def pelgrom(corners):
    """Return Kaolin's offset sigma of the pair, of the load and of both in mV at each corner.

    Split Kaolin's sum with its own functions, and check that the two parts
    give predict_corner's total, so that the split stays Kaolin's formula.
    """
    try:
        sizes = kaolin.netlist.load_sizes(SIZES)
        sizing = read_sizing(SIZES, sizes)
        spec = load_spec(sizes["spec"])
        data = tables.load(DEFAULT_TABLES)
        predicted = {}
        for name in corners:
            _, corner = find_corner(spec, name)
            _, nodes = devices.predict_levels(spec, data, sizing, corner)
            circuit = devices.Circuit(data, corner, sizing.devices)
            pair, load, _ = devices.amplifier_points(circuit, spec.amp_tail, nodes)
            pair_mv = part_sigma(data.mismatch("pmos"), pair.gm_id, pair.gm_id, sizing.devices["input_pair"].area)
            load_mv = part_sigma(data.mismatch("nmos"), load.gm_id, pair.gm_id, sizing.devices["mirror_load"].area)
            total = devices.predict_corner(spec, data, sizing, corner)["offset_sigma_mv"]
            if not math.isclose(math.hypot(pair_mv, load_mv), total, rel_tol=PELGROM_TOLERANCE):
                raise StudyError(f"the pair's {pair_mv:.4g} mV and the load's {load_mv:.4g} mV do not give "
                                 f"Kaolin's offset sigma of {total:.4g} mV at {name}")
            predicted[name] = (pair_mv, load_mv, total)
    except (CornerError, SpecError, tables.TableError, kaolin.netlist.SizesError, devices.SizingError) as error:
        raise StudyError(f"no Pelgrom prediction: {error}") from None
    return predicted


def part_sigma(mismatch, gm_id, gm_id_input, area):
    """Return the offset sigma in mV of two matched devices of an area, referred to the pair's gate."""
    return devices.referred(mismatch, gm_id, gm_id_input) * math.sqrt(2 / area) * 1e3


# Outputs

def device_list(pairs):
    """Return a group's instances by subcircuit, such as 'erramp XMP1 XMP2'."""
    by_subcircuit = {}
    for subcircuit, name in pairs:
        by_subcircuit.setdefault(subcircuit, []).append(name)
    return "; ".join(f"{subcircuit} {' '.join(names)}" for subcircuit, names in by_subcircuit.items())


def results_text(corners, counts, figure, instances, stats, rows, predicted, records):
    """Return the plain text tables of the study."""
    count, row_count = counts
    seconds = sum(record["seconds"] for record in records)
    parts = part_names()
    made = "; ".join(origins(records))
    lines = [f"# Generated by {SCRIPT} from the runs of {made}, schematic level.",
             "# Each group keeps the kit's mismatch on its own MOS devices, and every other MOS device has mm_ok=0",
             "# and a copy beside it that draws its random numbers, so that every group sees the samples of all.",
             f"# The {len(records)} runs took {seconds:.0f} s of ngspice time in all, one core each.",
             "", "Groups"]
    table = [["group", "part", "about", "devices"]]
    for group in GROUPS:
        found = "every MOS" if group.name == ALL else device_list(members(group, instances)) or "-"
        table.append([group.name, "yes" if group.part else "no", group.about, found])
    lines += aligned(table)

    for corner in corners:
        each, total = shares({name: stats[name, corner].sigma for name in GROUP_NAMES})
        lines += ["", f"{figure} at {corner} over {count} samples, in mV"]
        table = [["group", "nominal", "mean", "sigma", "share"]]
        for name in GROUP_NAMES:
            found = stats[name, corner]
            share = f"{each[name]:.4f}" if name in each else "-"
            table.append([name, f"{found.nominal:.4f}", f"{found.mean:.4f}", f"{found.sigma:.4f}", share])
        lines += aligned(table)
        first = rows[corner]
        others = [name for name in parts if name not in AMPLIFIER]
        lines += [f"sum of the shares of {', '.join(parts)}: {total:.3f}",
                  f"sum of the shares of {', '.join(others)}: {sum(each[name] for name in others):.4f}",
                  f"largest share: {largest({name: each[name] for name in parts})}",
                  f"rms of all less the sum of the parts, per sample: {residual(stats, corner):.4f}",
                  f"correlation of {' and '.join(AMPLIFIER)} over the samples: "
                  f"{correlation(stats, corner, *AMPLIFIER):.3f}",
                  f"row {ROW} from the first {row_count} samples of all, as signoff gives it: "
                  f"{first.low:.4f} to {first.high:.4f}, mean {first.mean:.4f}, sigma {first.sigma:.4f}"]

    lines += ["", f"Kaolin's Pelgrom sum against the samples, sigma in mV over {count} samples",
              "Kaolin's load is XMN1 and XMN2, and the measured load adds XMX."]
    table = [["corner", "pair_kaolin", "pair_measured", "load_kaolin", "load_measured", "sum_kaolin",
              "pair_load_measured", "all_measured"]]
    for corner in corners:
        pair_mv, load_mv, total_mv = predicted[corner]
        pair, load = stats["pair", corner].sigma, stats["load", corner].sigma
        table.append([corner, f"{pair_mv:.3f}", f"{pair:.3f}", f"{load_mv:.3f}", f"{load:.3f}", f"{total_mv:.3f}",
                      f"{math.hypot(pair, load):.3f}", f"{stats[ALL, corner].sigma:.3f}"])
    lines += aligned(table)
    return "\n".join(lines) + "\n"


# Study

def study(arguments):
    """Run the study, or read its runs again, and write the table."""
    bench, figure, corners, row_count = read_row([CONFIG, LIMITS])
    count = arguments.samples or row_count
    if count < row_count:
        raise StudyError(f"--samples {count} is fewer than the {row_count} samples of row {ROW}")
    runs, results = places(count, row_count)
    netlist = NETLIST.read_text()
    instances = mos_instances(netlist)
    check_parts(GROUPS, instances)
    jobs = [(ROW_RUN, corner) for corner in corners] + [(name, corner) for name in GROUP_NAMES for corner in corners]

    # Write each group's netlist and configuration, and run them
    if not arguments.no_run:
        base = CONFIG.read_text()
        for group in GROUPS:
            write_group(group, base, netlist)
        print(f"offsets: wrote {len(GROUPS)} netlists and configurations in {relative(GROUP_FILES)}", flush=True)
        command = f"{COMMAND} --jobs {arguments.jobs}" + (f" --samples {count}" if count != row_count else "")
        record = {"command": command, "commit": netlist_commit(arguments.repository, NETLIST, ROOT, "offsets")}
        start = time.monotonic()
        run_all(runs, jobs, arguments.jobs, bench, count, record)
        print(f"offsets: {len(jobs)} runs took {time.monotonic() - start:.0f} s with {arguments.jobs} workers",
              flush=True)

    # Read every run and check it
    stats = {}
    records = []
    for name, corner in jobs:
        folder = run_folder(runs, name, corner)
        try:
            records.append(json.loads((folder / RECORD).read_text()))
        except (OSError, ValueError) as error:
            raise StudyError(f"the study's record of {name} at {corner} is missing or garbled: {error}") from None
        if name == ROW_RUN:
            continue
        stats[name, corner] = read_run(runs, name, corner, bench, figure, count)
        found = stats[name, corner]
        print(f"offsets: {name} at {corner}: mean {found.mean:.4f} mV, sigma {found.sigma:.4f} mV", flush=True)
    rows = {}
    for corner in corners:
        check_inert(stats, corner)
        rows[corner] = check_row(runs, stats[ALL, corner], corner, row_count)
        left = check_residual(stats, corner)
        print(f"offsets: at {corner} all repeats row {ROW} of {relative(CONFIG)}, mm_ok=0 turns the mismatch off, "
              f"and the parts add up to all within {left:.3g} mV rms", flush=True)

    # Predict and write the table
    predicted = pelgrom(corners)
    text = results_text(corners, (count, row_count), f"{bench}.{figure}", instances, stats, rows, predicted, records)
    results.write_text(text)
    print(text, end="")
    print(f"offsets: wrote {shown(results)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Run the op bench's mismatch samples of row {ROW} with the mismatch of one group of devices "
                    "at a time, and tabulate each group's sigma and share of the offset variance.")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one ngspice thread each")
    parser.add_argument("--samples", type=int, default=None,
                        help="samples of each group, at least the row's (default the row's)")
    parser.add_argument("--no-run", action="store_true", help="read the runs of build/offsets again")
    parser.add_argument("--repository", type=Path, default=ROOT,
                        help="git checkout whose HEAD holds the netlist, for a copy of the project outside git")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        study(arguments)
    except (StudyError, OSError) as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
