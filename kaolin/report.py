"""Prediction report"""

import argparse
import hashlib
import json
import math
import os
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import kaolin.netlist
from kaolin import model
from kaolin.figures import FigureError, parse_figures
from kaolin.units import split_unit

DEFAULT_REPORT = Path("build/signoff/blh/report.json")
DEFAULT_SIZES = Path("cells/blh.sizes.json")
DEFAULT_NETLIST = Path("cells/blh.spice")
DEFAULT_OUT = Path("doc/report.rst")

# The signoff configuration whose runs the report reads
CONFIGURATION = "blh"

# The netlist of the sized block, as the report's inputs section names it
NETLIST_INPUT = "cells/blh.spice"

# Exit status of every refused input, as in kaolin.cli
REFUSED = 2

# How a bench measures a predicted figure
NOMINAL = "nominal"
SIGMA = "sigma"
LEAST = "least"
BENCH = "bench"

# How a measurement is set against its prediction
RATIO = "ratio"
DIFFERENCE = "difference"

# Agreement of a report figure with the value recomputed from the logs
RELATIVE_TOLERANCE = 1e-6
ABSOLUTE_TOLERANCE = 1e-9


class ReportError(Exception):
    """An input of the report that is missing, garbled or from another run."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


@dataclass(frozen=True)
class Figure:
    """One predicted figure and the bench figure that measures it."""

    predicted: str
    measured: str
    method: str
    unit: str
    decimals: int
    compare: str
    measured_label: str = ""
    compare_label: str = ""
    bench: str = "op"

    @property
    def difference_scale(self):
        """Return the factor that takes the figure's unit to mV."""
        return split_unit(self.unit)[1] / 1e-3


@dataclass(frozen=True)
class Group:
    """One table of the report."""

    title: str
    caption: str
    text: str
    figures: tuple


@dataclass(frozen=True)
class Cell:
    """A number, or the reason why there is none."""

    value: float | None
    reason: str = ""


