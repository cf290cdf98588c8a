"""Pulse pair measurement tests"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import FigureError, read_figures  # noqa: E402
from pair import (  # noqa: E402
    discharge_end,
    e_gap,
    lp_drop,
    main,
    pair_figures,
    pair_undershoot,
    spacings,
)
from pulse import Wave, read_wave, response  # noqa: E402

from conftest import read_table  # noqa: E402

SOURCE_CASES = ROOT / "tests" / "cases" / "pair"
STUDY_CASE = ROOT / "tests" / "cases" / "undershoot" / "tt.txt"
START = 20e-6
NAMES = [
    "vfp_mv",
    "vfp_close_mv",
    "vfp_successive_mv",
    "vfp_early_mv",
    "vfp_late_mv",
    "spacing_close_us",
    "spacing_successive_us",
    "spacing_early_us",
    "spacing_late_us",
    "t_dis_us",
    "peak_time_us",
    "recovery_single_us",
    "vfp_single_mv",
    "worst_ratio",
    "successive_ratio",
    "fall_successive_us",
    "fall_ratio",
    "lp_drop_ratio",
    "e_gap_mv",
]

# Limit of the stretch row vfp_pair
VFP_PAIR_MAX_MV = 5.0

# One time step of benches/pair.sp
STEP_S = 20e-9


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
    return pair_figures(cases / name)


def replace_deck_figure(folder, name, value):
    """Set one figure of a case's deck output."""
    log = folder / "run.log"
    lines = [f"{name} = {value:.10e}" if line.startswith(f"{name} =") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def drop_deck_figure(folder, name):
    """Remove one figure from a case's deck output."""
    log = folder / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} =")]
    log.write_text("\n".join(lines) + "\n")


# Known figures

def test_known_waves_give_their_figures(cases):
    figures = figures_of(cases, "known")
    assert list(figures) == NAMES
    expected = {
        "vfp_mv": 2.8,
        "vfp_close_mv": 2.2,
        "vfp_successive_mv": 2.8,
        "vfp_early_mv": 2.5,
        "vfp_late_mv": 2.4,
        "spacing_close_us": 0.25,
        "spacing_successive_us": 2.5,
        "spacing_early_us": 5.5,
        "spacing_late_us": 8.5,
        "t_dis_us": 2.5,
        "peak_time_us": 0.5,
        "recovery_single_us": 11.0,
        "vfp_single_mv": 2.0,
        "worst_ratio": 1.4,
        "successive_ratio": 1.4,
        "fall_successive_us": 4.2,
        "fall_ratio": 1.68,
        "lp_drop_ratio": 1.5,
        "e_gap_mv": 0.2,
    }
    for name, value in expected.items():
        print(f"{name}: {figures[name]:.6g}, hand value {value}")
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def test_spacings_follow_the_rule():
    # Peak 0.5 us, t_dis 2.5 us, recovery ending 11.5 us after the start
    values = spacings(0.5e-6, 2.5e-6, 11.5e-6)
    assert values == pytest.approx({"close": 0.25e-6, "successive": 2.5e-6, "early": 5.5e-6, "late": 8.5e-6})


def test_spacings_need_t_dis_after_the_peak():
    with pytest.raises(FigureError, match="not after the peak"):
        spacings(0.5e-6, 0.4e-6, 11.5e-6)


def test_spacings_need_a_recovery_past_t_dis():
    with pytest.raises(FigureError, match="no spacing lies in its recovery"):
        spacings(0.5e-6, 2.5e-6, 2.4e-6)


# Limit

def test_just_past_the_limit(cases):
    figures = figures_of(cases, "past_limit")
    assert figures["vfp_mv"] == pytest.approx(5.01, abs=1e-6)
    assert figures["vfp_mv"] > VFP_PAIR_MAX_MV


def test_just_inside_the_limit(cases):
    figures = figures_of(cases, "inside_limit")
    assert figures["vfp_mv"] == pytest.approx(4.99, abs=1e-6)
    assert figures["vfp_mv"] < VFP_PAIR_MAX_MV


# Worst in both orders

