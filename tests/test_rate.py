"""Rate shift measurement tests"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import FigureError  # noqa: E402
from rate import (  # noqa: E402
    BLOCK_PULSES, REST_BAND_V, SETTLE_TOLERANCE_V, Wave, baselines, check_rest, main, rate_figures, read_wave,
    settled_shift,
)

from conftest import read_table  # noqa: E402

SOURCE_CASES = ROOT / "tests" / "cases" / "rate"
NAMES = ["shift_mv", "shift_signed_mv", "settle_mv", "pulses", "settle_block", "peak_mv"]
START = 20e-6
PERIOD = 10e-6
REFERENCE = 1.0

# Bound of the stretch row rate_shift on shift_mv
SHIFT_LIMIT_MV = 10.0

# Shaper and output stage of the decimated tt run, for the hand check
H0_OHM = 3.162e6
G0_TT_S = 1.659e-6


@pytest.fixture
def cases(tmp_path):
    """Copy the cases, each deck output laid out as signoff's run.log, since the project ignores *.log files."""
    folder = tmp_path / "cases"
    shutil.copytree(SOURCE_CASES, folder, ignore=shutil.ignore_patterns("*.py"))
    for text in folder.glob("*/deck_output.txt"):
        text.rename(text.with_name("run.log"))
    return folder


def figures_of(folder):
    print(f"reading case {folder.name}")
    return rate_figures(folder)


def deck_output(count, start_us=20.0, period_us=10.0, end_us=None, peak_v=1.2, skip=()):
    """Return the deck's figure lines for a run of count pulses."""
    end_us = start_us + count * period_us if end_us is None else end_us
    figures = {
        "pulse_start_us": start_us,
        "period_us": period_us,
        "pulse_count": count,
        "window_end_us": end_us,
        "shaper_peak_mv": 200.0,
        "first_peak_v": peak_v,
    }
    return "".join(f"{name} = {value:.10e}\n" for name, value in figures.items() if name not in skip)