GROUPS = (
    Group(
        "Supply current",
        "Supply current, measured over predicted",
        "The op bench's ``idd_ua`` is the current from VDD plus the 100 nA into IBIAS.",
        (Figure("idd_ua", "idd_ua", NOMINAL, "uA", 3, RATIO),),
    ),
    Group(
        "Offset",
        "Offset, measured minus predicted for the systematic offset and measured over predicted for its sigma",
        "Kaolin predicts the systematic offset at the operating point and its sigma over mismatch. "
        "The measured sigma is the sample standard deviation of ``op.offset_mv`` over the mismatch samples "
        "of each corner, as signoff's sigma statistic takes it.",
        (
            Figure("offset_mv", "offset_mv", NOMINAL, "mV", 2, DIFFERENCE),
            Figure("offset_sigma_mv", "offset_mv", SIGMA, "mV", 2, RATIO,
                   measured_label="sigma of op.offset_mv over the samples"),
        ),
    ),
    Group(
        "Limiter",
        "Limiter and source shift, measured over predicted",
        "``limit_ratio`` is the saturated current of M0 over I_LP. Kaolin predicts its nominal value, "
        "so the least sample is set against that nominal prediction and shows how far mismatch "
        "lowers the limit.",
        (
            Figure("limit_ratio", "limit_ratio", NOMINAL, "", 2, RATIO),
            Figure("limit_ratio", "limit_ratio", LEAST, "", 2, RATIO,
                   measured_label="least sample of limit_ratio", compare_label="least sample / predicted"),
            Figure("limit_ratio_ln_sigma", "limit_ratio_ln", SIGMA, "", 3, RATIO,
                   measured_label="sigma of op.limit_ratio_ln over the samples"),
            Figure("i_lp_pa", "i_lp_pa", NOMINAL, "pA", 1, RATIO),
            Figure("lp_shift_v", "lp_shift_v", NOMINAL, "V", 3, RATIO),
        ),
    ),
    Group(
        "Levels",
        "Levels, measured minus predicted in mV",
        "The levels are the DC voltages of the operating point. ``amp_balance_v`` lies near zero, "
        "so every level is compared by its difference.",
        tuple(
            Figure(name, name, NOMINAL, "V", 3, DIFFERENCE)
            for name in ("v_amp", "v_bal", "amp_balance_v", "v_nl", "v_lp", "v_e", "v_s")
        ),
    ),
    Group(
        "Headroom",
        "Headroom, measured minus predicted in mV",
        "Each headroom is the drain voltage of a current source above its 0.2 V allowance, "
        "so it may lie near zero.",
        tuple(
            Figure(name, name, NOMINAL, "V", 3, DIFFERENCE)
            for name in ("hr_tail_v", "hr_pair_v", "hr_load_v", "hr_nl_sink_v",
                         "hr_m1_v", "hr_m2_v", "hr_out_n_v", "hr_out_p_v")
        ),
    ),
    Group(
        "Slew rate",
        "Slew rate, measured over predicted",
        "K is I_NL/C1, the rate at which V_NL falls during a pulse. "
        "The pulse bench measures it as ``pulse.nl_slew_v_per_us``.",
        (Figure("k_v_per_us", "nl_slew_v_per_us", BENCH, "V/us", 3, RATIO,
                measured_label="pulse.nl_slew_v_per_us", bench="pulse"),),
    ),
    Group(
        "Loop stages",
        "Stage gains, measured over predicted",
        "Kaolin predicts each stage's gain at the operating point from the device tables. The loop bench "
        "measures them at 1 mHz, far below every pole, as V_AMP over SENSE, V_NL over V_AMP, V_LP over "
        "V_NL and the output current over V_LP.",
        tuple(
            Figure(name, name, BENCH, unit, 3, RATIO, measured_label=f"loop.{name}", bench="loop")
            for name, unit in (("a_amp", ""), ("nl_gain", ""), ("lp_gain", ""), ("g0_us", "uS"))
        ),
    ),
    Group(
        "Loop",
        "Loop gain, measured over predicted",
        "Kaolin predicts the phase margin and the unity-gain frequency from the realised stage gains, "
        "I_LP, K and C2 at each corner and the shaper's three poles. The loop bench breaks the loop at FB.",
        (
            Figure("pm_deg", "pm_deg", BENCH, "deg", 1, RATIO, measured_label="loop.pm_deg", bench="loop"),
            Figure("ugf_khz", "ugf_khz", BENCH, "kHz", 2, RATIO, measured_label="loop.ugf_khz", bench="loop"),
        ),
    ),
    Group(
        "Leakage gain",
        "Leakage gain, measured over predicted",
        "The closed-loop leakage gain is 1/(A_AMP g0) over the product of the two follower gains, "
        "each realised at the corner. "
        "The leak bench measures the shift of SENSE from 0 to 5 nA of leakage.",
        (Figure("gain_uv_per_na", "gain_uv_per_na", BENCH, "uV/nA", 2, RATIO,
                measured_label="leak.gain_uv_per_na", bench="leak"),),
    ),
    Group(
        "Undershoot",
        "Undershoot and recovery, measured over predicted",
        "Kaolin predicts each undershoot from the charge that the discharge takes from C2, the lesser of "
        "lambda times the integral of (11) and what the limiter lets through, with t_dis from (16) behind "
        "the amplifier's pole and C_E from the drain capacitance of M1 and M0 in the device tables. "
        "The recovery is the amplifier's memory of the pulse followed by M1's return from cut-off. "
        "The pulse bench measures the undershoot after a 20 mV and after a 1 V pulse, and the recovery "
        "after the 20 mV pulse.",
        (
            Figure("vfp_mv", "vfp_mv", BENCH, "mV", 2, RATIO, measured_label="pulse.vfp_mv", bench="pulse"),
            Figure("vfp_large_mv", "vfp_large_mv", BENCH, "mV", 2, RATIO,
                   measured_label="pulse.vfp_large_mv", bench="pulse"),
            Figure("recovery_us", "recovery_us", BENCH, "us", 1, RATIO,
                   measured_label="pulse.recovery_us", bench="pulse"),
        ),
    ),
    Group(
        "Pairs and rate",
        "Pair undershoot and rate shift, measured over predicted",
        "Kaolin predicts the pair undershoot for a discharge of 2 t_dis. The pair bench's successive pair, "
        "with its second pulse at t_dis, stands for it, though its V_NL falls for 1.7 t_dis. It predicts the rate shift from (5) with the K_a that "
        "the specification records, fitted once at tt from the rate bench at 100 kHz.",
        (
            Figure("vfp_pair_mv", "vfp_successive_mv", BENCH, "mV", 2, RATIO,
                   measured_label="pair.vfp_successive_mv", bench="pair"),
            Figure("shift_mv", "shift_mv", BENCH, "mV", 2, RATIO, measured_label="rate.shift_mv", bench="rate"),
        ),
    ),
)

FIGURES = tuple(figure for group in GROUPS for figure in group.figures)