@pytest.mark.parametrize("name, worst", [("worst_first", "vfp_close_mv"), ("worst_last", "vfp_late_mv")])
def test_worst_pair_is_the_largest_in_either_order(cases, name, worst):
    figures = figures_of(cases, name)
    assert figures["vfp_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures[worst] == pytest.approx(3.0, abs=1e-6)
    assert figures["worst_ratio"] == pytest.approx(1.5, rel=1e-6)


def wave(sense, v_nl=None, v_lp=None, e=None):
    """Return a Wave on a 1 us grid from 0 us, SENSE in V."""
    times = [index * 1e-6 for index in range(len(sense))]
    v_nl = v_nl or [0.46] * len(sense)
    v_lp = v_lp or [0.707] * len(sense)
    e = e or [0.421] * len(sense)
    return Wave("made", times, list(sense), list(v_nl), list(v_lp), list(e))


@pytest.mark.parametrize("minima", [(-0.003, -0.002), (-0.002, -0.003)])
def test_pair_undershoot_takes_the_deeper_dip_in_either_order(minima):
    # The first dip lies between the pulses, before the highest point
    sense = [1.0] * 21 + [1.02, 1.0 + minima[0], 1.019, 1.0 + minima[1], 1.0] + [1.0] * 200
    if minima[0] < minima[1]:
        sense[23] = 1.021
    assert pair_undershoot(wave(sense), START) == pytest.approx(0.003)


@pytest.mark.parametrize("depths", [(0.30, 0.25), (0.25, 0.30)])
def test_discharge_ends_at_the_lower_v_nl_in_either_order(depths):
    v_nl = [0.46] * 21 + [0.40, 0.46 - depths[0], 0.40, 0.46 - depths[1], 0.46] + [0.46] * 200
    lowest = 22 if depths[0] > depths[1] else 24
    assert discharge_end(wave([1.0] * len(v_nl), v_nl), START) == pytest.approx((lowest - 20) * 1e-6)


@pytest.mark.parametrize("gaps", [(0.002, 0.001), (0.001, 0.002)])
def test_e_gap_is_the_least_in_either_order(gaps):
    v_lp = [0.707] * 226
    e = [0.421] * 21 + [0.707 - gaps[0], 0.6, 0.707 - gaps[1]] + [0.421] * 202
    assert e_gap(wave([1.0] * 226, v_lp=v_lp, e=e), START) == pytest.approx(0.001)


@pytest.mark.parametrize("drops", [(0.3e-3, 0.2e-3), (0.2e-3, 0.3e-3)])
def test_lp_drop_is_the_greater_in_either_order(drops):
    v_lp = [0.707] * 21 + [0.707 - drops[0], 0.707, 0.707 - drops[1]] + [0.707] * 202
    assert lp_drop(wave([1.0] * 226, v_lp=v_lp), START) == pytest.approx(0.3e-3)


# Lowest points not yet passed

def test_undershoot_still_falling_at_the_end_fails():
    # SENSE stays within the band, so the recovery passes, but it falls to the last sample
    sense = [1.0] * 21 + [1.02, 1.0] + [1.0 - 0.0004 * step / 200 for step in range(1, 201)]
    response(wave(sense), START)
    with pytest.raises(FigureError, match="may not have passed"):
        pair_undershoot(wave(sense), START)


@pytest.mark.parametrize("rise, passed", [(0.079, False), (0.081, True)])
def test_discharge_end_needs_half_the_fall_back_before_the_end(rise, passed):
    # V_NL falls by 0.16 V, so it must come back by 0.08 V
    v_nl = [0.46] * 21 + [0.40, 0.30, 0.30 + rise]
    if passed:
        assert discharge_end(wave([1.0] * len(v_nl), v_nl), START) == pytest.approx(2e-6)
    else:
        with pytest.raises(FigureError, match="may not have ended"):
            discharge_end(wave([1.0] * len(v_nl), v_nl), START)


def test_flat_v_nl_fails():
    with pytest.raises(FigureError, match="never slews"):
        discharge_end(wave([1.0] * 230), START)


def test_pair_that_never_recovers_fails(cases):
    wave_file = cases / "known" / "pair_early.txt"
    lines = wave_file.read_text().splitlines()
    words = lines[-1].split()
    words[1] = "9.9900000000e-01"
    lines[-1] = " ".join(words)
    wave_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="never recovers"):
        figures_of(cases, "known")


