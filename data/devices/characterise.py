"""Device characterisation tables"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kaolin import ngspice, tables  # noqa: E402
from kaolin.equations import thermal_voltage  # noqa: E402
from kaolin.spec import SpecError, load_spec  # noqa: E402

HERE = Path(__file__).resolve().parent
SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
WORK = ROOT / "build" / "devices"
KIT = "ihp-sg13g2"
TITLE = tables.TITLE + "{spec}"

# Device grid
# The hv PCells allow 0.3 um to 10 um per finger and L from the minimum to 10 um.
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
POLARITY = {"nmos": 1, "pmos": -1}
WIDTHS = (0.3, 1.0, 4.0)
LENGTHS = {
    "nmos": ((0.45, 1), (1.0, 1), (2.0, 1), (4.0, 1), (10.0, 1), (10.0, 2), (10.0, 3)),
    "pmos": ((0.4, 1), (1.0, 1), (2.0, 1), (4.0, 1), (10.0, 1), (10.0, 2), (10.0, 3)),
}
SOURCE_BULK = (0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)
DRAIN = (0.1, 0.3, 1.0, 3.6)

# Gate sweep
# Sweep at 10 mV and keep every fifth point, which holds the tables to a few
# MB. The reader interpolates ln(I_D) by monotone cubics, and the script
# reports that interpolation's error on the points it drops.
SWEEP_STOP_V = 2.0
SWEEP_STEP_V = 0.01
KEEP_EVERY = 5

# Capacitor sizes, um
CMIM_SIZES = ((5.0, 5.0), (10.0, 10.0), (30.0, 10.0))
CMIM_FREQUENCY = 1e3
CAP_CORNER = {0.0: "typ", 0.1: "wcs", -0.1: "bcs"}

# Mismatch run
# Each deck holds many copies of one device, and agauss draws each copy
# independently, so one deck gives many samples.
MISMATCH_SHAPES = ((1.0, 1.0), (5.0, 5.0))
MISMATCH_COPIES = 100
MISMATCH_SEEDS = (1, 2)
MISMATCH_DRAIN_V = 1.0
MISMATCH_STEP_V = 0.02
MISMATCH_FIT_LOW = 1e-9
MISMATCH_FIT_FLOOR = 100.0

DEVICE_QUANTITIES = ("gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "cdd", "cjd")


class CharacteriseError(Exception):
    """A run or a result that gives no usable table."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    cap: str


@dataclass(frozen=True)
class Curve:
    index: int
    width: float
    length: float
    stack: int
    vsb: float
    vds: float


# Specification corners

def read_corners(path):
    """Return the corners of a specification with the kit's MOS and CAP sections."""
    try:
        spec = load_spec(path)
    except SpecError as error:
        raise CharacteriseError(str(error)) from None
    corners = []
    for corner in spec.corners:
        cap = next((name for spread, name in CAP_CORNER.items() if abs(corner.mim - spread) < 1e-9), None)
        if cap is None:
            raise CharacteriseError(f"{path}: corner {corner.name}: MIM spread {corner.mim:+.0%} is not one of the kit's 0, +10 % and -10 %")
        if corner.process not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {corner.name}: process {corner.process} has no hv MOS section")
        corners.append(Corner(corner.name, corner.process, corner.temperature, cap))
    return corners


# ngspice runs

def run_deck(name, text, work, pdk_root, outputs=()):
    """Run one deck in its own folder and return its folder."""
    folder = Path(work) / name
    try:
        ngspice.run(folder, text, pdk_root, outputs=outputs)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(str(error)) from None
    return folder


def raw_name(word):
    """Return a raw file's vector name in lower case, with ngspice's v() around a device quantity taken off."""
    word = word.lower()
    if word.startswith("v(@") and word.endswith(")"):
        return word[2:-1]
    return word