# Figures of the summary, whose ratios signoff/blh.ratios.toml also holds as goals
SUMMARY = (
    "vfp_mv", "vfp_large_mv", "recovery_us", "pm_deg", "ugf_khz", "gain_uv_per_na", "k_v_per_us", "idd_ua",
    "vfp_pair_mv", "shift_mv",
)
PREDICTED_NAMES = frozenset(figure.predicted for figure in FIGURES)
NOMINAL_NAMES = tuple(dict.fromkeys(figure.measured for figure in FIGURES if figure.method == NOMINAL))
BENCH_NAMES = {
    bench: tuple(dict.fromkeys(figure.measured for figure in FIGURES if figure.bench == bench))
    for bench in dict.fromkeys(figure.bench for figure in FIGURES if figure.method == BENCH)
}
SAMPLE_NAMES = ("offset_mv", "limit_ratio", "limit_ratio_ln")

# How a spec row takes its values from the op bench runs
CORNER = "corner"
EVERY_SAMPLE = "every sample"
SAMPLE_SIGMA = "sigma"
SAMPLE_3SIGMA = "3sigma"


@dataclass(frozen=True)
class Row:
    """One spec row that the report checks against the logs, with the bounds that signoff judges it by."""

    figure: str
    statistic: str
    least: float | None = None
    most: float | None = None

    def margin(self, value):
        """Return how far a value lies inside the nearer bound, negative outside."""
        margins = [value - self.least] if self.least is not None else []
        if self.most is not None:
            margins.append(self.most - value)
        return min(margins)


# Rows of the report's figures section, each checked against the logs it was judged from.
# Signoff gives the value nearest a bound, so a row with two bounds needs both. The bounds
# repeat those of signoff/blh.limits.toml and signoff/blh.toml, and a test keeps them equal.
CHECKED_ROWS = {
    "supply_current": Row("idd_ua", CORNER, most=2),
    "offset_3sigma": Row("offset_mv", SAMPLE_3SIGMA, least=-20, most=20),
    "lp_shift": Row("lp_shift_v", CORNER, least=0.2, most=0.4),
    "amp_balance": Row("amp_balance_v", CORNER, least=-0.5, most=0.5),
    "headroom_tail": Row("hr_tail_v", CORNER, least=0),
    "headroom_pair": Row("hr_pair_v", CORNER, least=0),
    "headroom_load": Row("hr_load_v", CORNER, least=0),
    "headroom_nl_sink": Row("hr_nl_sink_v", CORNER, least=0),
    "headroom_m1": Row("hr_m1_v", CORNER, least=0),
    "headroom_m2": Row("hr_m2_v", CORNER, least=0),
    "headroom_out_n": Row("hr_out_n_v", CORNER, least=0),
    "headroom_out_p": Row("hr_out_p_v", CORNER, least=0),
    "limit_ratio": Row("limit_ratio", EVERY_SAMPLE, least=1.5),
    "limit_spread": Row("limit_ratio_ln", SAMPLE_SIGMA, most=0.173),
}

POINT_NAMES = {
    "i_nl": "I_NL",
    "c1": "C1",
    "i_lp": "I_LP",
    "c2": "C2",
    "a_amp": "A_AMP",
    "g0": "g0",
    "shift": "V_LP0 - V_E0",
    "c_e": "C_E of the design point",
}


@dataclass
class Report:
    """The parts of a signoff report that the prediction report uses."""

    path: Path
    version: str
    verdict: str
    figures: dict
    corners: list
    items: list
    inputs: dict


@dataclass
class Measurements:
    """The op bench figures of every corner and sample, and those of the other benches that ran."""

    nominal: dict
    samples: dict
    benches: dict
    bench_reasons: dict


@dataclass
class Sizes:
    """The design point and the predicted figures of a sizes file."""

    path: Path
    spec: str
    point: model.Point
    predicted: dict


# Signoff report

