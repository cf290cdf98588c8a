"""Loop gain measurement tests"""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import FigureError, read_figures  # noqa: E402
from loopgain import HEADER, crossings, loop_figures, main, read_sweep, sweep_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"

# Sweep of the bench, 1 mHz to 100 MHz at 200 points per decade
POINTS_PER_DECADE = 200
FREQUENCIES = [10 ** (-3 + index / POINTS_PER_DECADE) for index in range(11 * POINTS_PER_DECADE + 1)]


def poles(gain, *pole_frequencies):
    """Return a loop gain function with a DC gain and real poles in Hz."""
    def loop(frequency):
        value = complex(gain)
        for pole in pole_frequencies:
            value /= 1 + 1j * frequency / pole
        return value
    return loop


def two_pole_margin(margin_deg, unity_hz=10e3, dominant_hz=10.0):
    """Return a two-pole loop that crosses unity at unity_hz with the given phase margin."""
    second_lag = math.radians(180.0 - margin_deg) - math.atan(unity_hz / dominant_hz)
    second_hz = unity_hz / math.tan(second_lag)
    gain = math.hypot(1, unity_hz / dominant_hz) * math.hypot(1, unity_hz / second_hz)
    return poles(gain, dominant_hz, second_hz)


def write_sweep(path, loop, check=None, frequencies=FREQUENCIES):
    """Write a wrdata file of the bench's columns, with the check loop equal to the probe loop unless given."""
    check = check or loop
    lines = [" " + " ".join(HEADER)]
    for frequency in frequencies:
        tian, other = loop(frequency), check(frequency)
        lines.append(f" {frequency:.10e} {tian.real:.10e} {tian.imag:.10e} {other.real:.10e} {other.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(loop, frequencies=FREQUENCIES):
    """Return the probe loop's figures of a loop gain function."""
    return loop_figures(frequencies, [loop(frequency) for frequency in frequencies])


# Hand-computed loops

def test_two_pole_loop_matches_the_hand_margin():
    # Poles at 10 Hz and 10 kHz, DC gain sqrt(2)*sqrt(1 + 1000^2) = 1414.2143,
    # so |T| is 1 at 10 kHz and the margin is 180 - atan(1000) - 45 = 45.0573 deg.
    print("two-pole loop, hand margin 45.0573 deg at 10 kHz")
    margin, unity_khz, gain_db = figures_of(poles(1414.2143, 10.0, 10e3))
    assert margin == pytest.approx(45.0573, abs=0.005)
    assert unity_khz == pytest.approx(10.0, rel=1e-4)
    assert gain_db == pytest.approx(63.0103, abs=1e-3)


def test_one_pole_loop_has_ninety_degrees():
    # DC gain 1000 and one pole at 10 Hz cross unity at 10 * sqrt(1000^2 - 1) Hz, 9.99999 kHz.
    margin, unity_khz, gain_db = figures_of(poles(1000.0, 10.0))
    assert margin == pytest.approx(90.0 + math.degrees(math.atan(1 / 999.9995)), abs=0.005)
    assert unity_khz == pytest.approx(9.999995, rel=1e-4)
    assert gain_db == pytest.approx(60.0, abs=1e-3)


# Margins just past the 60 deg limit

@pytest.mark.parametrize("target", [59.95, 60.05])
def test_margin_just_past_the_limit_lands_on_its_side(target):
    print(f"two-pole loop with a margin of {target} deg")
    margin, unity_khz, _ = figures_of(two_pole_margin(target))
    assert margin == pytest.approx(target, abs=0.005)
    assert (margin >= 60) == (target >= 60)
    assert unity_khz == pytest.approx(10.0, rel=1e-4)


# Phase wrapped across 180 deg

def test_margin_below_zero_reads_past_the_wrap():
    # Three poles at 1 kHz lag 190 deg where tan(190/3 deg) = 1.99004 times the pole frequency.
    # The raw angle there reads +170 deg, and the margin is -10 deg.
    ratio = math.tan(math.radians(190.0 / 3))
    loop = poles((1 + ratio**2) ** 1.5, 1e3, 1e3, 1e3)
    assert math.degrees(cmath.phase(loop(ratio * 1e3))) == pytest.approx(170.0, abs=1e-6)
    margin, unity_khz, _ = figures_of(loop)
    assert margin == pytest.approx(-10.0, abs=0.005)
    assert unity_khz == pytest.approx(ratio, rel=1e-4)


def test_wrap_above_the_crossing_leaves_the_margin():
    # Three poles at 1 kHz lag 160 deg at tan(160/3 deg) = 1.34163 kHz, and pass -180 deg above it.
    ratio = math.tan(math.radians(160.0 / 3))
    margin, unity_khz, _ = figures_of(poles((1 + ratio**2) ** 1.5, 1e3, 1e3, 1e3))
    assert margin == pytest.approx(20.0, abs=0.005)
    assert unity_khz == pytest.approx(ratio, rel=1e-4)


def test_fast_phase_far_below_unity_is_ignored():
    # A notch at 1 MHz, 100 dB below unity, turns the phase by 180 deg within one step.
    base = poles(1414.2143, 10.0, 10e3)

    def loop(frequency):
        return base(frequency) * (1 - frequency**2 / 1e12 + 1e-9j * frequency / 1e6)

    margin, _, _ = figures_of(loop)
    assert margin == pytest.approx(45.0573, abs=0.01)


# Gain that never crosses unity

@pytest.mark.parametrize("gain, message", [(0.5, "never crosses"), (1e12, "still")])
def test_loop_that_never_crosses_unity_fails(tmp_path, monkeypatch, capsys, gain, message):
    print(f"one-pole loop of DC gain {gain:g}, which never crosses unity in the sweep")
    loop = poles(gain, 10.0)
    with pytest.raises(FigureError, match=message):
        figures_of(loop)
    write_sweep(tmp_path / "loop_ac.txt", loop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert main() == 1
    assert capsys.readouterr().out == ""


def test_positive_feedback_fails():
    with pytest.raises(FigureError, match="not negative feedback"):
        figures_of(poles(-1414.2143, 10.0, 10e3))


def test_zero_gain_fails():
    base = poles(1414.2143, 10.0, 10e3)
    with pytest.raises(FigureError, match="zero at"):
        figures_of(lambda frequency: 0j if frequency == FREQUENCIES[5] else base(frequency))


def test_coarse_sweep_fails():
    # Ten points over eleven decades step the phase by about 90 deg near the second pole.
    coarse = [10 ** (-3 + index * 11 / 9) for index in range(10)]
    with pytest.raises(FigureError, match="too coarse"):
        figures_of(poles(1414.2143, 10.0, 10e3, 30e3), frequencies=coarse)


# Several crossings, where the least margin is taken

def bumped_loop(first_margin, last_margin):
    """Return a loop that crosses unity down at 1 kHz, up at 3 kHz and down at 10 kHz.

    The gain in dB is piecewise linear in log frequency and the phase is set
    so that the margins at 1 kHz and 10 kHz are the given ones, and 80 deg at 3 kHz.
    """
    low, middle, high = math.log10(1e3), math.log10(3e3), math.log10(10e3)
    phase_points = [(-3.0, 0.0), (low, first_margin - 180), (middle, -100.0), (high, last_margin - 180), (8.0, -270.0)]

    def decibels(x):
        if x <= low:
            return -20.0 * (x - low)
        if x <= (low + middle) / 2:
            return -20.0 * (x - low)
        if x <= middle:
            return 20.0 * (x - middle)
        if x <= (middle + high) / 2:
            return 20.0 * (x - middle)
        return -20.0 * (x - high)

    def phase(x):
        for (x0, p0), (x1, p1) in zip(phase_points, phase_points[1:]):
            if x <= x1:
                return p0 + (p1 - p0) * (x - x0) / (x1 - x0)
        return phase_points[-1][1]

    def loop(frequency):
        x = math.log10(frequency)
        return 10 ** (decibels(x) / 20) * cmath.exp(1j * math.radians(phase(x)))

    return loop


def test_bumped_loop_has_three_crossings():
    found = crossings(FREQUENCIES, [bumped_loop(50.0, 70.0)(frequency) for frequency in FREQUENCIES])
    assert [round(frequency) for frequency, _ in found] == [1000, 3000, 10000]
    # The phase bends at 3 kHz, between two points of the sweep, so that margin reads 0.1 deg low.
    assert [180 + phase for _, phase in found] == pytest.approx([50.0, 80.0, 70.0], abs=0.2)


@pytest.mark.parametrize("first, last, unity_khz, margin", [(50.0, 70.0, 1.0, 50.0), (70.0, 50.0, 10.0, 50.0)])
def test_least_margin_is_taken_in_either_order(first, last, unity_khz, margin):
    print(f"crossings at 1 kHz and 10 kHz with margins {first} and {last} deg")
    found_margin, found_khz, _ = figures_of(bumped_loop(first, last))
    assert found_margin == pytest.approx(margin, abs=1e-3)
    assert found_khz == pytest.approx(unity_khz, rel=1e-4)


def test_equal_margins_take_the_lower_frequency():
    found_margin, found_khz, _ = figures_of(bumped_loop(60.0, 60.0))
    assert found_margin == pytest.approx(60.0, abs=1e-3)
    assert found_khz == pytest.approx(1.0, rel=1e-4)


# Bench output

def test_bench_output_at_tt_gives_both_loops():
    print("reading the tt bench output, every tenth point")
    figures = sweep_figures(CASES / "tt_loop_ac.txt")
    assert figures["pm_deg"] == pytest.approx(79.21, abs=0.02)
    assert figures["ugf_khz"] == pytest.approx(14.38, abs=0.01)
    assert figures["gain_db"] == pytest.approx(51.363, abs=1e-3)
    for probe, check in [("pm_deg", "pm_check_deg"), ("ugf_khz", "ugf_check_khz"), ("gain_db", "gain_check_db")]:
        assert figures[check] == pytest.approx(figures[probe], rel=1e-5)


def test_check_loop_is_measured_apart(tmp_path):
    path = write_sweep(tmp_path / "loop_ac.txt", two_pole_margin(70.0), check=two_pole_margin(50.0))
    figures = sweep_figures(path)
    assert figures["pm_deg"] == pytest.approx(70.0, abs=0.005)
    assert figures["pm_check_deg"] == pytest.approx(50.0, abs=0.005)


def test_broken_check_loop_fails(tmp_path):
    path = write_sweep(tmp_path / "loop_ac.txt", two_pole_margin(70.0), check=poles(0.5, 10.0))
    with pytest.raises(FigureError, match="t_check"):
        sweep_figures(path)


# Broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no ac data"):
        read_sweep(tmp_path / "loop_ac.txt")


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "line 4 is not 5 numbers"),
    ("short_row.txt", "line 5 is not 5 numbers"),
    ("no_header.txt", "does not begin with the columns"),
    ("swapped_header.txt", "does not begin with the columns"),
])
def test_broken_file_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(FigureError, match=message):
        read_sweep(CASES / case)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop_ac.txt"
    path.write_text("")
    with pytest.raises(FigureError, match="nothing"):
        read_sweep(path)


