"""Sub-threshold slope probe tests"""

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "data" / "slope"))

import slope  # noqa: E402
from slope import Corner, Device, SlopeError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "slope"
TABLE = ROOT / "data" / "slope" / "slope.txt"
README = ROOT / "data" / "slope" / "README.rst"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

TT = Corner("tt", "tt", 3.3, 27.0)
NMOS = slope.DEVICES[0]
PMOS = slope.DEVICES[1]

# Figures of the good tt nMOS output, copied from its id_op and gm_op lines
OP_CURRENT = 5.000047398594e-08
OP_GM = 9.078741296535e-07


def exponential(n, temperature=27.0):
    """Return a synthetic sub-threshold sweep with slope factor n."""
    vgs = np.linspace(0.0, 0.6, 121)
    return vgs, 1e-15 * np.exp(vgs / (n * slope.thermal_voltage(temperature)))


def spec_file(tmp_path, corners):
    """Write a specification holding only the given corners and return its path."""
    path = tmp_path / "spec.yaml"
    lines = ["kit: ihp-sg13g2", "corners:"]
    for corner in corners:
        lines.append(f"  - name: {corner[0]}")
        lines.append(f"    process: {corner[1]}")
        lines.append(f"    supply: {corner[2]}")
        lines.append(f"    temperature: {corner[3]}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Thermal voltage

def test_thermal_voltage_at_room_temperature():
    assert slope.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_thermal_voltage_scales_with_absolute_temperature():
    assert slope.thermal_voltage(85.0) / slope.thermal_voltage(-40.0) == pytest.approx(358.15 / 233.15)


# Slope arithmetic on a synthetic exponential

@pytest.mark.parametrize("n", [1.0, 1.46, 2.13])
def test_slope_recovers_a_known_factor(n):
    vgs, current = exponential(n)
    assert slope.slope_factor(vgs, current, 50e-12, slope.thermal_voltage(27.0)) == pytest.approx(n, rel=1e-9)


def test_slope_tells_a_factor_just_off():
    thermal = slope.thermal_voltage(27.0)
    exact = slope.slope_factor(*exponential(1.46), 50e-12, thermal)
    off = slope.slope_factor(*exponential(1.46 * 1.002), 50e-12, thermal)
    assert off / exact == pytest.approx(1.002, rel=1e-9)
    assert off != pytest.approx(1.46, rel=1e-3)


def test_slope_uses_the_temperature():
    vgs, current = exponential(1.46, temperature=-40.0)
    assert slope.slope_factor(vgs, current, 50e-12, slope.thermal_voltage(-40.0)) == pytest.approx(1.46, rel=1e-9)
    assert slope.slope_factor(vgs, current, 50e-12, slope.thermal_voltage(27.0)) != pytest.approx(1.46, rel=1e-2)


def test_slope_at_each_end_of_the_sweep():
    vgs, current = exponential(1.46)
    thermal = slope.thermal_voltage(27.0)
    assert slope.slope_factor(vgs, current, current[0], thermal) == pytest.approx(1.46, rel=1e-6)
    assert slope.slope_factor(vgs, current, current[-1], thermal) == pytest.approx(1.46, rel=1e-6)


@pytest.mark.parametrize("end, factor", [(0, 0.999), (-1, 1.001)])
def test_slope_fails_just_outside_the_sweep(end, factor):
    vgs, current = exponential(1.46)
    with pytest.raises(SlopeError, match="outside the swept range"):
        slope.slope_factor(vgs, current, current[end] * factor, slope.thermal_voltage(27.0))


def test_slope_fails_when_the_current_falls_near_the_bias():
    vgs, current = exponential(1.46)
    current[60] = current[58]
    with pytest.raises(SlopeError, match="does not rise"):
        slope.slope_factor(vgs, current, current[59], slope.thermal_voltage(27.0))


def test_slope_ignores_a_flat_floor_far_below_the_bias():
    vgs, current = exponential(1.46)
    current[:5] = current[5]
    assert slope.slope_factor(vgs, current, current[100], slope.thermal_voltage(27.0)) == pytest.approx(1.46, rel=1e-9)


@pytest.mark.parametrize("points", [0, 1, 2])
def test_slope_fails_on_too_short_a_sweep(points):
    vgs, current = exponential(1.46)
    with pytest.raises(SlopeError, match="at least three"):
        slope.slope_factor(vgs[:points], current[:points], 1e-15, slope.thermal_voltage(27.0))


# Slope factor from gm

def test_gm_factor_of_a_known_point():
    thermal = slope.thermal_voltage(27.0)
    assert slope.gm_factor(50e-9, 50e-9 / (1.46 * thermal), thermal) == pytest.approx(1.46)


@pytest.mark.parametrize("current, gm", [(50e-9, 0.0), (0.0, 1e-6), (50e-9, -1e-6)])
def test_gm_factor_fails_without_positive_current_and_gm(current, gm):
    with pytest.raises(SlopeError, match="no positive current and gm"):
        slope.gm_factor(current, gm, 0.025)


# Agreement of the two factors

@pytest.mark.parametrize("n_slope, n_gm", [(1.0, 1.0499), (1.0499, 1.0), (2.0, 2.0)])
def test_agreement_within_five_percent(n_slope, n_gm):
    slope.check_agreement(n_slope, n_gm)


@pytest.mark.parametrize("n_slope, n_gm", [(1.0, 1.0501), (1.0501, 1.0)])
def test_agreement_fails_just_past_five_percent(n_slope, n_gm):
    with pytest.raises(SlopeError, match="differ by more than 5%"):
        slope.check_agreement(n_slope, n_gm)


# Parsing of committed ngspice outputs

def test_reads_the_sweep_of_a_good_output():
    vgs, current = slope.read_sweep((CASES / "tt_nmos.txt").read_text())
    assert len(vgs) == slope.sweep_points() == 341
    assert vgs[0] == pytest.approx(-0.5)
    assert vgs[-1] == pytest.approx(1.2)
    assert vgs[220] == pytest.approx(0.6)
    assert current[220] == pytest.approx(5.001590957802e-08)


def test_reads_the_operating_point_of_a_good_output():
    vgs, current, gm = slope.read_operating_point((CASES / "tt_nmos.txt").read_text())
    assert vgs == pytest.approx(0.599983)
    assert current == pytest.approx(OP_CURRENT)
    assert gm == pytest.approx(OP_GM)


def test_extracts_both_factors_of_a_good_output():
    result = slope.extract((CASES / "tt_nmos.txt").read_text(), TT, NMOS)
    thermal = slope.thermal_voltage(27.0)
    assert result.n_gm == pytest.approx(OP_CURRENT / (OP_GM * thermal), rel=1e-12)
    assert result.n_slope == pytest.approx(result.n_gm, rel=1e-3)
    print(f"tt nmos: n from slope {result.n_slope:.4f}, n from gm {result.n_gm:.4f}")


def test_garbled_sweep_row_fails():
    with pytest.raises(SlopeError, match="line 237: sweep row 220 is not an index and three numbers"):
        slope.extract((CASES / "tt_nmos_garbled.txt").read_text(), TT, NMOS)


def test_output_without_the_gm_line_fails():
    with pytest.raises(SlopeError, match="missing .*gm_op"):
        slope.extract((CASES / "tt_nmos_no_gm.txt").read_text(), TT, NMOS)


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_empty_output_fails(text):
    with pytest.raises(SlopeError, match="empty"):
        slope.read_sweep(text)


def test_output_without_the_sweep_fails():
    text = "\n".join(line for line in (CASES / "tt_nmos.txt").read_text().splitlines() if not line.startswith("Index"))
    with pytest.raises(SlopeError, match="no sweep table"):
        slope.read_sweep(text)


def test_sweep_table_given_twice_fails():
    text = (CASES / "tt_nmos.txt").read_text()
    with pytest.raises(SlopeError, match="more than once"):
        slope.read_sweep(text + text)


def test_cut_short_sweep_fails():
    lines = (CASES / "tt_nmos.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if not re.match(r"^(3[0-9][0-9])\t", line))
    with pytest.raises(SlopeError, match="has 300 rows, not 341"):
        slope.extract(text, TT, NMOS)


def test_bias_current_outside_the_sweep_fails():
    high = Device("nmos", "sg13_hv_nmos", 1e-6, 4e-6, 1e-3, 1)
    with pytest.raises(SlopeError, match="outside the swept range"):
        slope.extract((CASES / "tt_nmos.txt").read_text(), TT, high)


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_operating_point_within_one_percent_of_the_bias(ratio):
    device = Device("nmos", "sg13_hv_nmos", 1e-6, 4e-6, OP_CURRENT / ratio, 1)
    slope.extract((CASES / "tt_nmos.txt").read_text(), TT, device)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_operating_point_just_off_the_bias_fails(ratio):
    device = Device("nmos", "sg13_hv_nmos", 1e-6, 4e-6, OP_CURRENT / ratio, 1)
    with pytest.raises(SlopeError, match="not the bias current"):
        slope.extract((CASES / "tt_nmos.txt").read_text(), TT, device)


# Specification corners

def test_reads_corners_with_units(tmp_path):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 V", "27 C"), ("ss_cold", "ss", "3.0 V", "-40 C")])
    assert slope.read_corners(path) == [Corner("tt", "tt", 3.3, 27.0), Corner("ss_cold", "ss", 3.0, -40.0)]


def test_reads_the_default_specification():
    corners = slope.read_corners(slope.SPEC)
    assert {corner.process for corner in corners} <= set(slope.PROCESSES)
    assert "tt" in [corner.name for corner in corners]


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_reads_a_skewed_process(tmp_path, process):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 V", "27 C"), ("skewed", process, "3.0 V", "85 C")])
    assert slope.read_corners(path)[1] == Corner("skewed", process, 3.0, 85.0)


@pytest.mark.parametrize("process", ["snf", "TT", "typical"])
def test_unknown_process_fails(tmp_path, process):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 V", "27 C"), ("odd", process, "3.3 V", "27 C")])
    with pytest.raises(SlopeError, match=rf"corners\[1\]\.process: '{process}' is not one of tt, ss, ff, sf, fs"):
        slope.read_corners(path)


def test_skewed_deck_reads_its_own_section():
    deck = slope.deck_text(Corner("sf_hot", "sf", 3.0, 85.0), PMOS, "/models")
    assert ".lib /models/cornerMOShv.lib mos_sf\n" in deck
    assert "Vs s 0 3\n" in deck


@pytest.mark.parametrize("temperature", ["27", "27 K", "warm C", "nan C"])
def test_garbled_temperature_fails(tmp_path, temperature):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 V", temperature)])
    with pytest.raises(SlopeError, match=r"corners\[0\]\.temperature: .* is not a number in C"):
        slope.read_corners(path)


def test_garbled_supply_fails(tmp_path):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 mV", "27 C")])
    with pytest.raises(SlopeError, match=r"corners\[0\]\.supply"):
        slope.read_corners(path)


def test_corner_given_twice_fails(tmp_path):
    path = spec_file(tmp_path, [("tt", "tt", "3.3 V", "27 C"), ("tt", "ss", "3.0 V", "-40 C")])
    with pytest.raises(SlopeError, match="tt given twice"):
        slope.read_corners(path)


def test_corner_without_process_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("corners:\n  - name: tt\n    supply: 3.3 V\n    temperature: 27 C\n")
    with pytest.raises(SlopeError, match=r"corners\[0\]: missing process"):
        slope.read_corners(path)


def test_specification_without_corners_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("kit: ihp-sg13g2\n")
    with pytest.raises(SlopeError, match="no list of corners"):
        slope.read_corners(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SlopeError, match="no specification"):
        slope.read_corners(tmp_path / "absent.yaml")


# Deck

def test_nmos_deck_has_source_at_ground():
    deck = slope.deck_text(TT, NMOS, "/models")
    assert ".lib /models/cornerMOShv.lib mos_tt" in deck
    assert "Vs s 0 0\n" in deck
    assert "Vd d s 1\n" in deck
    assert "dc Vg -0.5 1.2 0.005" in deck
    assert "@n.x1.nsg13_hv_nmos[gm]" in deck
    assert "{{" not in deck


def test_pmos_deck_has_source_at_the_supply():
    corner = Corner("ss_cold", "ss", 3.0, -40.0)
    deck = slope.deck_text(corner, PMOS, "/models")
    assert "mos_ss" in deck
    assert ".temp -40\n" in deck
    assert "Vs s 0 3\n" in deck
    assert "Vd d s -1\n" in deck
    assert "dc Vg 0.5 -1.2 -0.005" in deck
    assert "X1 d g s s sg13_hv_pmos w=3e-07 l=4e-07 ng=1" in deck


def test_fill_fails_on_a_placeholder_without_value():
    with pytest.raises(SlopeError, match="needs values for width"):
        slope.fill("X1 d g s s {{device}} w={{width}}", {"device": "sg13_hv_nmos"})


# Failing ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SlopeError, match="ngspice is not on the PATH"):
        slope.probe(TT, NMOS, tmp_path / "work", PDK_ROOT)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: fake ngspice'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(SlopeError, match="ngspice failed with exit status 1"):
        slope.probe(TT, NMOS, tmp_path / "work", PDK_ROOT)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(SlopeError, match="no ihp-sg13g2 .spiceinit"):
        slope.probe(TT, NMOS, tmp_path / "work", tmp_path / "nokit")


# Committed result table

def test_table_says_who_generated_it():
    assert TABLE.read_text().splitlines()[0] == "# Generated by data/slope/slope.py from specs/blh_sg13g2.yaml"


def test_table_covers_every_corner_and_device():
    table = slope.read_table(TABLE)
    corners = [corner.name for corner in slope.read_corners(slope.SPEC)]
    assert set(table) == {(corner, device.name) for corner in corners for device in slope.DEVICES}


def test_table_factors_agree_within_five_percent():
    for (corner, device), (n_slope, n_gm) in slope.read_table(TABLE).items():
        print(f"{corner} {device}: n from slope {n_slope:.4f}, n from gm {n_gm:.4f}")
        assert abs(n_gm - n_slope) <= 0.05 * min(n_slope, n_gm)


def test_readme_table_matches_the_table():
    rows = {}
    for line in README.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[1] in ("nmos", "pmos"):
            rows[(words[0], words[1])] = (float(words[2]), float(words[3]))
    assert rows == slope.read_table(TABLE)


def test_table_round_trips(tmp_path):
    results = [slope.Result("tt", "nmos", 0.6, 2.1298, 2.1293), slope.Result("tt", "pmos", 0.23, 1.5215, 1.5215)]
    path = tmp_path / "slope.txt"
    path.write_text(slope.format_table(results, "specs/blh_sg13g2.yaml"))
    assert slope.read_table(path) == {("tt", "nmos"): (2.1298, 2.1293), ("tt", "pmos"): (1.5215, 1.5215)}


@pytest.mark.parametrize("body, message", [
    ("corner device n_slope n_gm\ntt nmos 2.13 x\n", "line 3 is not a corner"),
    ("corner device n_slope n_gm\ntt nmos 2.13\n", "line 3 is not a corner"),
    ("corner device n_slope n_gm\ntt nmos 2.13 2.13\ntt nmos 2.14 2.14\n", "given twice"),
    ("corner device n\ntt nmos 2.13 2.13\n", "line 2 is not the header"),
    ("corner device n_slope n_gm\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, body, message):
    path = tmp_path / "slope.txt"
    path.write_text("# Generated by data/slope/slope.py from specs/blh_sg13g2.yaml\n" + body)
    with pytest.raises(SlopeError, match=message):
        slope.read_table(path)


def test_table_without_its_title_fails(tmp_path):
    path = tmp_path / "slope.txt"
    path.write_text("corner device n_slope n_gm\ntt nmos 2.13 2.13\n")
    with pytest.raises(SlopeError, match="line 1 does not say"):
        slope.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SlopeError, match="no slope table"):
        slope.read_table(tmp_path / "absent.txt")


# Live ngspice run

def test_live_tt_nmos_matches_the_table(tmp_path):
    corner = next(corner for corner in slope.read_corners(slope.SPEC) if corner.name == "tt")
    result = slope.probe(corner, NMOS, tmp_path, PDK_ROOT)
    n_slope, n_gm = slope.read_table(TABLE)[("tt", "nmos")]
    print(f"live tt nmos: n from slope {result.n_slope:.4f}, n from gm {result.n_gm:.4f}")
    print(f"table tt nmos: n from slope {n_slope:.4f}, n from gm {n_gm:.4f}")
    assert result.n_slope == pytest.approx(n_slope, rel=0.01)
    assert result.n_gm == pytest.approx(n_gm, rel=0.01)