def read_json(path, what):
    """Return the parsed JSON of a file, or raise ReportError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(path, f"no {what} here") from None
    except OSError as error:
        raise ReportError(path, f"cannot read the {what}: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(path, f"the {what} does not parse as JSON: {error}") from None


def load_report(path):
    """Return the verdict, figures and corners of a signoff report of the BLH."""
    path = Path(path)
    data = read_json(path, "signoff report")
    if not isinstance(data, dict):
        raise ReportError(path, "the signoff report is not a JSON object")
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in data:
            raise ReportError(path, f"the signoff report has no {key} section")
    if data["name"] != CONFIGURATION:
        raise ReportError(path, f"is the report of configuration {data['name']!r}, not {CONFIGURATION}")
    for key in ("version", "verdict"):
        if not isinstance(data[key], str) or not data[key]:
            raise ReportError(path, f"{key} {data[key]!r} is not a word")

    # Take every figure as a finite number
    figures = data["figures"]
    if not isinstance(figures, dict):
        raise ReportError(path, "the figures section is not a mapping")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(path, f"figure {name} is {value!r}, not a number")

    # Read the corners from the spec check's corners item
    spec = data["checks"].get("spec") if isinstance(data["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(path, "the report has no items of the spec check")
    items = spec["items"]
    if not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in items):
        raise ReportError(path, "an item of the spec check is not a named object")
    texts = [item.get("text") for item in items if item["name"] == "corners"]
    if len(texts) != 1 or not isinstance(texts[0], str):
        raise ReportError(path, "the spec check has no corners item")
    corners = read_corners(path, texts[0])
    if not isinstance(data["inputs"], dict):
        raise ReportError(path, "the inputs section is not a mapping")
    return Report(path, data["version"], data["verdict"], figures, corners, items, data["inputs"])


def read_corners(path, text):
    """Return the corner names of the spec check's corners item.

    Signoff names five corners at most and ends a longer list with "and N
    more", so the rest are taken from the op bench's runs beside the report,
    which every corner has, in name order.
    """
    match = re.fullmatch(r"(.*) and (\d+) more", text)
    listed = match.group(1) if match else text
    corners = [name.strip() for name in listed.split(",")]
    if not all(re.fullmatch(r"\w+", name) for name in corners):
        raise ReportError(path, f"the corners item {text!r} is not a list of corner names")
    if not match:
        return corners

    # Take the corners that the item leaves out from the op bench's runs
    op_folder = path.parent / "spec" / "op"
    if not op_folder.is_dir():
        raise ReportError(op_folder, f"no op bench runs beside the signoff report, which the corners item {text!r} needs")
    runs = {folder.name for folder in op_folder.iterdir()
            if folder.is_dir() and not re.fullmatch(r"\w+_sample_\d+", folder.name)}
    missing = [name for name in corners if name not in runs]
    if missing:
        raise ReportError(op_folder, f"no op bench run of {', '.join(missing)}, which the corners item names")
    others = sorted(runs - set(corners))
    if len(others) != int(match.group(2)):
        raise ReportError(op_folder, f"the corners item {text!r} leaves out {match.group(2)} corners, "
                          f"but the op bench ran {len(others)} others: {', '.join(others) or 'none'}")
    return corners + others


def check_netlist(report, netlist):
    """Raise ReportError unless the signoff run measured this netlist, byte for byte."""
    recorded = report.inputs.get(NETLIST_INPUT)
    if not isinstance(recorded, str):
        raise ReportError(report.path, f"the inputs section names no {NETLIST_INPUT}")
    try:
        digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise ReportError(netlist, "no netlist here") from None
    except OSError as error:
        raise ReportError(netlist, f"cannot read the netlist: {error.strerror}") from None
    if digest != recorded:
        raise ReportError(
            report.path,
            f"the signoff run measured a {NETLIST_INPUT} of sha256 {recorded[:12]}, "
            f"but {netlist} has {digest[:12]}; rerun signoff on the sized netlist",
        )


def report_figure(report, row):
    """Return the report's figure of one spec row, at schematic level or after extraction."""
    for key in (f"spec.{row}.schematic", f"spec.{row}"):
        if key in report.figures:
            return key, report.figures[key]
    raise ReportError(report.path, f"the figures section lacks spec.{row}.schematic, which the report needs")


# Bench logs

def read_log(path, required):
    """Return the name = number figures of one bench log, with every required name."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ReportError(path, "no bench log here") from None
    except OSError as error:
        raise ReportError(path, f"cannot read the bench log: {error.strerror}") from None

    # Read the lines as the bench scripts do. An empty log gives no figures, and the required names then fail it.
    try:
        figures = parse_figures(text)
    except FigureError as error:
        raise ReportError(path, str(error)) from None

    missing = [name for name in required if name not in figures]
    if missing:
        raise ReportError(path, "the bench log lacks " + ", ".join(missing))
    return figures


def load_measurements(report):
    """Return the op bench figures of every corner and sample, and those of the other benches."""
    spec_folder = report.path.parent / "spec"
    op_folder = spec_folder / "op"
    if not op_folder.is_dir():
        raise ReportError(op_folder, "no op bench runs beside the signoff report")

    # Read the nominal run and the mismatch samples of each corner
    nominal = {}
    samples = {}
    for corner in report.corners:
        nominal[corner] = read_log(op_folder / corner / "run.log", NOMINAL_NAMES)
        numbers = sorted(sample_number(folder, corner) for folder in op_folder.glob(f"{corner}_sample_*"))
        if numbers != list(range(1, len(numbers) + 1)):
            raise ReportError(op_folder, f"the samples of {corner} are not numbered 1 to {len(numbers)}")
        samples[corner] = [
            read_log(op_folder / f"{corner}_sample_{number}" / "run.log", SAMPLE_NAMES) for number in numbers
        ]

    # Read the other benches where they ran
    benches = {}
    reasons = {}
    for bench, names in BENCH_NAMES.items():
        runs, reason = load_bench(report, spec_folder / bench, bench, names)
        if runs is None:
            reasons[bench] = reason
        else:
            benches[bench] = runs
    return Measurements(nominal, samples, benches, reasons)


def load_bench(report, folder, bench, names):
    """Return one bench's figures by corner, from its log and its post script's log, or None and the reason."""
    if not folder.is_dir():
        unbuilt = any(f"no [[bench]] named {bench}" in str(item.get("text", "")) for item in report.items)
        return None, f"no {bench} bench yet" if unbuilt else f"no {bench} run in this report"
    runs = {}
    for corner in report.corners:
        run = folder / corner
        if not run.is_dir():
            continue
        figures = read_log(run / "run.log", ())
        if (run / "post.log").is_file():
            figures.update(read_log(run / "post.log", ()))
        missing = [name for name in names if name not in figures]
        if missing:
            raise ReportError(run, f"the {bench} bench's logs lack " + ", ".join(missing))
        runs[corner] = figures
    return runs, ""


def sample_number(folder, corner):
    """Return the number of a sample run's folder."""
    suffix = folder.name[len(f"{corner}_sample_"):]
    if not suffix.isdigit():
        raise ReportError(folder, "is not a sample run's folder")
    return int(suffix)


