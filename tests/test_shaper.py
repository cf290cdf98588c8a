"""Behavioural shaper tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kaolin.figures import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Shaper parameters
H0 = 10 ** (130 / 20)
TAU = 167e-9
VBL = 1.0

# Stimulus
DC_CURRENT = 1e-9
CHARGE = 4.7e-15
PULSE_START = 1e-6

# Hand values
# The response to Q is Q*H0/tau * (t/tau)^3 * exp(-t/tau) / 6, which peaks at t = 3 tau.
PEAK_SHAPE = 27 * math.exp(-3) / 6
PEAK = CHARGE * H0 / TAU * PEAK_SHAPE
TRANSIMPEDANCE_TOLERANCE = 0.01 * H0
PEAK_TOLERANCE = 0.5e-3

FIGURES = ("dc_out_v", "out_max_v", "out_min_v")


# Checks

def check_within(name, value, target, tolerance):
    """Return a failure message unless value lies within tolerance of target."""
    if abs(value - target) <= tolerance:
        return None
    return f"{name} = {value:.6g}, expected {target:.6g} within {tolerance:.3g}"


def check_upward(name, rise, fall):
    """Return a failure message unless the largest excursion is a rise."""
    if rise > 0 and rise > fall:
        return None
    return f"{name} rises {rise:.4g} and falls {fall:.4g}, expected a rise"


def check_shaper(text):
    """Return the failures of the shaper bench output, and raise FigureError if it has no figures."""
    figures = read_figures(text, required=FIGURES)
    rise = figures["out_max_v"] - VBL
    fall = VBL - figures["out_min_v"]
    transimpedance = (figures["dc_out_v"] - VBL) / DC_CURRENT
    failures = [
        check_within("transimpedance_ohm", transimpedance, H0, TRANSIMPEDANCE_TOLERANCE),
        check_within("peak_v", rise, PEAK, PEAK_TOLERANCE),
        check_upward("excursion_v", rise, fall),
    ]
    return [failure for failure in failures if failure]


def shaper_output(dc_out_v, out_max_v, out_min_v=VBL):
    """Return bench output text with the given figures."""
    return (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        f"dc_out_v = {dc_out_v:.9e}\n"
        f"out_max_v           =  {out_max_v:.9e} at=  1.501000e-06\n"
        f"out_min_v           =  {out_min_v:.9e} at=  9.990000e-07\n"
    )


# Bench run

def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder and return its output text."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the shaper bench cannot run")

    print(f"running ngspice -b {deck.name} in {folder}")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def test_shaper_bench_meets_hand_values(tmp_path):
    shutil.copy(ROOT / "benches" / "shaper.spice", tmp_path)
    shutil.copy(CASES / "shaper.sp", tmp_path)
    (tmp_path / "stimulus.inc").write_text(
        f".param dc_current={DC_CURRENT!r} charge={CHARGE!r}"
        f" pulse_tau={TAU!r} pulse_start={PULSE_START!r}\n"
    )

    output = run_ngspice(tmp_path / "shaper.sp", tmp_path)
    print(f"hand values: transimpedance {H0:.6g} ohm, peak {PEAK:.6g} V")
    print({name: value for name, value in read_figures(output).items()})

    assert check_shaper(output) == []


# Check limits

def test_hand_peak_is_near_20_mv():
    assert PEAK == pytest.approx(19.9e-3, abs=0.05e-3)


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_transimpedance_just_inside_passes(factor):
    assert check_within("transimpedance_ohm", H0 * factor, H0, TRANSIMPEDANCE_TOLERANCE) is None


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_transimpedance_just_past_fails(factor):
    message = check_within("transimpedance_ohm", H0 * factor, H0, TRANSIMPEDANCE_TOLERANCE)
    assert message and message.startswith("transimpedance_ohm")


@pytest.mark.parametrize("offset", [0.49e-3, -0.49e-3])
def test_peak_just_inside_passes(offset):
    assert check_within("peak_v", PEAK + offset, PEAK, PEAK_TOLERANCE) is None


@pytest.mark.parametrize("offset", [0.51e-3, -0.51e-3])
def test_peak_just_past_fails(offset):
    message = check_within("peak_v", PEAK + offset, PEAK, PEAK_TOLERANCE)
    assert message and message.startswith("peak_v")


def test_not_a_number_fails():
    assert check_within("peak_v", math.nan, PEAK, PEAK_TOLERANCE)


def test_rise_passes_and_fall_fails():
    assert check_upward("excursion_v", 1e-6, 0.0) is None
    assert check_upward("excursion_v", 0.0, 1e-6)
    assert check_upward("excursion_v", 0.0, 0.0)


# Whole check on made-up outputs

def test_output_at_hand_values_passes():
    text = shaper_output(VBL + DC_CURRENT * H0, VBL + PEAK)
    assert check_shaper(text) == []


def test_output_just_past_transimpedance_fails():
    text = shaper_output(VBL + DC_CURRENT * H0 * 1.0101, VBL + PEAK)
    failures = check_shaper(text)
    assert len(failures) == 1 and failures[0].startswith("transimpedance_ohm")


def test_output_just_past_peak_fails():
    text = shaper_output(VBL + DC_CURRENT * H0, VBL + PEAK + 0.51e-3)
    failures = check_shaper(text)
    assert len(failures) == 1 and failures[0].startswith("peak_v")


def test_inverted_output_fails_on_sign_and_peak():
    text = shaper_output(VBL - DC_CURRENT * H0, VBL, VBL - PEAK)
    failures = check_shaper(text)
    assert [failure.split()[0] for failure in failures] == ["transimpedance_ohm", "peak_v", "excursion_v"]


@pytest.mark.parametrize("text", [None, ""])
def test_missing_output_fails(text):
    with pytest.raises(FigureError):
        check_shaper(text)


def test_garbled_output_fails():
    text = shaper_output(VBL + DC_CURRENT * H0, VBL + PEAK).replace("e+00 at=", "e+0O at=", 1)
    with pytest.raises(FigureError, match="out_max_v is not a number"):
        check_shaper(text)


def test_output_without_peak_fails():
    text = "\n".join(line for line in shaper_output(VBL + DC_CURRENT * H0, VBL + PEAK).splitlines()
                     if not line.startswith("out_max_v"))
    with pytest.raises(FigureError, match="missing.*out_max_v"):
        check_shaper(text)
