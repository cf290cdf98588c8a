"""Bench figure reader tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from kaolin.figures import FigureError, parse_figures, read_columns, read_figures, read_output

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST_SCRIPTS = ("settle.py", "pulse.py", "loopgain.py", "dcpoint.py")


# Real ngspice output

def test_reads_print_and_meas_lines_of_a_real_run():
    figures = read_output(CASES / "ngspice_output.txt")
    assert figures == {
        "dc_out_v": pytest.approx(1.003162),
        "out_max_v": pytest.approx(1.019964),
        "out_min_v": pytest.approx(1.0),
        "rest_v": pytest.approx(1.0),
    }


def test_ignores_temperature_error_and_table_lines():
    figures = read_output(CASES / "ngspice_output.txt")
    assert "Doing" not in figures
    assert "never_s" not in figures
    assert "in_dc" not in figures


def test_meas_line_keeps_value_not_time():
    text = "peak_v              =  1.993800e-02 at=  1.501000e-06\n"
    assert read_figures(text) == {"peak_v": pytest.approx(1.9938e-2)}


@pytest.mark.parametrize("word, value", [
    ("1", 1.0), ("-1.", -1.0), ("+.5", 0.5), ("2.5E-3", 2.5e-3), ("-4.0e+01", -40.0), ("0", 0.0),
])
def test_plain_numbers_are_read(word, value):
    assert read_figures(f"gain = {word}\n") == {"gain": value}


def test_meas_line_with_interval():
    text = "mean_v = 2.5e-01 from= 0.000000e+00 to= 1.000000e-06\n"
    assert read_figures(text) == {"mean_v": 0.25}


def test_required_figures_present():
    text = "gain = 3\nphase_deg = -45.5\n"
    assert read_figures(text, required=["gain", "phase_deg"]) == {"gain": 3.0, "phase_deg": -45.5}


# Outputs that must fail

@pytest.mark.parametrize("text", [None, "", "  \n\n"])
def test_empty_output_fails(text):
    with pytest.raises(FigureError, match="empty"):
        read_figures(text)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no bench output"):
        read_output(tmp_path / "absent.log")


@pytest.mark.parametrize("line", [
    "peak_v = 1.9e-2mV",
    "peak_v = failed",
    "peak_v =",
    "peak_v = nan",
    "peak_v = 1.0,2.0",
    "peak_v = 1_0",
    "peak_v = \u0661\u0662",
    "peak_v = 1e",
])
def test_garbled_figure_fails(line):
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + line + "\n"
    with pytest.raises(FigureError, match="line 2: peak_v is not a number"):
        read_figures(text)


def test_missing_required_figure_fails():
    with pytest.raises(FigureError, match="missing .*peak_v"):
        read_figures("dc_out_v = 1.0\n", required=["dc_out_v", "peak_v"])


def test_output_with_no_figure_fails_when_one_is_required():
    text = "Error: measure  peak_v  when(WHEN) : out of interval\n"
    with pytest.raises(FigureError, match="missing"):
        read_figures(text, required=["peak_v"])


def test_figure_given_twice_fails():
    with pytest.raises(FigureError, match="twice"):
        read_figures("gain = 1\ngain = 2\n")


# Limits of each check

def test_one_figure_is_not_empty():
    assert read_figures(" \ngain = 1\n") == {"gain": 1.0}


def test_name_must_begin_with_a_letter_or_underscore():
    text = "2gain = x\n_gain = 2\n"
    print(text)
    assert read_figures(text) == {"_gain": 2.0}


def test_largest_finite_number_passes_and_one_past_it_fails():
    assert read_figures("big = 1.7e308\n") == {"big": 1.7e308}
    with pytest.raises(FigureError, match="line 1: big is not a number"):
        read_figures("big = 1.8e308\n")


@pytest.mark.parametrize("line", ["gain = inf", "gain = -inf", "gain = 1e999"])
def test_infinite_figure_fails(line):
    with pytest.raises(FigureError, match="line 1: gain is not a number"):
        read_figures(line + "\n")


def test_two_names_pass_and_one_name_twice_fails():
    assert read_figures("gain = 1\ngain_db = 0\n") == {"gain": 1.0, "gain_db": 0.0}
    with pytest.raises(FigureError, match="line 3: gain is given twice"):
        read_figures("gain = 1\ngain_db = 0\ngain = 1\n")


def test_parse_gives_no_figures_for_a_text_without_any():
    assert parse_figures("") == {}
    assert parse_figures("Note: No compatibility mode selected!\n") == {}


@pytest.mark.parametrize("text, message", [
    ("gain = 1\ngain =\n", "line 2: gain is not a number"),
    ("gain = 1\ngain = 2\n", "line 2: gain is given twice"),
])
def test_parse_fails_on_a_garbled_or_repeated_line(text, message):
    with pytest.raises(FigureError, match=message):
        parse_figures(text)


# Errors that name the file

@pytest.mark.parametrize("text, message", [
    ("", "the bench output is empty"),
    ("gain = 1\ngain = 2\n", "line 2: gain is given twice"),
    ("gain = one\n", "line 1: gain is not a number"),
    ("gain_db = 1\n", "figures missing from the bench output: gain"),
])
def test_output_file_errors_name_the_file(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(FigureError) as error:
        read_output(path, required=["gain"])
    print(error.value)
    assert str(error.value).startswith(f"{path}: {message}")


def test_output_folder_is_not_a_file(tmp_path):
    with pytest.raises(FigureError, match="no bench output"):
        read_output(tmp_path)


# Waveform columns

def write_wave(path, lines):
    """Write a wrdata file of the given lines and return its path."""
    path.write_text("\n".join(lines) + "\n")
    return path


def test_two_rising_samples_pass(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [" time v(out)", " 0 1", " 1e-9 2"])
    assert read_columns(path, 2) == [[0.0, 1e-9], [1.0, 2.0]]


@pytest.mark.parametrize("lines, message", [
    ([" time v(out)", " 0 1"], "fewer than two samples"),
    ([" 0 1", " 0 2"], "time going backwards"),
    ([" 0 1", " 1 2 3"], "line 2 is not 2 numbers"),
    ([" 0 1", " 1 x"], "line 2 is not 2 numbers"),
])
def test_columns_just_past_each_check_fail(tmp_path, lines, message):
    with pytest.raises(FigureError, match=message):
        read_columns(write_wave(tmp_path / "wave.txt", lines), 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FigureError, match="no waveform"):
        read_columns(tmp_path / "absent.txt", 2)


# Post scripts without the package installed

@pytest.mark.parametrize("script", POST_SCRIPTS)
def test_post_script_imports_the_reader_without_site_packages(script, monkeypatch):
    """Run each post script as signoff does, with -S so that neither kaolin nor numpy is installed."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    command = [sys.executable, "-S", f"benches/{script}"]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr == f"{script}: SIGNOFF_DIR is not set\n"