def sample_values(measurements, corner, name):
    """Return one figure over the mismatch samples of a corner."""
    return [figures[name] for figures in measurements.samples[corner]]


def check_figures(report, measurements):
    """Raise ReportError unless every checked figure of the report is the worst value of the logs."""
    for name, row in CHECKED_ROWS.items():
        key, value = report_figure(report, name)
        candidates = recomputed(measurements, report.corners, row)
        if not candidates:
            raise ReportError(report.path, f"{key} is {value:.6g}, but the op bench logs beside it hold "
                                           f"too few mismatch samples of {row.figure} for it; rerun signoff")
        worst = worst_values(row, candidates)
        if not any(math.isclose(value, candidate, rel_tol=RELATIVE_TOLERANCE, abs_tol=ABSOLUTE_TOLERANCE)
                   for _, candidate in worst):
            shown = " or ".join(f"{candidate:.6g} at {where}" for where, candidate in worst)
            raise ReportError(
                report.path,
                f"{key} is {value:.6g}, but the worst value of the op bench logs beside it is {shown}; rerun signoff",
            )


def recomputed(measurements, corners, row):
    """Return the values that signoff judges a row by, from the logs, each with where it comes from."""
    if row.statistic == CORNER:
        return [(corner, measurements.nominal[corner][row.figure]) for corner in corners]

    # Take every sample of every corner, as measured_cell does for the least sample
    if row.statistic == EVERY_SAMPLE:
        return [
            (f"{corner} sample {number}", value)
            for corner in corners
            for number, value in enumerate(sample_values(measurements, corner, row.figure), start=1)
        ]

    # Take the sigma, or the mean and 3 sigma, of each corner with two samples or more
    values = []
    for corner in corners:
        samples = sample_values(measurements, corner, row.figure)
        if len(samples) < 2:
            continue
        mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
        if row.statistic == SAMPLE_SIGMA:
            values.append((f"{corner}, sigma of {len(samples)} samples", sigma))
        else:
            values.append((f"{corner}, mean - 3 sigma", mean - 3 * sigma))
            values.append((f"{corner}, mean + 3 sigma", mean + 3 * sigma))
    return values


def worst_values(row, candidates):
    """Return the candidates that lie nearest a bound of the row, all of them where several tie."""
    margins = [row.margin(value) for _, value in candidates]
    least = min(margins)
    return [
        candidate for candidate, margin in zip(candidates, margins)
        if math.isclose(margin, least, rel_tol=RELATIVE_TOLERANCE, abs_tol=ABSOLUTE_TOLERANCE)
    ]


def check_rendered(sizes, netlist):
    """Raise ReportError unless the netlist is the text that Kaolin renders from the sizes file."""
    sizes, netlist = Path(sizes), Path(netlist)
    try:
        rendered = kaolin.netlist.render(kaolin.netlist.load_sizes(sizes))
    except kaolin.netlist.SizesError as error:
        reason = str(error).removeprefix(f"{sizes}: ")
        raise ReportError(sizes, f"does not render a netlist: {reason}") from None
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ReportError(netlist, f"cannot read the netlist: {error.strerror}") from None
    if text != rendered:
        raise ReportError(
            netlist,
            f"is not the netlist that {sizes} renders, so the predictions are of another circuit; "
            "rebuild both with make views and rerun signoff",
        )