def test_single_pulse_that_leaves_v_lp_fails(cases):
    wave_file = cases / "known" / "pair_single.txt"
    lines = wave_file.read_text().splitlines()
    for index in range(1, len(lines)):
        words = lines[index].split()
        words[3] = "7.0700000000e-01"
        lines[index] = " ".join(words)
    wave_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="nothing to be compared with"):
        figures_of(cases, "known")


# Deck against wave

@pytest.mark.parametrize("name, value", [
    ("deck_t_dis_us", 2.52),
    ("deck_peak_us", 0.52),
    ("deck_recovery_us", 11.02),
])
def test_deck_timing_one_step_off_the_wave_fails(cases, name, value):
    replace_deck_figure(cases / "known", name, value)
    with pytest.raises(FigureError, match="differs from"):
        figures_of(cases, "known")


@pytest.mark.parametrize("name, value, agrees", [
    ("deck_close_us", 0.5, False),
    ("deck_close_us", 0.255, True),
    ("deck_successive_us", 0.5, False),
    ("deck_early_us", 3.83, False),
    ("deck_late_us", 8.4955, True),
    ("deck_late_us", 8.507, False),
])
def test_deck_spacing_must_follow_the_rule_within_its_rounding(cases, name, value, agrees):
    replace_deck_figure(cases / "known", name, value)
    folder = cases / "known"
    # Move the wave's end with the spacing, so that only the rule is at stake
    pair = name.removeprefix("deck_").removesuffix("_us")
    wave_file = folder / f"pair_{pair}.txt"
    lines = wave_file.read_text().splitlines()
    words = lines[-1].split()
    words[0] = f"{(20.0 + value + 500.0) * 1e-6:.10e}"
    lines[-1] = " ".join(words)
    wave_file.write_text("\n".join(lines) + "\n")
    if agrees:
        assert figures_of(cases, "known")[f"spacing_{pair}_us"] == pytest.approx(value)
    else:
        with pytest.raises(FigureError, match="differs from"):
            figures_of(cases, "known")


@pytest.mark.parametrize("name", [
    "pulse_start_us", "window_us", "deck_t_dis_us", "deck_peak_us", "deck_recovery_us",
    "deck_close_us", "deck_successive_us", "deck_early_us", "deck_late_us",
])
def test_missing_deck_figure_fails(cases, name):
    drop_deck_figure(cases / "known", name)
    with pytest.raises(FigureError, match=name):
        figures_of(cases, "known")


def test_garbled_deck_figure_fails(cases):
    log = cases / "known" / "run.log"
    log.write_text(log.read_text().replace("deck_t_dis_us = 2.5", "deck_t_dis_us = 2,5"))
    with pytest.raises(FigureError, match="deck_t_dis_us"):
        figures_of(cases, "known")


def test_missing_deck_output_fails(cases):
    (cases / "known" / "run.log").unlink()
    with pytest.raises(FigureError, match="no bench output"):
        figures_of(cases, "known")


# Broken waves

def test_missing_wave_fails(cases):
    with pytest.raises(FigureError, match="no waveform"):
        figures_of(cases, "missing_late")


def test_garbled_wave_fails(cases):
    with pytest.raises(FigureError, match="not 5 numbers"):
        figures_of(cases, "garbled")


@pytest.mark.parametrize("name", ["single", "close", "successive", "early", "late"])
def test_wave_that_ends_early_fails(cases, name):
    wave_file = cases / "known" / f"pair_{name}.txt"
    lines = wave_file.read_text().splitlines()
    wave_file.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FigureError, match="before the window's end"):
        figures_of(cases, "known")


def test_swapped_waves_fail(cases):
    folder = cases / "known"
    early, late = folder / "pair_early.txt", folder / "pair_late.txt"
    early_text = early.read_text()
    early.write_text(late.read_text())
    late.write_text(early_text)
    with pytest.raises(FigureError, match="after the window's end"):
        figures_of(cases, "known")


