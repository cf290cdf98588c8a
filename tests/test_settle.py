"""Start-up settling measurement tests"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kaolin.figures import FigureError  # noqa: E402
from settle import BAND_V, RAMP_END_FRACTION, main, read_wave, settle_time, settling_figures  # noqa: E402

TARGET = 1.0
VDD = 3.3


def startup_peak_max():
    """Return the max of the project row startup_peak."""
    config = tomllib.loads((ROOT / "signoff" / "blh.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "startup_peak")
    assert row["figure"] == "startup.idd_start_ua"
    return row["max"]


def write_run(folder, samples, log="sense_op_v = 1.000000e+00\n"):
    """Write a run folder with the deck's log and a waveform of (time, sense, supply[, vdd]) rows.

    A row without VDD takes the supply's end value, as after the ramp.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    lines = [" time v(sense) idd v(vdd)"]
    for sample in samples:
        t, v, i = sample[:3]
        vdd = sample[3] if len(sample) > 3 else VDD
        lines.append(f" {t:.9e} {v:.9e} {i:.9e} {vdd:.9e}")
    (folder / "startup_wave.txt").write_text("\n".join(lines) + "\n")
    return folder


# Band limits

def test_just_inside_band_counts_as_settled():
    times = [0.0, 1e-4, 2e-4, 3e-4]
    values = [0.5, TARGET + BAND_V * 0.99, TARGET - BAND_V * 0.99, TARGET]
    assert settle_time(times, values, TARGET) == pytest.approx(0.0)


def test_just_past_band_counts_as_outside():
    times = [0.0, 1e-4, 2e-4, 3e-4]
    values = [TARGET, TARGET + BAND_V * 1.01, TARGET, TARGET]
    assert settle_time(times, values, TARGET) == pytest.approx(1e-4)
    values = [TARGET, TARGET, TARGET - BAND_V * 1.01, TARGET]
    assert settle_time(times, values, TARGET) == pytest.approx(2e-4)


def test_unsettled_end_gives_the_last_time():
    times = [0.0, 1e-3, 2e-3, 3e-3]
    values = [0.5, TARGET, TARGET, TARGET + BAND_V * 1.01]
    assert settle_time(times, values, TARGET) == pytest.approx(3e-3)


# Latest excursion in both orders

def test_large_then_small_excursion_takes_the_later():
    times = [0.0, 1e-4, 2e-4, 3e-4, 4e-4]
    values = [TARGET, 0.6, TARGET, TARGET + 3 * BAND_V, TARGET]
    assert settle_time(times, values, TARGET) == pytest.approx(3e-4)


def test_small_then_large_excursion_takes_the_later():
    times = [0.0, 1e-4, 2e-4, 3e-4, 4e-4]
    values = [TARGET, TARGET + 3 * BAND_V, TARGET, 0.6, TARGET]
    assert settle_time(times, values, TARGET) == pytest.approx(3e-4)


# Whole run folder