# Sizes file

def load_sizes(path, corners):
    """Return the design point and predictions of a sizes file."""
    path = Path(path)
    data = read_json(path, "sizes file")
    if not isinstance(data, dict):
        raise ReportError(path, "the sizes file is not a JSON object")
    for key in ("spec", "point", "predicted"):
        if key not in data:
            raise ReportError(path, f"the sizes file has no {key} section")
    if not isinstance(data["spec"], str) or not data["spec"]:
        raise ReportError(path, f"spec {data['spec']!r} is not a file path")
    point = read_point(path, data["point"])

    # Check each corner's predicted figures
    predicted = data["predicted"]
    if not isinstance(predicted, dict):
        raise ReportError(path, "the predicted section is not a mapping of corners")
    if not any(isinstance(values, dict) and values for values in predicted.values()):
        raise ReportError(path, "the predicted section holds no figure at any corner")
    for corner, values in predicted.items():
        if corner not in corners:
            raise ReportError(path, f"predicted corner {corner} is not a corner of the signoff run")
        if not isinstance(values, dict):
            raise ReportError(path, f"predicted.{corner} is not a mapping of figures")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReportError(path, f"predicted.{corner}.{name} is {value!r}, not a number")
    return Sizes(path, data["spec"], point, predicted)


def read_point(path, values):
    """Return the design point of a sizes file's point section."""
    try:
        model.check_keys(path, values, "point", model.VARIABLES + ("c_e",), model.VARIABLES)
    except model.PointError as error:
        raise ReportError(path, f"{error.key}: {error.reason}") from None
    numbers = {}
    for name, value in values.items():
        if name == "c_e" and value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ReportError(path, f"point.{name} is {value!r}, not a positive number in SI units")
        numbers[name] = float(value)
    return model.Point(**numbers)


# Comparison

def predicted_cell(sizes, figure, corner):
    """Return the prediction of one figure at one corner."""
    value = sizes.predicted.get(corner, {}).get(figure.predicted)
    if value is None:
        return Cell(None, f"not predicted at {corner}")
    return Cell(float(value))


def measured_cell(measurements, figure, corner):
    """Return the measurement of one figure at one corner."""
    if figure.method == NOMINAL:
        return Cell(measurements.nominal[corner][figure.measured])
    if figure.method == BENCH:
        runs = measurements.benches.get(figure.bench)
        if runs is None:
            return Cell(None, f"not measured: {measurements.bench_reasons[figure.bench]}")
        if corner not in runs:
            return Cell(None, f"not measured: no {figure.bench} run at {corner}")
        return Cell(runs[corner][figure.measured])

    # Take the sigma or the least over the mismatch samples
    values = sample_values(measurements, corner, figure.measured)
    if not values:
        return Cell(None, f"not measured: no mismatch samples at {corner}")
    if figure.method == LEAST:
        return Cell(min(values))
    if len(values) < 2:
        return Cell(None, f"not measured: one mismatch sample at {corner}")
    return Cell(statistics.stdev(values))


def compare(figure, measured, predicted):
    """Return measured over predicted, or measured minus predicted in mV, by the figure's kind."""
    word = "ratio" if figure.compare == RATIO else "difference"
    if predicted.value is None:
        return Cell(None, f"no {word}, not predicted")
    if measured.value is None:
        return Cell(None, f"no {word}, not measured")
    if figure.compare == DIFFERENCE:
        return Cell((measured.value - predicted.value) * figure.difference_scale)
    if predicted.value <= 0:
        return Cell(None, "no ratio, the prediction is not above zero")
    return Cell(measured.value / predicted.value)


# Document

def format_number(value, decimals, sign=False):
    """Return a number with a fixed count of decimals, never as -0."""
    text = f"{value:+.{decimals}f}" if sign else f"{value:.{decimals}f}"
    if float(text) == 0:
        text = f"{0:.{decimals}f}"
    return text


def figure_rows(figure, sizes, measurements, corners):
    """Return the prediction, measurement and comparison rows of one figure."""
    unit = f" ({figure.unit})" if figure.unit else ""
    predicted = [predicted_cell(sizes, figure, corner) for corner in corners]
    measured = [measured_cell(measurements, figure, corner) for corner in corners]
    compared = [compare(figure, m, p) for m, p in zip(measured, predicted)]

    # Label each row and format its cells
    measured_label = figure.measured_label or figure.measured
    if figure.compare == RATIO:
        compare_label = figure.compare_label or "measured / predicted"
        compare_text = [format_number(cell.value, 2) if cell.value is not None else cell.reason for cell in compared]
    else:
        compare_label = "measured minus predicted (mV)"
        decimals = figure.decimals if figure.difference_scale == 1 else 1
        compare_text = [
            format_number(cell.value, decimals, sign=True) if cell.value is not None else cell.reason
            for cell in compared
        ]
    return [
        [f"predicted {figure.predicted}{unit}"] + [cell_text(cell, figure.decimals) for cell in predicted],
        [f"measured {measured_label}{unit}"] + [cell_text(cell, figure.decimals) for cell in measured],
        [compare_label] + compare_text,
    ]


