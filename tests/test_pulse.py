"""Pulse response measurement tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import FigureError  # noqa: E402
from pulse import Wave, main, nl_slew, pulse_figures, read_wave, response, undershoot  # noqa: E402

SOURCE_CASES = ROOT / "tests" / "cases" / "pulse"
START = 20e-6
NAMES = ["vfp_mv", "vfp_large_mv", "recovery_us", "peak_mv", "peak_ratio", "peak_large_mv", "nl_slew_v_per_us"]

# Bounds of the project row pulse_peak on the peak over the shaper alone's
PEAK_RATIO_LIMITS = (0.98, 1.02)


@pytest.fixture
def cases(tmp_path):
    """Copy the cases, each deck output laid out as signoff's run.log, since the project ignores *.log files."""
    folder = tmp_path / "cases"
    shutil.copytree(SOURCE_CASES, folder)
    for text in folder.glob("*/deck_output.txt"):
        text.rename(text.with_name("run.log"))
    return folder


def figures_of(cases, name):
    print(f"reading case {name}")
    return pulse_figures(cases / name)


# Known figures

def test_known_waveform_gives_its_figures(cases):
    figures = figures_of(cases, "known")
    assert list(figures) == NAMES
    assert figures["vfp_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vfp_large_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(14.5, abs=1e-6)
    assert figures["peak_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["peak_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["peak_large_mv"] == pytest.approx(1000.0, abs=1e-6)
    assert figures["nl_slew_v_per_us"] == pytest.approx(0.08, rel=1e-6)


# Limits

def test_just_past_each_limit(cases):
    figures = figures_of(cases, "past_limits")
    assert figures["vfp_mv"] == pytest.approx(5.01, abs=1e-6) and figures["vfp_mv"] > 5
    assert figures["vfp_large_mv"] == pytest.approx(5.01, abs=1e-6) and figures["vfp_large_mv"] > 5
    assert figures["recovery_us"] == pytest.approx(50.1, abs=1e-6) and figures["recovery_us"] > 50
    assert figures["nl_slew_v_per_us"] == pytest.approx(0.1762, rel=1e-6) and figures["nl_slew_v_per_us"] > 0.176


def test_just_inside_each_limit(cases):
    figures = figures_of(cases, "inside_limits")
    assert figures["vfp_mv"] == pytest.approx(4.99, abs=1e-6) and figures["vfp_mv"] < 5
    assert figures["vfp_large_mv"] == pytest.approx(4.99, abs=1e-6) and figures["vfp_large_mv"] < 5
    assert figures["recovery_us"] == pytest.approx(49.9, abs=1e-6) and figures["recovery_us"] < 50
    assert figures["nl_slew_v_per_us"] == pytest.approx(0.1758, rel=1e-6) and figures["nl_slew_v_per_us"] < 0.176


def write_deck_output(folder, **figures):
    """Replace the deck output of a case folder with the given figures."""
    lines = [f"{name} = {value:.10e}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("ratio, inside", [(0.9799, False), (0.9801, True), (1.0199, True), (1.0201, False)])
def test_peak_ratio_just_inside_and_past_each_bound(cases, ratio, inside):
    # The known case peaks at 20 mV, so a shaper peak of 20/ratio gives that ratio
    folder = cases / "known"
    write_deck_output(folder, pulse_start_us=20.0, window_end_us=520.0, shaper_peak_mv=20.0 / ratio)
    figures = figures_of(cases, "known")
    assert figures["peak_ratio"] == pytest.approx(ratio, rel=1e-9)
    low, high = PEAK_RATIO_LIMITS
    assert (low <= figures["peak_ratio"] <= high) == inside


def test_missing_window_end_fails(cases):
    write_deck_output(cases / "known", pulse_start_us=20.0, shaper_peak_mv=20.0)
    with pytest.raises(FigureError, match="window_end_us"):
        figures_of(cases, "known")


def test_missing_shaper_peak_fails(cases):
    write_deck_output(cases / "known", pulse_start_us=20.0, window_end_us=520.0)
    with pytest.raises(FigureError, match="shaper_peak_mv"):
        figures_of(cases, "known")


def test_shaper_peak_that_is_not_positive_fails(cases):
    write_deck_output(cases / "known", pulse_start_us=20.0, window_end_us=520.0, shaper_peak_mv=0.0)
    with pytest.raises(FigureError, match="not above its rest level"):
        figures_of(cases, "known")


def test_waveform_cut_short_of_the_window_fails(cases):
    write_deck_output(cases / "known", pulse_start_us=20.0, window_end_us=600.0, shaper_peak_mv=20.0)
    with pytest.raises(FigureError, match="before the window's end"):
        figures_of(cases, "known")


# Recovery

def test_undershoot_that_never_recovers_fails(cases):
    with pytest.raises(FigureError, match="never recovers"):
        figures_of(cases, "never_recovers")


def test_recovery_too_near_the_end_fails(cases):
    with pytest.raises(FigureError, match="settled"):
        figures_of(cases, "late_recovery")


def test_main_prints_nothing_for_an_unrecovered_pulse(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "never_recovers"))
    assert main() == 1
    assert capsys.readouterr().out == ""


# Large pulse without its recovery

@pytest.mark.parametrize("rise, passed", [(0.0049, False), (0.0051, True)])
def test_large_undershoot_needs_half_its_depth_back_before_the_end(rise, passed):
    sense = [1.0] * 21 + [2.0, 1.0, 0.99, 0.99 + rise]
    if passed:
        figures = undershoot(wave(sense), START)
        assert figures["undershoot"] == pytest.approx(0.01)
    else:
        with pytest.raises(FigureError, match="may not have passed"):
            undershoot(wave(sense), START)


@pytest.mark.parametrize("end, returns", [(1.0004, True), (1.0006, False)])
def test_large_pulse_that_never_comes_back_down_fails(end, returns):
    sense = [1.0] * 21 + [2.0, 1.5, end]
    if returns:
        assert undershoot(wave(sense), START)["undershoot"] == pytest.approx(1.0 - end)
    else:
        with pytest.raises(FigureError, match="never comes back"):
            undershoot(wave(sense), START)


def test_large_undershoot_still_falling_at_the_end_fails():
    sense = [1.0] * 21 + [2.0, 1.0, 0.995, 0.99]
    with pytest.raises(FigureError, match="may not have passed"):
        undershoot(wave(sense), START)


@pytest.mark.parametrize("minima", [(-0.003, -0.002), (-0.002, -0.003)])
def test_large_undershoot_takes_the_deeper_minimum_in_either_order(minima):
    sense = [1.0] * 21 + [2.0, 1.0 + minima[0], 1.0, 1.0 + minima[1], 1.0]
    assert undershoot(wave(sense), START)["undershoot"] == pytest.approx(0.003)


# Least and greatest in both orders

@pytest.mark.parametrize("name", ["minima_deep_first", "minima_deep_last"])
def test_undershoot_takes_the_deeper_minimum_in_either_order(cases, name):
    figures = figures_of(cases, name)
    assert figures["vfp_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vfp_large_mv"] == pytest.approx(3.0, abs=1e-6)


def wave(sense, v_nl=None):
    """Return a Wave on a 1 us grid from 0 us, SENSE in V."""
    times = [index * 1e-6 for index in range(len(sense))]
    v_nl = v_nl or [0.46] * len(sense)
    flat = [0.0] * len(sense)
    return Wave("made", times, list(sense), list(v_nl), flat, flat)


@pytest.mark.parametrize("peaks", [(0.02, 0.01), (0.01, 0.02)])
def test_peak_is_the_greater_in_either_order(peaks):
    sense = [1.0] * 21 + [1.0 + peaks[0], 1.0, 1.0 + peaks[1]] + [1.0] * 200
    figures = response(wave(sense), START)
    assert figures["peak"] == pytest.approx(0.02)


@pytest.mark.parametrize("excursions", [(-0.003, -0.0006), (-0.0006, -0.003)])
def test_recovery_runs_to_the_later_excursion_in_either_order(excursions):
    sense = [1.0] * 21 + [1.02, 1.0 + excursions[0], 1.0, 1.0, 1.0 + excursions[1], 1.0] + [1.0] * 200
    figures = response(wave(sense), START)
    assert figures["recovery"] == pytest.approx(5e-6)


def fall_with_two_dips(first_depth, second_depth):
    """Return V_NL that falls at 0.1 V/us into two dips of the given depths below 0.46 V."""
    levels = [0.46] * 21
    levels += [0.46 - first_depth * step / 4 for step in range(1, 5)]
    levels += [0.46 - first_depth / 2, 0.46]
    levels += [0.46 - second_depth * step / 4 for step in range(1, 5)]
    levels += [0.46] * 200
    return levels


@pytest.mark.parametrize("depths", [(0.4, 0.2), (0.2, 0.4)])
def test_slew_is_taken_on_the_fall_into_the_deeper_dip(depths):
    v_nl = fall_with_two_dips(*depths)
    sense = [1.0] * len(v_nl)
    assert nl_slew(wave(sense, v_nl), START) == pytest.approx(0.1e6)


@pytest.mark.xfail(strict=True, reason="listed miss kaolin:bench:pulse_slew: the two crossings may lie on two falls")
def test_slew_is_taken_on_one_fall_when_the_last_fall_starts_below_the_upper_level():
    # Fall at 0.01 V/us to 0.30 V, step up to 0.33 V and rest 10 us, then fall at 0.01 V/us to 0.06 V.
    # The drop is 0.40 V, so the 25 % level of 0.36 V lies on the first fall and the 75 % level of 0.16 V
    # on the second, and the rate of either fall is 1e4 V/s.
    levels = [0.46] * 21
    levels += [0.46 - 0.01 * step for step in range(1, 17)]
    levels += [0.33] * 10
    levels += [0.33 - 0.01 * step for step in range(1, 28)]
    levels += [0.06] * 200
    sense = [1.0] * len(levels)
    assert nl_slew(wave(sense, levels), START) == pytest.approx(1e4, rel=0.05)


def test_flat_v_nl_fails():
    sense = [1.0] * 230
    with pytest.raises(FigureError, match="never slews"):
        nl_slew(wave(sense, [0.46] * 230), START)


# Broken inputs

def test_missing_data_file_fails(cases):
    with pytest.raises(FigureError, match="no waveform"):
        figures_of(cases, "missing_large")


def test_missing_pulse_start_fails(cases):
    with pytest.raises(FigureError, match="pulse_start_us"):
        figures_of(cases, "missing_start")


def test_garbled_data_file_fails(cases):
    with pytest.raises(FigureError, match="not 5 numbers"):
        figures_of(cases, "garbled")


def test_short_line_fails(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "known", folder)
    wave_file = folder / "pulse_single.txt"
    wave_file.write_text(wave_file.read_text() + " 5.3e-04 1.0\n")
    with pytest.raises(FigureError, match="not 5 numbers"):
        read_wave(wave_file)


def test_time_going_backwards_fails(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "known", folder)
    wave_file = folder / "pulse_large.txt"
    lines = wave_file.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    wave_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="backwards"):
        read_wave(wave_file)


def test_waveform_that_ends_before_the_pulse_fails(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "known", folder)
    wave_file = folder / "pulse_single.txt"
    header = wave_file.read_text().splitlines()[0]
    wave_file.write_text(f"{header}\n 0.0 1.0 0.46 0.7 0.4\n 1.0e-05 1.0 0.46 0.7 0.4\n")
    with pytest.raises(FigureError, match="before the window's end"):
        pulse_figures(folder)

    # Take a deck whose window ends before its pulse, so the wave passes the end check
    write_deck_output(folder, pulse_start_us=20.0, window_end_us=10.0, shaper_peak_mv=20.0)
    with pytest.raises(FigureError, match="both sides"):
        pulse_figures(folder)


# Command line

def test_main_prints_every_figure(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "known"))
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_main_with_garbled_run_fails(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "garbled"))
    assert main() == 1
    assert capsys.readouterr().out == ""