def test_single_frequency_fails(tmp_path):
    path = write_sweep(tmp_path / "loop_ac.txt", poles(1000.0, 10.0), frequencies=[1.0])
    with pytest.raises(FigureError, match="fewer than two"):
        read_sweep(path)


def test_falling_frequency_fails(tmp_path):
    path = write_sweep(tmp_path / "loop_ac.txt", poles(1000.0, 10.0), frequencies=[1.0, 3.0, 2.0])
    with pytest.raises(FigureError, match="do not rise"):
        read_sweep(path)


def test_nan_value_fails(tmp_path):
    path = write_sweep(tmp_path / "loop_ac.txt", poles(1000.0, 10.0), frequencies=[1.0, 2.0, 3.0])
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[1] = "nan"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="line 3 is not 5 numbers"):
        read_sweep(path)


# Command line

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "loop_ac.txt", poles(1414.2143, 10.0, 10e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "pm_deg", "ugf_khz", "gain_db", "pm_check_deg", "ugf_check_khz", "gain_check_db"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(45.0573, abs=0.005)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_main_with_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert capsys.readouterr().out == ""


# Probe formula of the bench on a hand-calculated loop

def test_bench_probe_formula_gives_the_hand_return_ratio(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the probe check cannot run")

    # Put the bench's own loop-gain line into the check deck
    lines = [line for line in (ROOT / "benches" / "loop.sp").read_text().splitlines() if line.startswith("let t_tian =")]
    assert len(lines) == 1, "benches/loop.sp must hold one line that defines t_tian"
    deck = (CASES / "probe_check.sp").read_text()
    assert "BENCH_LOOP_GAIN_LINE" in deck
    (tmp_path / "probe_check.sp").write_text(deck.replace("BENCH_LOOP_GAIN_LINE", lines[0]))

    # Run it and compare with the hand values
    print(f"running ngspice -b probe_check.sp with {lines[0]!r}")
    result = subprocess.run(
        ["ngspice", "-b", "probe_check.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice exited {result.returncode}:\n{result.stderr[-2000:]}")
    figures = read_figures(result.stdout, required=[
        "tian_low", "current_low", "hand_low", "tian_mag", "tian_phase", "hand_mag", "hand_phase",
    ])
    print(figures)
    assert figures["hand_low"] == pytest.approx(50, rel=1e-3)
    assert figures["tian_low"] == pytest.approx(figures["hand_low"], rel=1e-3)
    assert figures["tian_mag"] == pytest.approx(figures["hand_mag"], rel=1e-3)
    assert figures["tian_phase"] == pytest.approx(figures["hand_phase"], abs=1e-3)

    # Show that current injection alone reads about twice the return ratio here
    assert figures["current_low"] == pytest.approx(101, rel=1e-2)