def cell_text(cell, decimals):
    """Return a cell's number or its reason."""
    return format_number(cell.value, decimals) if cell.value is not None else cell.reason


def list_table(caption, rows):
    """Return an RST list-table with a header row."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def heading(text, underline):
    """Return an RST heading."""
    return [text, underline * len(text), ""]


def point_rows(point):
    """Return the design point as table rows in display units."""
    rows = [["Variable", "Value"]]
    for name, label in POINT_NAMES.items():
        value = getattr(point, name)
        unit = model.VARIABLE_DISPLAY[name]
        if value is None:
            rows.append([label, "the specification's budget"])
            continue
        scale = split_unit(unit)[1] if unit else 1.0
        rows.append([label, f"{value / scale:.3g} {unit}".rstrip()])
    return rows


def sample_sentence(measurements, corners):
    """Return a sentence that says how many mismatch samples ran at which corners."""
    counts = {corner: len(measurements.samples[corner]) for corner in corners}
    sampled = [corner for corner in corners if counts[corner]]
    if not sampled:
        return "The op bench ran no mismatch samples."
    numbers = sorted(set(counts[corner] for corner in sampled))
    if len(numbers) == 1:
        text = f"The op bench ran {numbers[0]} mismatch samples at {join_words(sampled)}"
    else:
        text = "The op bench ran " + join_words([f"{counts[corner]} mismatch samples at {corner}" for corner in sampled])
    unsampled = [corner for corner in corners if not counts[corner]]
    if unsampled:
        text += f", and none at {join_words(unsampled)}"
    return text + "."


def join_words(words):
    """Return words as an English list."""
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def paragraph(text):
    """Return a paragraph wrapped for the document, and a blank line."""
    return textwrap.wrap(text, width=79, break_on_hyphens=False) + [""]


def other_names(sizes):
    """Return the predicted figures that no table compares, in the order of the sizes file."""
    names = {}
    for values in sizes.predicted.values():
        names.update(dict.fromkeys(name for name in values if name not in PREDICTED_NAMES))
    return list(names)


def render(report, sizes, measurements, netlist, out_path):
    """Return the report as RST text."""
    corners = report.corners
    digest = report.inputs[NETLIST_INPUT][:12]
    report_path = report.path.as_posix()
    sizes_path = sizes.path.as_posix()
    netlist = Path(netlist).as_posix()
    level = "at schematic level" if report_figure(report, "supply_current")[0].endswith(".schematic") else "after extraction"
    lines = [
        f".. Generated by kaolin/report.py from {report_path}, the op bench logs beside it, {sizes_path} "
        f"and {netlist}. Do not edit.",
        f".. It read a signoff report with the verdict line SIGNOFF {report.verdict}, from signoff {report.version}, "
        f"of a run that measured {NETLIST_INPUT} of sha256 {digest}.",
        "",
    ]
    lines += heading("BLH predictions and measurements", "=")
    lines += paragraph(
        "This report sets the figures that Kaolin predicts for the BLH beside the figures that the "
        "signoff benches measure, at every corner of the signoff run. Use it to see how far the sizing "
        "model lies from the simulated circuit, figure by figure."
    )
    lines += paragraph(
        f"The predictions are those of ``{sizes_path}``, which Kaolin made for ``{sizes.spec}`` at the "
        f"design point below. The measurements come from a run of "
        f"``signoff run signoff/{CONFIGURATION}.toml`` {level} on ``{netlist}`` of sha256 ``{digest}``, with the verdict "
        f"SIGNOFF {report.verdict}, under signoff {report.version}."
    )
    lines += list_table("Design point", point_rows(sizes.point))
    lines += [""]

    # Sum up the figures that the goals hold
    lines += heading("Kaolin against the benches", "-")
    lines += paragraph(
        "This table gives measured over predicted for the figures that signoff's ratio goals hold "
        "within 0.67 and 1.5 at every corner. The sections below give each prediction and measurement."
    )
    rows = [["Figure"] + corners]
    for name in SUMMARY:
        figure = next(figure for figure in FIGURES if figure.predicted == name and figure.method != SIGMA)
        label = figure.measured_label or f"op.{figure.measured}"
        rows.append([f"{label} / {name}"] + figure_rows(figure, sizes, measurements, corners)[2][1:])
    lines += list_table("Measured over predicted", rows)
    lines += [""]

    # Explain the tables and the command
    lines += heading("Reading the tables", "-")
    lines += paragraph(
        "Each figure takes three rows, its prediction, its measurement and the two compared, with a "
        "column for each corner. Currents, sigmas, ratios, gains, the source shift, K, the loop figures "
        "and the undershoots are compared as measured over predicted. Levels, headrooms and the "
        "systematic offset may lie near zero, where a ratio means little, so their rows give measured "
        "minus predicted in mV. A cell without a number says why. \"not predicted\" means that Kaolin "
        "gives no figure at that corner, and \"not measured\" means that no bench or no mismatch sample "
        "measures it there."
    )
    lines += paragraph(sample_sentence(measurements, corners))
    lines += heading("Regenerating the report", "-")
    lines += paragraph("Run signoff first, then ``make report``, which runs")
    lines += [
        ".. code-block:: console",
        "",
        f"   $ .venv/bin/python -m kaolin.report --report {report_path} --sizes {sizes_path} "
        f"--netlist {netlist} --out {Path(out_path).as_posix()}",
        "",
    ]
    lines += paragraph(
        "The generator reads the op bench logs under ``spec/op`` beside the signoff report, and checks "
        "them against the report's own figures. It stops with exit status 2 and leaves the old report "
        "in place when a file is missing or garbled, when the signoff report is of another "
        "configuration or lacks a figure, when a log disagrees with it, when the signoff run "
        "measured another netlist than the one given, or when the sizes file does not render that netlist."
    )

    # Write one table for each group
    for group in GROUPS:
        lines += heading(group.title, "-")
        lines += paragraph(group.text)
        rows = [["Figure"] + corners]
        for figure in group.figures:
            rows += figure_rows(figure, sizes, measurements, corners)
        lines += list_table(group.caption, rows)
        lines += [""]

    # List the predictions that no bench measures
    others = other_names(sizes)
    if others:
        lines += heading("Other predictions", "-")
        lines += paragraph(
            "Kaolin also predicts these figures, which no bench measures, so they stand here without a comparison."
        )
        rows = [["Figure"] + corners]
        for name in others:
            rows.append([name] + [
                f"{sizes.predicted[corner][name]:.4g}" if name in sizes.predicted.get(corner, {})
                else f"not predicted at {corner}"
                for corner in corners
            ])
        lines += list_table("Predictions without a measurement", rows)
        lines += [""]
    return "\n".join(lines).rstrip() + "\n"


# Command line

def say(text):
    """Print one progress line."""
    print(f"report: {text}", file=sys.stderr, flush=True)


def refuse(text):
    """Print an error line and return the exit status of a refused input."""
    print(f"report: error: {text}", file=sys.stderr, flush=True)
    return REFUSED


def write_whole(path, text):
    """Write a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write a hidden sibling first, so that a failed write leaves the old report
    partial = path.with_name(f".{path.name}")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def build_parser():
    """Return the parser of the report command."""
    parser = argparse.ArgumentParser(
        prog="python -m kaolin.report",
        description="Set Kaolin's predictions beside the figures of a signoff run of the BLH.",
    )
    parser.add_argument("--report", type=Path, default=DEFAULT_REPORT, metavar="FILE",
                        help=f"signoff report (default {DEFAULT_REPORT})")
    parser.add_argument("--sizes", type=Path, default=DEFAULT_SIZES, metavar="FILE",
                        help=f"sizes file with the predictions (default {DEFAULT_SIZES})")
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST, metavar="FILE",
                        help=f"netlist that the signoff run must have measured (default {DEFAULT_NETLIST})")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, metavar="FILE",
                        help=f"RST report to write (default {DEFAULT_OUT})")
    return parser


def main(argv=None):
    """Write the prediction report and return the exit status."""
    arguments = build_parser().parse_args(argv)
    try:
        say(f"reading {arguments.report}")
        report = load_report(arguments.report)
        check_netlist(report, arguments.netlist)
        say(f"reading the op bench logs beside {arguments.report}")
        measurements = load_measurements(report)
        check_figures(report, measurements)
        say(f"reading {arguments.sizes}")
        sizes = load_sizes(arguments.sizes, report.corners)
        say(f"rendering {arguments.sizes} to compare it with {arguments.netlist}")
        check_rendered(arguments.sizes, arguments.netlist)
    except ReportError as error:
        return refuse(error)

    say(f"writing {arguments.out}")
    write_whole(arguments.out, render(report, sizes, measurements, arguments.netlist, arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