def test_run_folder_gives_all_figures(tmp_path):
    print("writing a run that leaves the band last at 0.4 ms")
    samples = [(0.0, 0.6, 1e-6), (2e-4, 1.01, 3e-6), (4e-4, 0.99, 2e-6), (6e-4, 1.0005, 0.7e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["settle_ms"] == pytest.approx(0.4)
    assert figures["idd_peak_ua"] == pytest.approx(3.0)
    assert figures["idd_start_ua"] == pytest.approx(3.0)
    assert figures["idd_start_us"] == pytest.approx(200.0)
    assert figures["err_end_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("supply", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_peak_supply_is_the_greatest_in_either_order(tmp_path, supply):
    samples = [(0.0, 1.0, supply[0]), (1e-4, 1.0, supply[1]), (2e-4, 1.0, 0.5e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_peak_ua"] == pytest.approx(3.0)


# Start-up draw after the ramp

def test_spike_during_the_ramp_is_left_out(tmp_path):
    print("writing a 9 uA spike at 0.45 V of VDD and a 1.8 uA crowbar after the ramp")
    samples = [
        (0.0, 1.0, 0.0, 0.0),
        (1.4e-6, 45.0, 9e-6, 0.45),
        (1e-5, 1.0, 0.7e-6, VDD),
        (2.6e-4, 1.0, 1.8e-6, VDD),
        (1e-3, 1.0, 0.7e-6, VDD),
    ]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_peak_ua"] == pytest.approx(9.0)
    assert figures["idd_start_ua"] == pytest.approx(1.8)
    assert figures["idd_start_us"] == pytest.approx(260.0)


@pytest.mark.parametrize("fraction, counted", [(RAMP_END_FRACTION - 1e-4, False), (RAMP_END_FRACTION + 1e-4, True)])
def test_ramp_ends_at_one_percent_below_the_end_value(tmp_path, fraction, counted):
    samples = [(0.0, 1.0, 0.0, 0.0), (9e-6, 1.0, 5e-6, fraction * VDD), (1e-5, 1.0, 1e-6, VDD), (2e-5, 1.0, 1e-6, VDD)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_start_ua"] == pytest.approx(5.0 if counted else 1.0)


@pytest.mark.parametrize("currents", [(1.5e-6, 2.5e-6), (2.5e-6, 1.5e-6)])
def test_start_peak_is_the_greatest_in_either_order(tmp_path, currents):
    samples = [(0.0, 1.0, 0.0, 0.0), (1e-4, 1.0, currents[0]), (2e-4, 1.0, currents[1]), (3e-4, 1.0, 0.7e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_start_ua"] == pytest.approx(2.5)
    assert figures["idd_start_us"] == pytest.approx(100.0 if currents[0] > currents[1] else 200.0)


def test_equal_start_peaks_give_the_first_time(tmp_path):
    samples = [(0.0, 1.0, 0.0, 0.0), (1e-4, 1.0, 2e-6), (2e-4, 1.0, 2e-6), (3e-4, 1.0, 0.7e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_start_us"] == pytest.approx(100.0)


@pytest.mark.parametrize("ratio, inside", [(0.9975, True), (1.0025, False)])
def test_start_peak_just_inside_and_past_the_row(tmp_path, ratio, inside):
    limit = startup_peak_max()
    print(f"writing a start-up peak of {ratio:g} times the row's {limit:g} uA")
    samples = [(0.0, 1.0, 0.0, 0.0), (1e-4, 1.0, ratio * limit * 1e-6), (2e-4, 1.0, 0.7e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["idd_start_ua"] == pytest.approx(ratio * limit)
    assert (figures["idd_start_ua"] <= limit) == inside


def test_charge_above_the_end_current(tmp_path):
    print("writing a 2 uA triangle 200 us wide above a 1 uA end current")
    samples = [(0.0, 1.0, 1e-6), (1e-4, 1.0, 3e-6), (2e-4, 1.0, 1e-6), (3e-4, 1.0, 1e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["start_charge_pc"] == pytest.approx(200.0)


def test_charge_leaves_out_the_ramp(tmp_path):
    samples = [(0.0, 1.0, 50e-6, 0.0), (1e-5, 1.0, 1e-6, VDD), (1e-4, 1.0, 1e-6), (2e-4, 1.0, 3e-6), (3e-4, 1.0, 1e-6)]
    figures = settling_figures(write_run(tmp_path / "run", samples))
    assert figures["start_charge_pc"] == pytest.approx(200.0)


# Broken inputs

def test_supply_that_never_ramps_fails(tmp_path):
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6, 0.0), (1e-4, 1.0, 1e-6, 0.0)])
    with pytest.raises(FigureError, match="never ramped"):
        settling_figures(folder)


def test_waveform_without_the_supply_column_fails(tmp_path):
    print("writing the three columns of the earlier deck")
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6), (1e-4, 1.0, 1e-6)])
    wave = folder / "startup_wave.txt"
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(FigureError, match="not 4 numbers"):
        settling_figures(folder)


def test_missing_waveform_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("sense_op_v = 1.0\n")
    with pytest.raises(FigureError, match="no waveform"):
        settling_figures(folder)


def test_missing_operating_point_fails(tmp_path):
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6), (1e-4, 1.0, 1e-6)], log="no figures here\n")
    with pytest.raises(FigureError, match="sense_op_v"):
        settling_figures(folder)


@pytest.mark.parametrize("garbled", ["1.0000O0000e+00", "nan"])
def test_garbled_waveform_value_fails(tmp_path, garbled):
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6), (1e-4, 1.0, 1e-6)])
    wave = folder / "startup_wave.txt"
    wave.write_text(wave.read_text().replace("1.000000000e+00", garbled, 1))
    with pytest.raises(FigureError, match="not 4 numbers"):
        read_wave(wave)


def test_short_waveform_line_fails(tmp_path):
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6), (1e-4, 1.0, 1e-6)])
    wave = folder / "startup_wave.txt"
    wave.write_text(wave.read_text() + " 2.0e-04 1.0 1.0e-06\n")
    with pytest.raises(FigureError, match="not 4 numbers"):
        read_wave(wave)


def test_empty_waveform_fails(tmp_path):
    folder = write_run(tmp_path / "run", [])
    with pytest.raises(FigureError, match="fewer than two"):
        read_wave(folder / "startup_wave.txt")


def test_time_going_backwards_fails(tmp_path):
    folder = write_run(tmp_path / "run", [(0.0, 1.0, 1e-6), (2e-4, 1.0, 1e-6), (1e-4, 1.0, 1e-6)])
    with pytest.raises(FigureError, match="backwards"):
        read_wave(folder / "startup_wave.txt")


# Command line

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path / "run", [(0.0, 0.6, 1e-6), (1e-4, 1.0, 2e-6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "settle_ms = 0",
        "idd_peak_ua = 2",
        "idd_start_ua = 2",
        "idd_start_us = 100",
        "start_charge_pc = -50",
        "err_end_mv = 0",
    ]


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_main_with_broken_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
