"""Transient noise measurement tests"""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin import ngspice  # noqa: E402
from kaolin.figures import FigureError, read_output  # noqa: E402
from noise import DECK_FIGURES, Wave, largest_rise, main, noise_figures, undershoot  # noqa: E402

SOURCE_CASES = ROOT / "tests" / "cases" / "noise"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NAMES = ["ic_sigma_pa", "ic_peak_na", "baseline_rms_mv", "undershoot_mv", "static_rms_mv", "static_ratio"]

# Bound of the stretch row ic_spread, and the bounds of the static ratio
IC_SPREAD_MAX_PA = 10.0
STATIC_RATIO_LIMITS = (0.9, 1.1)

# Bounds of the project row noise_level on baseline_rms_mv
NOISE_LEVEL_LIMITS = (9.0, 11.0)

# Known case, from tests/cases/noise/make_cases.py
SAMPLES = 60
START = 10e-6
STEP = 0.2e-6
SPAN = 60 * 167e-9

# Short form of the deck for the repeatability runs, counted in tau_SH
SHORT_SETTLE = 30
SHORT_WINDOW = 120


@pytest.fixture
def cases(tmp_path):
    """Copy the cases, each deck output laid out as signoff's run.log, since the project ignores *.log files."""
    folder = tmp_path / "cases"
    shutil.copytree(SOURCE_CASES, folder)
    for text in folder.glob("*/deck_output.txt"):
        text.rename(text.with_name("run.log"))
    return folder


def figures_of(folder):
    print(f"reading case {folder.name}")
    return noise_figures(folder)


def deck_figures(folder):
    """Return the deck's figures of a case folder as a dict of strings."""
    text = (folder / "run.log").read_text()
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def write_deck_output(folder, **changes):
    """Rewrite the deck output of a case folder with some figures changed, or left out when None."""
    figures = deck_figures(folder)
    for name, value in changes.items():
        if value is None:
            figures.pop(name)
        else:
            figures[name] = f"{value:.10e}"
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def wave_rows(folder):
    """Return the header and the rows of a case's wave, each row a list of floats."""
    lines = (folder / "noise_wave.txt").read_text().splitlines()
    return lines[0], [[float(word) for word in line.split()] for line in lines[1:]]


def write_wave(folder, header, rows):
    (folder / "noise_wave.txt").write_text(header + "\n" + "".join(
        " " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))


def set_column(folder, column, values):
    """Replace one column of a case's wave."""
    header, rows = wave_rows(folder)
    for row, value in zip(rows, values):
        row[column] = value
    write_wave(folder, header, rows)


def alternating(mean, swing, count=SAMPLES):
    return [mean + (swing if index % 2 == 0 else -swing) for index in range(count)]


# Known figures

