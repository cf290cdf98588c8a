"""Bench figure reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from figures import FigureError, read_figures, read_output  # noqa: E402

CASES = ROOT / "tests" / "cases"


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