def write_run(folder, shifts_mv, reference=REFERENCE, log=None):
    """Write a run folder whose baseline after pulse k lies shifts_mv[k - 1] from the reference.

    The wave has a row at time zero, one at each pulse start and, within each
    period, a peak 200 mV up and an undershoot 0.4 mV down, which the
    baselines must pass over.
    """
    folder.mkdir(parents=True, exist_ok=True)
    count = len(shifts_mv)
    levels = [reference] + [reference + shift * 1e-3 for shift in shifts_mv]
    rows = [(0.0, reference)]
    for pulse, level in enumerate(levels):
        time = START + pulse * PERIOD
        rows.append((time, level))
        if pulse < count:
            rows.append((time + 0.5e-6, level + 0.2))
            rows.append((time + 4e-6, level - 0.4e-3))
    lines = [" time v(SENSE) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e)"]
    lines += [f" {time:.10e} {sense:.10e} 0.46 0.708 0.42" for time, sense in rows]
    (folder / "rate_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(deck_output(count) if log is None else log)
    return folder


def settled_run(shift_mv, count=20):
    """Return baseline shifts that sit at shift_mv from the first pulse on."""
    return [shift_mv] * count


def wave(times, sense):
    """Return a Wave of SENSE in V with flat inner nodes."""
    flat = [0.0] * len(times)
    return Wave("made", list(times), list(sense), flat, flat, flat)


# Known figures

def test_known_case_gives_its_figures(cases):
    figures = figures_of(cases / "known")
    assert list(figures) == NAMES
    assert figures["shift_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["shift_signed_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["settle_mv"] == pytest.approx(0.01, abs=1e-9)
    assert figures["pulses"] == 20
    assert figures["settle_block"] == BLOCK_PULSES
    assert figures["peak_mv"] == pytest.approx(200.0, abs=1e-9)


def test_decimated_tt_run_gives_its_figures(cases):
    # Figures that signoff printed for the run before decimation
    figures = figures_of(cases / "tt_decimated")
    assert figures["shift_mv"] == pytest.approx(2.64071, abs=1e-5)
    assert figures["shift_signed_mv"] == pytest.approx(-2.64071, abs=1e-5)
    assert figures["settle_mv"] < 1e-5
    assert figures["pulses"] == 40
    assert figures["peak_mv"] == pytest.approx(200.418, abs=1e-3)


def test_decimated_tt_shift_matches_the_hand_figure_from_v_lp(cases):
    # SENSE between pulses is 1.0 V plus H(0) times the current that the
    # output stage draws, so the shift is H(0)*g0 times the shift of V_LP.
    folder = cases / "tt_decimated"
    run = read_wave(folder / "rate_wave.txt")
    hand_mv = H0_OHM * G0_TT_S * (run.v_lp[-1] - run.v_lp[1]) * 1e3
    print(f"hand figure {hand_mv:.4g} mV from V_LP")
    assert hand_mv == pytest.approx(figures_of(folder)["shift_signed_mv"], rel=0.1)


# Limit

@pytest.mark.parametrize("shift_mv", [-10.01, 10.01])
def test_shift_just_past_the_limit_in_either_direction(tmp_path, shift_mv):
    figures = figures_of(write_run(tmp_path / "run", settled_run(shift_mv)))
    assert figures["shift_mv"] == pytest.approx(10.01, abs=1e-6) and figures["shift_mv"] > SHIFT_LIMIT_MV
    assert figures["shift_signed_mv"] == pytest.approx(shift_mv, abs=1e-6)


@pytest.mark.parametrize("shift_mv", [-9.99, 9.99])
def test_shift_just_inside_the_limit_in_either_direction(tmp_path, shift_mv):
    figures = figures_of(write_run(tmp_path / "run", settled_run(shift_mv)))
    assert figures["shift_mv"] == pytest.approx(9.99, abs=1e-6) and figures["shift_mv"] < SHIFT_LIMIT_MV
    assert figures["shift_signed_mv"] == pytest.approx(shift_mv, abs=1e-6)


# Settling

@pytest.mark.parametrize("change_mv", [-0.0199, 0.0199])
def test_change_just_inside_the_settling_tolerance_passes(tmp_path, change_mv):
    shifts = [-2.0] * 10 + [-2.0 + change_mv] * 10
    figures = figures_of(write_run(tmp_path / "run", shifts))
    assert figures["settle_mv"] == pytest.approx(0.0199, abs=1e-6)
    assert figures["settle_mv"] < SETTLE_TOLERANCE_V * 1e3
    assert figures["shift_signed_mv"] == pytest.approx(-2.0 + change_mv, abs=1e-6)


@pytest.mark.parametrize("change_mv", [-0.0201, 0.0201])
def test_change_just_past_the_settling_tolerance_fails(tmp_path, change_mv):
    shifts = [-2.0] * 10 + [-2.0 + change_mv] * 10
    with pytest.raises(FigureError, match="has not settled"):
        figures_of(write_run(tmp_path / "run", shifts))


def test_shift_still_growing_fails(tmp_path):
    shifts = [-0.1 * pulse for pulse in range(1, 31)]
    with pytest.raises(FigureError, match="has not settled after 30 pulses"):
        figures_of(write_run(tmp_path / "run", shifts))


def test_only_the_last_two_blocks_count(tmp_path):
    # A transient before the last two blocks leaves the figures alone
    shifts = [-5.0] * 5 + [-2.0] * 20
    figures = figures_of(write_run(tmp_path / "run", shifts))
    assert figures["shift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pulses"] == 25


@pytest.mark.parametrize("order", [(-2.1, -1.9), (-1.9, -2.1)])
def test_block_mean_holds_for_unequal_baselines_in_either_order(order):
    levels = [REFERENCE] + [REFERENCE + order[pulse % 2] * 1e-3 for pulse in range(20)]
    settled = settled_shift(levels)
    assert settled["shift"] == pytest.approx(-2.0e-3, abs=1e-12)
    assert settled["change"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("count, enough", [(19, False), (20, True)])
def test_two_whole_blocks_of_pulses_are_needed(tmp_path, count, enough):
    run = write_run(tmp_path / "run", settled_run(-2.0, count))
    if enough:
        assert figures_of(run)["pulses"] == count
    else:
        with pytest.raises(FigureError, match="too few"):
            figures_of(run)


# Baselines

@pytest.mark.parametrize("around", [(0.997, 0.999), (0.999, 0.997)])
def test_baseline_is_the_sample_at_the_pulse_start_whatever_lies_around_it(around):
    # Samples 1 us before and 0.1 us after each start differ from the level at the start
    times, sense = [0.0], [REFERENCE]
    for pulse in range(3):
        start = START + pulse * PERIOD
        times += [start - 1e-6, start, start + 0.1e-6]
        sense += [around[0], REFERENCE - pulse * 1e-3, around[1]]
    levels = baselines(wave(times, sense), START, PERIOD, 2)
    assert levels == pytest.approx([1.0, 0.999, 0.998], abs=1e-12)


def test_missing_sample_at_a_pulse_start_fails():
    times = [0.0, START, START + 0.5 * PERIOD, START + 2 * PERIOD]
    sense = [REFERENCE] * 4
    with pytest.raises(FigureError, match="no sample at the pulse start at 30 us"):
        baselines(wave(times, sense), START, PERIOD, 2)


@pytest.mark.parametrize("offset, inside", [(0.099e-3, True), (-0.099e-3, True), (0.101e-3, False), (-0.101e-3, False)])
def test_lead_in_must_hold_the_operating_point(offset, inside):
    times = [0.0, 5e-6, 10e-6, START]
    for position in (1, 2):
        sense = [REFERENCE] * 4
        sense[position] += offset
        if inside:
            check_rest(wave(times, sense), START)
        else:
            with pytest.raises(FigureError, match="operating point"):
                check_rest(wave(times, sense), START)
    assert REST_BAND_V == pytest.approx(0.1e-3)


# Broken inputs

def test_missing_wave_file_fails(cases):
    (cases / "known" / "rate_wave.txt").unlink()
    with pytest.raises(FigureError, match="no waveform"):
        figures_of(cases / "known")


def test_missing_deck_output_fails(cases):
    (cases / "known" / "run.log").unlink()
    with pytest.raises(FigureError, match="no bench output"):
        figures_of(cases / "known")


@pytest.mark.parametrize("name", ["pulse_start_us", "period_us", "pulse_count", "window_end_us", "first_peak_v"])
def test_missing_figure_line_fails(cases, name):
    (cases / "known" / "run.log").write_text(deck_output(20, skip=(name,)))
    with pytest.raises(FigureError, match=name):
        figures_of(cases / "known")


def test_garbled_figure_line_fails(cases):
    (cases / "known" / "run.log").write_text(deck_output(20).replace("1.0000000000e+01", "1.0O00000000e+01"))
    with pytest.raises(FigureError, match="period_us is not a number"):
        figures_of(cases / "known")


def test_garbled_wave_line_fails(cases):
    path = cases / "known" / "rate_wave.txt"
    lines = path.read_text().splitlines()
    lines[8] = lines[8].replace("0.99801", "0.99-801")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not 5 numbers"):
        figures_of(cases / "known")


def test_short_wave_line_fails(cases):
    path = cases / "known" / "rate_wave.txt"
    path.write_text(path.read_text() + " 2.3e-04 0.998\n")
    with pytest.raises(FigureError, match="not 5 numbers"):
        figures_of(cases / "known")


def test_wave_that_ends_early_fails(cases):
    path = cases / "known" / "rate_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FigureError, match="before the window's end"):
        figures_of(cases / "known")


@pytest.mark.parametrize("count", [20.5, 0.0])
def test_pulse_count_that_is_not_whole_fails(tmp_path, count):
    run = write_run(tmp_path / "run", settled_run(-2.0), log=deck_output(count, end_us=220.0))
    with pytest.raises(FigureError, match="not a whole number"):
        figures_of(run)


def test_window_that_does_not_hold_the_pulses_fails(tmp_path):
    run = write_run(tmp_path / "run", settled_run(-2.0), log=deck_output(20, end_us=230.0))
    with pytest.raises(FigureError, match="does not hold 20 periods"):
        figures_of(run)


# Command line

def test_main_prints_every_figure(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "known"))
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_main_prints_nothing_for_an_unsettled_run(tmp_path, monkeypatch, capsys):
    run = write_run(tmp_path / "run", [-0.1 * pulse for pulse in range(1, 21)])
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert main() == 1
    assert capsys.readouterr().out == ""


# Kaolin's shift of (5) over the event rate

SWEEP_CASE = SOURCE_CASES / "sweep.txt"
SIZES = ROOT / "cells" / "blh.sizes.json"
RATIO_BOUNDS = (0.67, 1.5)


def swept_shifts():
    """Return the bench's shift in mV by period in us, from the recorded sweep at tt."""
    return {float(row["period_us"]): float(row["shift_mv"]) for row in read_table(SWEEP_CASE)}


RATE_MISS = pytest.mark.xfail(strict=True, reason="listed miss kaolin:engine:rate_scaling: the shift does not scale with R_t as (5) says")


@pytest.mark.parametrize("period_us", [pytest.param(20.0, marks=RATE_MISS), 10.0, 5.0])
def test_kaolin_shift_follows_the_event_rate(period_us):
    stored = json.loads(SIZES.read_text())["predicted"]["tt"]["shift_mv"]
    predicted = stored * 10.0 / period_us
    measured = swept_shifts()[period_us]
    ratio = measured / predicted
    print(f"period {period_us:g} us: bench {measured:.4g} mV, (5) with K_a from 10 us {predicted:.4g} mV, ratio {ratio:.3f}")
    assert RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]


# Lead-in through the whole measurement

@pytest.mark.parametrize("offset_mv, passes", [(0.099, True), (0.101, False), (-0.101, False)])
def test_lead_in_that_moves_fails_the_run(tmp_path, offset_mv, passes):
    run = write_run(tmp_path / "run", settled_run(2.0))
    lines = (run / "rate_wave.txt").read_text().splitlines()
    lines.insert(2, f" {START / 2:.10e} {REFERENCE + offset_mv * 1e-3:.10e} 0.46 0.708 0.42")
    (run / "rate_wave.txt").write_text("\n".join(lines) + "\n")
    print(f"SENSE moves {offset_mv} mV in the lead-in")
    if passes:
        assert rate_figures(run)["shift_mv"] == pytest.approx(2.0, abs=1e-9)
    else:
        with pytest.raises(FigureError, match="does not start from the operating point"):
            rate_figures(run)