def read_raw(folder):
    """Return the vectors of a run's real binary raw file by lower-case name."""
    path = Path(folder) / "run.raw"
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no results, see {Path(folder) / 'run.log'}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CharacteriseError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3:
                names.append(raw_name(words[1]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if "complex" in fields.get("Flags", ""):
        raise CharacteriseError(f"{path}: complex data, not a DC sweep")
    count = int(fields.get("No. Variables", -1))
    points = int(fields.get("No. Points", -1))
    if count != len(names) or points < 1:
        raise CharacteriseError(f"{path}: the header lists {len(names)} vectors, not {count}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size != count * points:
        raise CharacteriseError(f"{path}: {values.size} numbers, not {count} vectors of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def library(pdk_root, name, section):
    """Return the .lib line of one kit model section."""
    return f".lib {Path(pdk_root) / KIT / 'libs.tech' / 'ngspice' / 'models' / name} {section}"


# Device sweep decks

def curves(device, vds):
    """Return the curves of one device and drain voltage."""
    result = []
    for width in WIDTHS:
        for length, stack in LENGTHS[device]:
            for vsb in SOURCE_BULK:
                result.append(Curve(len(result), width, length, stack, vsb, vds))
    return result


def instance(device, curve, position):
    """Return the ngspice path of one device of a curve's stack."""
    return f"n.xc{curve.index}s{position}.n{MODELS[device]}"


def sweep_deck(device, corner, vds, pdk_root):
    """Return the sweep deck of one device, corner and drain voltage."""
    sign = POLARITY[device]
    model = MODELS[device]
    lines = [
        f"* {device} sweep at {corner.name}, V_DS {vds:g} V",
        library(pdk_root, "cornerMOShv.lib", f"mos_{corner.process}"),
        f".temp {corner.temperature:g}",
        "",
        "* Tighten the tolerances for the fA currents of deep sub-threshold, but",
        "* not below abstol 1e-14, where the PSP's inner bulk nodes stop converging.",
        ".option abstol=1e-14 reltol=1e-4 vntol=1e-7",
        "",
        "* gate and bulk",
        "Vg g 0 0",
    ]
    for index, vsb in enumerate(SOURCE_BULK):
        lines.append(f"Vb{index} b{index} 0 {-sign * vsb:g}")

    lines += ["", "* curves"]
    saves = []
    for curve in curves(device, vds):
        bulk = f"b{SOURCE_BULK.index(curve.vsb)}"
        lines.append(f"Vd{curve.index} d{curve.index} 0 {sign * vds:g}")
        saves.append(f"i(vd{curve.index})")
        for position in range(1, curve.stack + 1):
            drain = f"d{curve.index}" if position == curve.stack else f"m{curve.index}_{position}"
            source = "0" if position == 1 else f"m{curve.index}_{position - 1}"
            lines.append(f"Xc{curve.index}s{position} {drain} g {source} {bulk} {model} "
                         f"w={curve.width:g}u l={curve.length:g}u ng=1")
            saves += [f"@{instance(device, curve, position)}[{name}]" for name in DEVICE_QUANTITIES]

    stop = sign * SWEEP_STOP_V
    step = sign * SWEEP_STEP_V
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(g) " + " ".join(saves[:1]),
    ]
    for start in range(1, len(saves), 20):
        lines.append("save " + " ".join(saves[start:start + 20]))
    lines += [
        f"dc Vg 0 {stop:g} {step:g}",
        "write run.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stack_small_signal(gm, gmb, gds):
    """Return the gm and gds of devices in series with common gates, bottom first.

    Each argument has one row per device and one column per sweep point. The
    bulk, the bottom source and the supply are small-signal grounds.
    """
    count, points = gm.shape
    if count == 1:
        return gm[0], gds[0]

    # Solve for the inner nodes, once with the gate driven and once the drain
    results = []
    for gate, drain in ((1.0, 0.0), (0.0, 1.0)):
        matrix = np.zeros((points, count - 1, count - 1))
        vector = np.zeros((points, count - 1))
        for k in range(count - 1):
            lower, upper = k, k + 1
            # Current of the lower device minus the upper, with node k between them
            if k > 0:
                matrix[:, k, k - 1] -= gm[lower] + gmb[lower] + gds[lower]
            matrix[:, k, k] += gds[lower]
            vector[:, k] -= gm[lower] * gate
            matrix[:, k, k] += gm[upper] + gmb[upper] + gds[upper]
            if upper < count - 1:
                matrix[:, k, k + 1] -= gds[upper]
            else:
                vector[:, k] += gds[upper] * drain
            vector[:, k] += gm[upper] * gate
        nodes = np.linalg.solve(matrix, vector[..., None])[..., 0]
        source = nodes[:, -1]
        top = count - 1
        current = gm[top] * (gate - source) - gmb[top] * source + gds[top] * (drain - source)
        results.append(current)
    return results[0], results[1]


def sweep_rows(device, corner, vds, vectors):
    """Return the table rows and the held-out interpolation errors of one sweep."""
    sign = POLARITY[device]
    thermal = thermal_voltage(corner.temperature)
    vgs = sign * vectors["v(g)"]
    rows = []
    errors = []
    for curve in curves(device, vds):
        current = -sign * vectors[f"i(vd{curve.index})"]
        quantities = {}
        for name in DEVICE_QUANTITIES:
            quantities[name] = np.array([vectors[f"@{instance(device, curve, position)}[{name}]"]
                                         for position in range(1, curve.stack + 1)])
        gm, gds = stack_small_signal(np.abs(quantities["gm"]), np.abs(quantities["gmb"]), np.abs(quantities["gds"]))
        gate = quantities["cgg"] + quantities["cgsol"] + quantities["cgdol"] + quantities["lp_cgbov"]
        cgg = np.abs(gate).sum(axis=0)
        cdd = np.abs(quantities["cdd"][-1] + quantities["cgdol"][-1] + quantities["cjd"][-1])
        cgd = np.abs(quantities["cgdol"][-1])

        label = f"{device} {corner.name} W {curve.width:g} L {curve.length:g} x{curve.stack} V_SB {curve.vsb:g} V_DS {vds:g}"
        if np.any(current <= 0):
            raise CharacteriseError(f"{label}: the drain current is not positive over the sweep")
        id_per_w = current / curve.width
        gm_id = gm / current
        errors.append(held_out_error(vgs, id_per_w))

        keep = slice(None, None, KEEP_EVERY)
        for values in zip(vgs[keep], id_per_w[keep], gm_id[keep], (gds / current)[keep],
                          (1 / (thermal * gm_id))[keep], (cgg / curve.width)[keep], (cdd / curve.width)[keep],
                          (cgd / curve.width)[keep]):
            rows.append((curve.width, curve.length, curve.stack, curve.vsb, vds) + tuple(values))
    return rows, max(errors)


def held_out_error(vgs, current):
    """Return the largest relative current error of the reader's interpolation over the dropped points."""
    kept_v = vgs[::KEEP_EVERY]
    kept_log = np.log(current[::KEEP_EVERY])
    inside = vgs <= kept_v[-1]
    estimate = np.exp(PchipInterpolator(kept_v, kept_log)(vgs[inside]))
    return float(np.max(np.abs(estimate / current[inside] - 1)))


def format_device(rows, device, corner, spec):
    """Return the text of one device table."""
    lines = [
        TITLE.format(spec=spec),
        f"# {device} ({MODELS[device]}) at {corner.name}: process {corner.process}, {corner.temperature:g} C. "
        f"Magnitudes for pMOS. Stack is the number of devices in series with common gates.",
        ",".join(tables.DEVICE_HEADER),
    ]
    for row in rows:
        w, l, stack, vsb, vds, vgs, *values = row
        lines.append(f"{w:g},{l:g},{stack:d},{vsb:g},{vds:g},{vgs:.3f}," + ",".join(f"{value:.5g}" for value in values))
    return "\n".join(lines) + "\n"


# MIM capacitor

def cmim_deck(corner, pdk_root):
    """Return the AC deck of the capacitor sizes at one corner."""
    lines = [
        f"* cap_cmim at {corner.name}",
        library(pdk_root, "cornerCAP.lib", f"cap_{corner.cap}"),
        f".temp {corner.temperature:g}",
    ]
    for index, (width, length) in enumerate(CMIM_SIZES):
        lines.append(f"V{index} p{index} 0 dc 0 ac 1")
        lines.append(f"XC{index} p{index} 0 cap_cmim w={width:g}u l={length:g}u")
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CMIM_FREQUENCY:g} {CMIM_FREQUENCY:g}",
    ]
    for index in range(len(CMIM_SIZES)):
        lines.append(f"let c{index} = -imag(i(v{index})) / (2 * pi * {CMIM_FREQUENCY:g})")
    lines += [
        "echo cmim " + " ".join(f"$&c{index}" for index in range(len(CMIM_SIZES))),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_cmim(log, corner):
    """Return the capacitance per area and per perimeter from the printed capacitances."""
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith("cmim ")]
    if len(lines) != 1 or len(lines[0]) != len(CMIM_SIZES):
        raise CharacteriseError(f"cmim {corner.name}: the log holds no line of {len(CMIM_SIZES)} capacitances")
    try:
        capacitance = [float(word) for word in lines[0]]
    except ValueError:
        raise CharacteriseError(f"cmim {corner.name}: {' '.join(lines[0])!r} are not numbers") from None
    areas = np.array([width * length for width, length in CMIM_SIZES])
    perimeters = np.array([2 * (width + length) for width, length in CMIM_SIZES])
    solution, residual, *_ = np.linalg.lstsq(np.column_stack([areas, perimeters]), np.array(capacitance), rcond=None)
    fitted = areas * solution[0] + perimeters * solution[1]
    if np.max(np.abs(fitted / capacitance - 1)) > 1e-3 or solution[0] <= 0:
        raise CharacteriseError(f"cmim {corner.name}: area and perimeter do not fit {capacitance}")
    return float(solution[0]), float(solution[1])


def format_cmim(corners, fitted, kept, spec):
    """Return the text of the capacitor table, one row a corner in the specification's order."""
    lines = [TITLE.format(spec=spec), "# cap_cmim fitted over " + ", ".join(f"{w:g} x {l:g} um" for w, l in CMIM_SIZES)
             + f" by AC at {CMIM_FREQUENCY:g} Hz", ",".join(tables.CMIM_HEADER)]
    for corner in corners:
        if corner.name in fitted:
            area, perimeter = fitted[corner.name]
            lines.append(f"{corner.name},{area:.6g},{perimeter:.6g}")
        elif corner.name in kept:
            lines.append(kept[corner.name])
        else:
            raise CharacteriseError(f"cmim: no capacitance of corner {corner.name}")
    return "\n".join(lines) + "\n"


def kept_cmim_rows(path, corners, chosen):
    """Return the capacitor lines of the corners that a run leaves out, taken from the table in place."""
    names = {corner.name for corner in chosen}
    left_out = [corner.name for corner in corners if corner.name not in names]
    if not left_out:
        return {}
    try:
        rows = tables.read_csv(path, tables.CMIM_HEADER)
    except tables.TableError as error:
        raise CharacteriseError(f"{error}; run every corner to write it again") from None
    lines = {}
    for number, words in rows:
        try:
            tables.numbers(path, number, words[1:])
        except tables.TableError as error:
            raise CharacteriseError(str(error)) from None
        if words[0] in lines:
            raise CharacteriseError(f"{path}: line {number}: corner {words[0]} is given twice")
        lines[words[0]] = ",".join(words)
    missing = [name for name in left_out if name not in lines]
    if missing:
        raise CharacteriseError(f"{path}: no row of {', '.join(missing)}, which this run leaves out; run it too")
    return {name: lines[name] for name in left_out}


# Mismatch

def mismatch_deck(device, shape, seed, pdk_root, mismatch=True):
    """Return the gate sweep of many copies of one device with or without mismatch."""
    sign = POLARITY[device]
    width, length = shape
    copies = MISMATCH_COPIES if mismatch else 1
    section = "mos_tt_mismatch" if mismatch else "mos_tt"
    lines = [
        f"* {device} mismatch, W {width:g} L {length:g}, seed {seed}",
        library(pdk_root, "cornerMOShv.lib", section),
        ".temp 27",
        f".option seed={seed} abstol=1e-14 reltol=1e-4 vntol=1e-7",
        "Vg g 0 0",
    ]
    for index in range(copies):
        lines.append(f"Vd{index} d{index} 0 {sign * MISMATCH_DRAIN_V:g}")
        lines.append(f"X{index} d{index} g 0 0 {MODELS[device]} w={width:g}u l={length:g}u ng=1")
    saves = [f"i(vd{index})" for index in range(copies)]
    if not mismatch:
        saves.append(f"@n.x0.n{MODELS[device]}[gm]")
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for start in range(0, len(saves), 20):
        lines.append("save " + " ".join(saves[start:start + 20]))
    lines += [
        f"dc Vg 0 {sign * SWEEP_STOP_V:g} {sign * MISMATCH_STEP_V:g}",
        "write run.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_sample_shifts(nominal, samples):
    """Return the threshold shifts and relative beta shifts of the sampled copies.

    Each copy follows ln I = ln I_nom - (gm/I) dV_T + dbeta/beta, fitted by
    least squares over the sweep points above the leakage floor.
    """
    current, gm = nominal
    use = (current > MISMATCH_FIT_LOW) & (current > MISMATCH_FIT_FLOOR * current[0])
    if np.count_nonzero(use) < 10:
        raise CharacteriseError("too few sweep points above the leakage floor for the mismatch fit")
    basis = np.column_stack([-gm[use] / current[use], np.ones(np.count_nonzero(use))])
    logs = np.log(samples[:, use] / current[use])
    solution, *_ = np.linalg.lstsq(basis, logs.T, rcond=None)
    return solution[0], solution[1]


def fit_pelgrom(areas, sigmas):
    """Return the Pelgrom coefficient sigma*sqrt(area) fitted over areas, and the area exponent."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    inverse_root = 1 / np.sqrt(areas)
    coefficient = float(np.sum(sigmas * inverse_root) / np.sum(inverse_root ** 2))
    exponent = float(np.polyfit(np.log(areas), np.log(sigmas), 1)[0])
    return coefficient, exponent


# Jobs

def shown(path):
    """Return path relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_all(corners, arguments, chosen=None):
    """Run every deck of the chosen corners in parallel and write the tables.

    The capacitor table keeps one row for each corner of the specification,
    in its order, and takes the rows of the corners left out from the table
    in place.
    """
    work = Path(arguments.work)
    output = Path(arguments.output)
    spec = shown(arguments.spec)
    pdk_root = arguments.pdk_root
    chosen = corners if chosen is None else chosen
    kept = kept_cmim_rows(output / "cmim.csv", corners, chosen)

    # List the decks
    jobs = {}
    for corner in chosen:
        for device in MODELS:
            for vds in DRAIN:
                jobs[("sweep", device, corner.name, vds)] = (f"{device}_{corner.name}_vds{vds:g}", sweep_deck(device, corner, vds, pdk_root))
        jobs[("cmim", corner.name)] = (f"cmim_{corner.name}", cmim_deck(corner, pdk_root))
    if not arguments.no_mismatch:
        for device in MODELS:
            for shape in MISMATCH_SHAPES:
                name = f"mismatch_{device}_w{shape[0]:g}_l{shape[1]:g}"
                jobs[("nominal", device, shape)] = (f"{name}_nominal", mismatch_deck(device, shape, 0, pdk_root, mismatch=False))
                for seed in MISMATCH_SEEDS:
                    jobs[("mismatch", device, shape, seed)] = (f"{name}_seed{seed}", mismatch_deck(device, shape, seed, pdk_root))

    # Run them
    started = time.monotonic()
    print(f"running {len(jobs)} ngspice decks, {arguments.jobs} at a time, in {shown(work)}", flush=True)

    def job(key):
        name, text = jobs[key]
        begun = time.monotonic()
        raw = run_deck(name, text, work, pdk_root, outputs=() if key[0] == "cmim" else ("run.raw",))
        print(f"  {name}: {time.monotonic() - begun:.1f} s", flush=True)
        return raw

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(job, key) for key in jobs}
        raws = {key: future.result() for key, future in futures.items()}
    print(f"ngspice runs took {time.monotonic() - started:.0f} s", flush=True)

    # Write the device tables
    output.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        for device in MODELS:
            rows = []
            worst = 0.0
            for vds in DRAIN:
                part, error = sweep_rows(device, corner, vds, read_raw(raws[("sweep", device, corner.name, vds)]))
                rows += part
                worst = max(worst, error)
            path = output / f"{device}_{corner.name}.csv"
            path.write_text(format_device(rows, device, corner, spec))
            print(f"wrote {shown(path)}: {len(rows)} rows, {path.stat().st_size / 1e6:.2f} MB, "
                  f"largest current error of interpolation on the dropped points {worst:.2%}", flush=True)

    # Write the capacitor table
    fitted = {}
    for corner in chosen:
        fitted[corner.name] = fit_cmim((raws[("cmim", corner.name)] / "run.log").read_text(), corner)
        area, perimeter = fitted[corner.name]
        print(f"cmim {corner.name} (cap_{corner.cap}): {area * 1e15:.4f} fF/um2, {perimeter * 1e18:.2f} aF/um", flush=True)
    path = output / "cmim.csv"
    path.write_text(format_cmim(corners, fitted, kept, spec))
    print(f"wrote {shown(path)}")

    if arguments.no_mismatch:
        return

    # Fit the mismatch coefficients
    lines = [TITLE.format(spec=spec),
             f"# tt, 27 C, V_DS {MISMATCH_DRAIN_V:g} V, {MISMATCH_COPIES} copies per deck, seeds "
             + " and ".join(str(seed) for seed in MISMATCH_SEEDS) + ", W x L "
             + " and ".join(f"{w:g} x {l:g} um" for w, l in MISMATCH_SHAPES),
             ",".join(tables.MISMATCH_HEADER)]
    for device in MODELS:
        sigma_vt = []
        sigma_beta = []
        areas = []
        for shape in MISMATCH_SHAPES:
            nominal_vectors = read_raw(raws[("nominal", device, shape)])
            sign = POLARITY[device]
            nominal = (-sign * nominal_vectors["i(vd0)"], np.abs(nominal_vectors[f"@n.x0.n{MODELS[device]}[gm]"]))
            shifts_vt = []
            shifts_beta = []
            for seed in MISMATCH_SEEDS:
                vectors = read_raw(raws[("mismatch", device, shape, seed)])
                samples = np.array([-sign * vectors[f"i(vd{index})"] for index in range(MISMATCH_COPIES)])
                vt, beta = fit_sample_shifts(nominal, samples)
                shifts_vt.append(vt)
                shifts_beta.append(beta)
            shifts_vt = np.concatenate(shifts_vt)
            shifts_beta = np.concatenate(shifts_beta)
            if len(np.unique(np.round(shifts_vt, 12))) < len(shifts_vt) // 2:
                raise CharacteriseError(f"mismatch {device}: the copies repeat one draw, so mismatch is not switched on per copy")
            areas.append(shape[0] * shape[1])
            sigma_vt.append(float(np.std(shifts_vt, ddof=1)))
            sigma_beta.append(float(np.std(shifts_beta, ddof=1)))
            print(f"mismatch {device} {shape[0]:g} x {shape[1]:g} um: sigma V_T {sigma_vt[-1] * 1e3:.3f} mV, "
                  f"sigma beta {sigma_beta[-1]:.4%} over {len(shifts_vt)} samples", flush=True)
        a_vt, exponent = fit_pelgrom(areas, sigma_vt)
        a_beta, _ = fit_pelgrom(areas, sigma_beta)
        print(f"mismatch {device}: A_VT {a_vt * 1e3:.3f} mV um, A_beta {a_beta:.4%} um, "
              f"sigma V_T goes as area to the power {exponent:.3f}", flush=True)
        lines.append(f"{device},{a_vt:.5g},{a_beta:.5g},{MISMATCH_COPIES * len(MISMATCH_SEEDS)},"
                     + " ".join(f"{area:g}" for area in areas) + f",{exponent:.4f}")
    path = output / "mismatch.csv"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {shown(path)}")


def main(argv=None):
    """Characterise the hv devices and the MIM capacitor at every corner of the specification."""
    parser = argparse.ArgumentParser(description="Characterisation tables of the kit's hv MOS devices and cap_cmim")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at a time (default the core count, %(default)s)")
    parser.add_argument("--spec", default=SPEC, help="specification file (default %(default)s)")
    parser.add_argument("--corners", nargs="+", help="corners to run (default all of the specification); cmim.csv keeps the rows of the others")
    parser.add_argument("--no-mismatch", action="store_true", help="skip the mismatch run and keep mismatch.csv")
    parser.add_argument("--output", default=HERE, help="table folder (default %(default)s)")
    parser.add_argument("--work", default=WORK, help="folder for the decks and logs (default %(default)s)")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"), help="PDK root (default %(default)s)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        corners = read_corners(arguments.spec)
        chosen = corners
        if arguments.corners:
            unknown = sorted(set(arguments.corners) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError(f"{arguments.spec}: no corner " + ", ".join(unknown))
            chosen = [corner for corner in corners if corner.name in arguments.corners]
        run_all(corners, arguments, chosen)
    except CharacteriseError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