def test_known_case_gives_its_figures(cases):
    figures = figures_of(cases / "known")
    assert list(figures) == NAMES
    assert figures["ic_sigma_pa"] == pytest.approx(8.0, rel=1e-9)
    assert figures["ic_peak_na"] == pytest.approx(0.008, rel=1e-9)
    assert figures["baseline_rms_mv"] == pytest.approx((10.0 ** 2 + 1.0 ** 2) ** 0.5, rel=1e-9)
    assert figures["undershoot_mv"] == pytest.approx(2.0, rel=1e-9)
    assert figures["static_rms_mv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["static_ratio"] == pytest.approx(1.0, rel=1e-9)


# Limits

@pytest.mark.parametrize("swing_pa, inside", [(9.99, True), (10.01, False)])
def test_ic_sigma_just_inside_and_past_the_ic_spread_row(cases, swing_pa, inside):
    folder = cases / "known"
    set_column(folder, 3, alternating(20e-12, swing_pa * 1e-12))
    figures = figures_of(folder)
    assert figures["ic_sigma_pa"] == pytest.approx(swing_pa, rel=1e-9)
    assert (figures["ic_sigma_pa"] <= IC_SPREAD_MAX_PA) == inside


@pytest.mark.parametrize("ratio, inside", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_static_ratio_just_inside_and_past_each_bound(cases, ratio, inside):
    # The held output swings 10 mV, so a .noise figure of 10/ratio gives that ratio
    folder = cases / "known"
    write_deck_output(folder, held_noise_mv=10.0 / ratio)
    figures = figures_of(folder)
    assert figures["static_ratio"] == pytest.approx(ratio, rel=1e-9)
    low, high = STATIC_RATIO_LIMITS
    assert (low <= figures["static_ratio"] <= high) == inside


@pytest.mark.parametrize("rms_mv, inside", [(8.99, False), (9.01, True), (10.99, True), (11.01, False)])
def test_baseline_rms_just_inside_and_past_the_noise_level_row(cases, rms_mv, inside):
    folder = cases / "known"
    set_column(folder, 1, alternating(1.0, rms_mv * 1e-3))
    figures = figures_of(folder)
    assert figures["baseline_rms_mv"] == pytest.approx(rms_mv, rel=1e-9)
    low, high = NOISE_LEVEL_LIMITS
    assert (low <= figures["baseline_rms_mv"] <= high) == inside


def test_every_sample_of_the_window_counts(cases):
    # Half the window swings 4 pA and half 12 pA, so the whole gives sqrt((16 + 144)/2) = 8.944 pA
    folder = cases / "known"
    half = SAMPLES // 2
    current = alternating(20e-12, 4e-12, half) + alternating(20e-12, 12e-12, SAMPLES - half)
    set_column(folder, 3, current)
    figures = figures_of(folder)
    assert figures["ic_sigma_pa"] == pytest.approx(80 ** 0.5, rel=1e-9)


# Linear loop without triangles

@pytest.mark.xfail(strict=True, reason="listed miss kaolin:bench:noise_undershoot: the loop's linear removal of slow noise reads as an undershoot")
def test_slow_linear_difference_is_no_undershoot():
    # The copy minus SENSE swings 1 mV with a period of 80 us, as the loop removes noise below its unity-gain frequency
    count = 20000
    held = [1.0] * count
    sense = [1.0 - 1e-3 * math.sin(2 * math.pi * index / 400) for index in range(count)]
    figure = undershoot(wave(sense, held), 60 * 167e-9)
    print(f"undershoot of a slow 1 mV difference without a triangle: {figure * 1e3:.4g} mV")
    assert figure < 0.1e-3


# Greatest in both orders

def wave(sense, held=None, i_m1=None, step=STEP):
    """Return a Wave on an even grid from START."""
    times = [START + index * step for index in range(len(sense))]
    held = held or list(sense)
    i_m1 = i_m1 or [20e-12] * len(sense)
    return Wave("made", times, list(sense), list(held), list(i_m1))


@pytest.mark.parametrize("peaks", [(300e-12, 100e-12), (100e-12, 300e-12)])
def test_ic_peak_is_the_greater_in_either_order(cases, peaks):
    folder = cases / "known"
    current = [20e-12] * SAMPLES
    current[10], current[40] = peaks
    set_column(folder, 3, current)
    assert figures_of(folder)["ic_peak_na"] == pytest.approx(0.28, rel=1e-9)


@pytest.mark.parametrize("rises", [(0.003, 0.001), (0.001, 0.003)])
def test_undershoot_is_the_greater_rise_in_either_order(rises):
    # SENSE falls below the held output by each rise in turn and comes back between them
    added = [0.0] * 20 + [rises[0]] * 5 + [0.0] * 50 + [rises[1]] * 5 + [0.0] * 20
    held = [1.0] * len(added)
    sense = [level - step for level, step in zip(held, added)]
    assert undershoot(wave(sense, held), SPAN) == pytest.approx(0.003, rel=1e-9)


@pytest.mark.parametrize("lows", [(-0.002, -0.001), (-0.001, -0.002)])
def test_rise_is_taken_from_the_lower_point_in_either_order(lows):
    # Two low points lie within the span before one top, so the rise is from the lower
    values = [0.0] * 10 + [lows[0]] + [0.0] * 5 + [lows[1]] + [0.0] * 5 + [0.001] + [0.0] * 10
    times = [index * 1e-6 for index in range(len(values))]
    rise, low_time, top_time = largest_rise(times, values, 20e-6)
    assert rise == pytest.approx(0.003, rel=1e-9)
    assert top_time == pytest.approx(22e-6)
    assert low_time == pytest.approx(10e-6 if lows[0] < lows[1] else 16e-6)


# Span of the undershoot

@pytest.mark.parametrize("span_us, rise", [(9.5, 0.0009), (10.5, 0.001)])
def test_rise_counts_only_within_its_span(span_us, rise):
    # The values climb 0.1 mV a microsecond for 10 us, so the rise is what fits the span
    values = [0.0] * 5 + [0.0001 * step for step in range(11)] + [0.001] * 5
    times = [index * 1e-6 for index in range(len(values))]
    assert largest_rise(times, values, span_us * 1e-6)[0] == pytest.approx(rise, rel=1e-9)


def test_fall_is_no_undershoot():
    held = [1.0] * 100
    sense = [1.0] * 50 + [1.002] * 50
    assert undershoot(wave(sense, held), SPAN) == 0.0


def test_noise_common_to_both_shapers_is_no_undershoot():
    held = alternating(1.0, 0.02, 100)
    assert undershoot(wave(list(held), held), SPAN) == 0.0


# Broken inputs

def test_missing_wave_fails(cases):
    (cases / "known" / "noise_wave.txt").unlink()
    with pytest.raises(FigureError, match="no waveform"):
        figures_of(cases / "known")


def test_garbled_wave_fails(cases):
    with pytest.raises(FigureError, match="not 4 numbers"):
        figures_of(cases / "garbled")


def test_short_line_fails(cases):
    path = cases / "known" / "noise_wave.txt"
    path.write_text(path.read_text() + " 2.2000000000e-05  1.0\n")
    with pytest.raises(FigureError, match="not 4 numbers"):
        figures_of(cases / "known")


def test_missing_deck_output_fails(cases):
    (cases / "known" / "run.log").unlink()
    with pytest.raises(FigureError, match="no bench output"):
        figures_of(cases / "known")


@pytest.mark.parametrize("name", DECK_FIGURES)
def test_missing_figure_line_fails(cases, name):
    write_deck_output(cases / "known", **{name: None})
    with pytest.raises(FigureError, match=name):
        figures_of(cases / "known")


def test_garbled_figure_line_fails(cases):
    path = cases / "known" / "run.log"
    path.write_text(path.read_text().replace("held_noise_mv = 1.0000000000e+01", "held_noise_mv = 1.0e+O1"))
    with pytest.raises(FigureError, match="held_noise_mv is not a number"):
        figures_of(cases / "known")


@pytest.mark.parametrize("end_us, ends_early", [(21.8009, False), (21.8011, True)])
def test_wave_that_ends_early_fails(cases, end_us, ends_early):
    write_deck_output(cases / "known", window_end_us=end_us)
    if ends_early:
        with pytest.raises(FigureError, match="before the window's end"):
            figures_of(cases / "known")
    else:
        assert list(figures_of(cases / "known")) == NAMES


def test_wave_that_starts_late_fails(cases):
    write_deck_output(cases / "known", window_start_us=9.9)
    with pytest.raises(FigureError, match="after the window's start"):
        figures_of(cases / "known")


def test_too_few_samples_fail(cases):
    # Keep every other sample, so the grid is twice the noise step
    header, rows = wave_rows(cases / "known")
    write_wave(cases / "known", header, rows[::2])
    write_deck_output(cases / "known", window_end_us=21.6)
    with pytest.raises(FigureError, match="fewer than the 58"):
        figures_of(cases / "known")


@pytest.mark.parametrize("step_ns, enough", [(196.0, True), (194.0, False)])
def test_samples_just_enough_and_too_few_for_the_noise_step(cases, step_ns, enough):
    # The known wave has 60 samples over 11.8 us, and needs one for each noise step less 1 %,
    # which is 60 at a step of 196 ns and 61 at 194 ns
    write_deck_output(cases / "known", noise_step_ns=step_ns)
    if enough:
        assert list(figures_of(cases / "known")) == NAMES
    else:
        with pytest.raises(FigureError, match="fewer than"):
            figures_of(cases / "known")


def test_uneven_grid_fails(cases):
    header, rows = wave_rows(cases / "known")
    rows[30][0] += 0.02 * STEP
    write_wave(cases / "known", header, rows)
    with pytest.raises(FigureError, match="off its grid"):
        figures_of(cases / "known")


def test_time_going_backwards_fails(cases):
    header, rows = wave_rows(cases / "known")
    rows[2], rows[3] = rows[3], rows[2]
    write_wave(cases / "known", header, rows)
    with pytest.raises(FigureError, match="backwards"):
        figures_of(cases / "known")


@pytest.mark.parametrize("held_noise_mv", [0.0, -9.7])
def test_static_ratio_that_cannot_be_computed_fails(cases, held_noise_mv):
    write_deck_output(cases / "known", held_noise_mv=held_noise_mv)
    with pytest.raises(FigureError, match="static ratio cannot be computed"):
        figures_of(cases / "known")


def test_flat_held_output_fails(cases):
    set_column(cases / "known", 2, [1.0] * SAMPLES)
    with pytest.raises(FigureError, match="never ran"):
        figures_of(cases / "known")


def test_window_that_makes_no_record_fails(cases):
    write_deck_output(cases / "known", window_start_us=21.8, window_end_us=10.0)
    with pytest.raises(FigureError, match="make no record"):
        figures_of(cases / "known")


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


# Repeatability on the deck

def short_deck(seed):
    """Return benches/noise.sp at tt with the given seed and a short record."""
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = [
        f"* noise bench, short form, seed {seed}",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".option seed={seed} gmin=1e-15",
        ".temp 27",
        ".param vdd=3.3",
        f".include {ROOT / 'cells' / 'blh.spice'}",
    ]
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    for name, count in (("settle_count", SHORT_SETTLE), ("window_count", SHORT_WINDOW)):
        body, found = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {count}", body)
        assert found == 1, f"benches/noise.sp has no single .param {name}"
    return "\n".join(header) + "\n" + body


def run_short(folder, seed):
    print(f"running the short deck with seed {seed} in {folder}")
    ngspice.run(folder, short_deck(seed), PDK_ROOT, outputs=("noise_wave.txt",))
    figures = noise_figures(folder)
    print(figures)
    return figures


def test_same_seed_gives_the_same_figures_and_another_seed_others(tmp_path):
    first = run_short(tmp_path / "seed1", 1)
    again = run_short(tmp_path / "seed1_again", 1)
    other = run_short(tmp_path / "seed2", 2)
    assert again == first
    assert read_output(tmp_path / "seed1_again" / "run.log") == read_output(tmp_path / "seed1" / "run.log")
    assert (tmp_path / "seed1_again" / "noise_wave.txt").read_text() == (tmp_path / "seed1" / "noise_wave.txt").read_text()
    for name in ("ic_sigma_pa", "baseline_rms_mv", "static_rms_mv"):
        assert other[name] != first[name], f"{name} is the same with seed 2 as with seed 1"
