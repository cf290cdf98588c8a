"""Undershoot study"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kaolin import ngspice  # noqa: E402

CONFIG = "signoff/blh.toml"
DECKS = ROOT / "build" / "signoff" / "blh.sim.pulse" / "spec" / "pulse"
WORK = ROOT / "build" / "studies" / "undershoot"
CASES = ROOT / "tests" / "cases" / "undershoot"
SIZES = ROOT / "cells" / "blh.sizes.json"
CORNERS = ("tt", "ss_cold", "ff_hot", "cold_bcs")
COMMAND = ".venv/bin/python studies/undershoot.py"

# Runs of each corner
# Each pulse runs on the block as it is, with 2 fF more from node E to VSS,
# and with M1's drain moved from E to V_S so that nothing limits the
# discharge. The 20 mV pulse also runs with 2 fF from E to V_LP and from E to
# V_NL, which tell what M1's drain junction and gate-drain overlap take.
EXTRA_CAPACITANCE = 2e-15
RISE_WINDOW = 4e-6
WINDOW = "100u"
OPEN_WINDOW = "120u"
BAND_V = 0.5e-3
PULSES = ("single", "large")
PULSE_START = 20e-6
VECTORS = "v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e) v(xdut.v_amp)"
EXTRAS = {"c2": "extra_e", "lp": "extra_lp", "nl": "extra_nl"}
EXCERPT_STEP = 0.1e-6
EXCERPT_END = 8e-6
DIGITS = 6


class StudyError(Exception):
    """A study run that gives no usable figure."""


def signoff_decks(corners):
    """Run the pulse bench once through signoff, so that each corner's deck and cells stand in DECKS."""
    print("undershoot: signoff sim of the pulse bench at schematic level", flush=True)
    run = subprocess.run(["signoff", "sim", CONFIG, "pulse", "--schematic"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0:
        raise StudyError("signoff sim failed:\n" + run.stdout[-2000:])
    for corner in corners:
        for name in ("run.sp", "cells.spice"):
            if not (DECKS / corner / name).is_file():
                raise StudyError(f"signoff left no {name} for {corner} in {DECKS / corner}")


def control(runs):
    """Return a control section that runs each (file, charge, extra, window) from the operating point.

    extra names the capacitor that the run sets to EXTRA_CAPACITANCE, or None.
    """
    lines = [".control", "set num_threads=1", "optran 1 1 1 0 0 0", "set wr_singlescale", "set wr_vecnames"]
    for output, charge, extra, window in runs:
        lines.append(f"alterparam charge = $&charge_{charge}")
        for parameter in EXTRAS.values():
            value = f"{EXTRA_CAPACITANCE:g}" if parameter == extra else "0"
            lines.append(f"alterparam {parameter} = {value}")
        lines += ["reset", f"tran 20n {window}", f"wrdata {output} {VECTORS}"]
    return "\n".join(lines + [".endc"])


def variant(corner, cells_edit, runs):
    """Return the deck text of one variant of a corner's pulse deck."""
    deck = (DECKS / corner / "run.sp").read_text()
    cells = cells_edit((DECKS / corner / "cells.spice").read_text())
    # Hand the 20 mV charge to the control section too, which the bench's deck
    # leaves out, since the bench runs that pulse first on the parameter's default.
    parameters = "\n.param " + " ".join(f"{name}=0" for name in EXTRAS.values())
    deck = deck.replace(".include cells.spice", cells + parameters + "\n.csparam charge_single = {charge_single}")
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc")
    return deck[:start] + control(runs) + deck[end:]


def with_extra_capacitance(cells):
    """Add capacitors from E to VSS, to V_LP and to V_NL inside the blh subcircuit."""
    marker = "\n.ends blh"
    if marker not in cells:
        raise StudyError("the cells hold no .ends blh")
    added = "\nCextra E VSS {extra_e}\nCextra_lp E V_LP {extra_lp}\nCextra_nl E V_NL {extra_nl}"
    return cells.replace(marker, added + marker, 1)


def with_m1_on_v_s(cells):
    """Move M1's drain from E to V_S, as the fault m0_shorted does."""
    edited, count = re.subn(r"^XM1 E V_NL V_LP V_LP ", "XM1 V_S V_NL V_LP V_LP ", cells, flags=re.M)
    if count != 1:
        raise StudyError(f"found {count} lines for M1, not one")
    return edited


def run_corner(corner, pdk_root):
    """Run both variants of one corner and return the folder."""
    folder = WORK / corner
    limited = [(f"{pulse}_{run}.txt", pulse, EXTRAS.get(run), WINDOW) for pulse in PULSES for run in ("c0", "c2")]
    limited += [(f"single_{run}.txt", "single", EXTRAS[run], WINDOW) for run in ("lp", "nl")]
    free = [(f"{pulse}_open.txt", pulse, None, OPEN_WINDOW) for pulse in PULSES]
    print(f"undershoot: {corner}: running the limited and the open deck", flush=True)
    ngspice.run(folder / "limited", variant(corner, with_extra_capacitance, limited), pdk_root,
                outputs=[run[0] for run in limited])
    ngspice.run(folder / "open", variant(corner, lambda cells: with_extra_capacitance(with_m1_on_v_s(cells)), free),
                pdk_root, outputs=[run[0] for run in free])
    return folder


def read_wave(path):
    """Return time, SENSE, V_NL, V_LP, E and V_AMP of one wrdata file."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6:
        raise StudyError(f"{path} does not hold six columns")
    return data.T


def measure(path, settles=True):
    """Return the figures of one pulse: undershoot, drop of V_LP, shift, E's closest approach and V_NL's fall.

    A run that settles also gives its recovery, the time from the peak until
    SENSE stays within BAND_V of the baseline, and the mean rise of V_LP over
    RISE_WINDOW from the lowest SENSE.
    """
    time, sense, v_nl, v_lp, e, v_amp = read_wave(path)
    start = np.searchsorted(time, PULSE_START) - 1
    peak = start + np.argmax(sense[start:])
    lowest = peak + np.argmin(sense[peak:])
    lp_low = start + np.argmin(v_lp[start:])
    nl_low = start + np.argmin(v_nl[start:])
    figures = {
        "vfp_mv": (sense[start] - sense[lowest]) * 1e3,
        "lp_drop_mv": (v_lp[start] - v_lp[lp_low]) * 1e3,
        "shift_v": v_lp[start] - e[start],
        "e_gap_mv": np.min(v_lp[start:] - e[start:]) * 1e3,
        "nl_fall_v": v_nl[start] - v_nl[nl_low],
        "nl_low_us": (time[nl_low] - PULSE_START) * 1e6,
        "lp_low_us": (time[lp_low] - PULSE_START) * 1e6,
        "amp_swing_v": v_amp[start] - np.min(v_amp[start:]),
    }
    if settles:
        outside = np.nonzero(np.abs(sense[peak:] - sense[start]) > BAND_V)[0]
        if not len(outside) or peak + outside[-1] + 1 >= len(time):
            raise StudyError(f"{path.name}: SENSE does not settle within the band before the end of the run")
        figures["recovery_us"] = (time[peak + outside[-1] + 1] - time[peak]) * 1e6
        later = np.interp(time[lowest] + RISE_WINDOW, time, v_lp)
        figures["lp_rise_mv_per_us"] = (later - v_lp[lowest]) / RISE_WINDOW * 1e-3
    return figures


def excerpt(path):
    """Return lines of time, V_AMP and V_NL, less their rest values, every EXCERPT_STEP after the pulse start."""
    time, _, v_nl, _, _, v_amp = read_wave(path)
    start = np.searchsorted(time, PULSE_START) - 1
    lines = ["time_us v_amp_v v_nl_v"]
    for moment in np.arange(0.0, EXCERPT_END + EXCERPT_STEP / 2, EXCERPT_STEP):
        amp = np.interp(PULSE_START + moment, time, v_amp) - v_amp[start]
        nl = np.interp(PULSE_START + moment, time, v_nl) - v_nl[start]
        lines.append(f"{moment * 1e6:.2f} {amp:.6f} {nl:.6f}")
    return "\n".join(lines) + "\n"


def write_case(corner, folder):
    """Write the corner's figures as name = number lines into CASES."""
    lines = [f"* Undershoot study at {corner}, schematic level, made by {COMMAND}",
             "* on the block of tests/cases/undershoot/blh.sizes.json, a copy of the sizes file that it ran."]
    runs = [(pulse, run) for pulse in PULSES for run in ("c0", "c2", "open")] + [("single", "lp"), ("single", "nl")]
    for pulse, run in runs:
        if run == "open":
            figures = measure(folder / "open" / f"{pulse}_{run}.txt", settles=False)
        else:
            figures = measure(folder / "limited" / f"{pulse}_{run}.txt")
        lines += [f"{pulse}_{run}_{name} = {value:.{DIGITS}g}" for name, value in figures.items()]
    lines.append(f"extra_e_ff = {EXTRA_CAPACITANCE * 1e15:g}")
    (CASES / f"{corner}.txt").write_text("\n".join(lines) + "\n")
    print(f"undershoot: wrote {(CASES / f'{corner}.txt').relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the undershoot study and write its cases under tests/cases.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        signoff_decks(arguments.corners)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            folders = dict(zip(arguments.corners, pool.map(lambda corner: run_corner(corner, pdk_root), arguments.corners)))
        CASES.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(SIZES, CASES / "blh.sizes.json")
        for corner, folder in folders.items():
            write_case(corner, folder)
        if "tt" in folders:
            wave = excerpt(folders["tt"] / "limited" / "single_c0.txt")
            header = f"# V_AMP and V_NL less their rest values after the 20 mV pulse at tt, made by {COMMAND}\n"
            (CASES / "tt_single_wave.txt").write_text(header + wave)
    except (StudyError, ngspice.NgspiceError, OSError, ValueError) as error:
        print(f"undershoot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