def test_empty_wave_fails(cases):
    (cases / "known" / "pair_close.txt").write_text("")
    with pytest.raises(FigureError, match="fewer than two samples"):
        figures_of(cases, "known")


# Real waves

def test_tt_excerpt_gives_the_figures_of_its_run(cases):
    figures = figures_of(cases, "tt")
    printed = read_figures((cases / "tt" / "post_output.txt").read_text())
    assert list(printed) == NAMES
    for name, value in printed.items():
        print(f"{name}: excerpt {figures[name]:.6g}, run {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_tt_single_pulse_agrees_with_the_undershoot_study(cases):
    # The study simulates the same pulse on the same sizes with its own deck, so its time grid differs
    study = read_figures(STUDY_CASE.read_text())
    single = read_wave(cases / "tt" / "pair_single.txt")
    timing = response(single, START)
    measured = {
        "vfp_mv": pair_undershoot(single, START) * 1e3,
        "lp_drop_mv": lp_drop(single, START) * 1e3,
        "e_gap_mv": e_gap(single, START) * 1e3,
        "nl_low_us": discharge_end(single, START) * 1e6,
        "recovery_us": timing["recovery"] * 1e6,
    }
    for name, value in measured.items():
        print(f"{name}: pair bench {value:.6g}, undershoot study {study['single_c0_' + name]:.6g}")
    assert measured["vfp_mv"] == pytest.approx(study["single_c0_vfp_mv"], rel=0.005)
    assert measured["lp_drop_mv"] == pytest.approx(study["single_c0_lp_drop_mv"], rel=0.005)
    assert measured["e_gap_mv"] == pytest.approx(study["single_c0_e_gap_mv"], rel=0.01)
    assert measured["nl_low_us"] == pytest.approx(study["single_c0_nl_low_us"], abs=2 * STEP_S * 1e6)
    assert measured["recovery_us"] == pytest.approx(study["single_c0_recovery_us"], abs=2 * STEP_S * 1e6)


# Command line

def test_main_prints_every_figure(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "known"))
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


@pytest.mark.parametrize("name", ["garbled", "missing_late"])
def test_main_with_broken_run_prints_nothing(cases, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / name))
    assert main() == 1
    assert capsys.readouterr().out == ""


# Kaolin's discharge of 2 t_dis

CORNER_CASES = (SOURCE_CASES / "corners.txt", SOURCE_CASES / "kept_corners.txt")
SIZES = ROOT / "cells" / "blh.sizes.json"
RATIO_BOUNDS = (0.67, 1.5)


def corner_figures():
    """Return the pair bench's figures of each corner from the recorded runs."""
    figures = {}
    for path in CORNER_CASES:
        for row in read_table(path):
            corner = row.pop("corner")
            assert corner not in figures, f"{path}: corner {corner} is recorded twice"
            figures[corner] = {name: float(value) for name, value in row.items()}
    return figures


def predicted_pair(corner):
    """Return Kaolin's prediction of the pair undershoot at a corner, from the sizes file."""
    return json.loads(SIZES.read_text())["predicted"][corner]["vfp_pair_mv"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "cold_bcs", "ff_cold", "sf_hot"])
def test_kaolin_predicts_the_successive_pair(corner):
    measured = corner_figures()[corner]["vfp_successive_mv"]
    ratio = measured / predicted_pair(corner)
    print(f"{corner}: successive pair {measured:.4g} mV over Kaolin's 2 t_dis {predicted_pair(corner):.4g} mV = {ratio:.3f}")
    assert RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]


WORST_MISS = pytest.mark.xfail(strict=True, reason="listed miss kaolin:engine:pair_worst: the late pair lies 1.53 times over Kaolin's 2 t_dis at ff_hot")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", pytest.param("ff_hot", marks=WORST_MISS), "cold_bcs", "ff_cold", "sf_hot"])
def test_kaolin_2_t_dis_holds_the_worst_pair(corner):
    measured = corner_figures()[corner]["vfp_mv"]
    ratio = measured / predicted_pair(corner)
    print(f"{corner}: worst pair {measured:.4g} mV over Kaolin's 2 t_dis {predicted_pair(corner):.4g} mV = {ratio:.3f}")
    assert RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]
