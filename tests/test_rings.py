"""Guard-ring check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "rings"))

import make_cases as cases  # noqa: E402
from make_cases import GAP, RING, STEP  # noqa: E402

SCRIPT = ROOT / "layout" / "rings.py"
NARROWER = round(RING - 0.005, 3)


def check(config, timeout=120):
    """Run the guard-ring check on a configuration and return the finished process."""
    print(f"rings.py --config {config}")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(config)],
        cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    print(result.stdout)
    print(result.stderr)
    return result


def faults(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]


def a_ring(tap):
    return {"ptap": "a ptap ring", "ntap": "an ntap ring"}[tap]


# Ring width

def test_ring_at_the_least_width_passes(tmp_path):
    result = check(cases.one_cell(tmp_path, "closed", cases.closed_pair))
    assert result.returncode == 0
    assert "closed: ptap ring (-2, -2; 4, 3) um, 1 um wide, around 1 MOS" in result.stdout
    assert f"closed: ntap ring (-2, {STEP - 2:g}; 4, {STEP + 3:g}) um, 1 um wide, around 1 MOS" in result.stdout
    assert "rings: PASS, 2 MOS in closed rings in closed" in result.stdout


@pytest.mark.parametrize("kind, tap", [("nMOS", "ptap"), ("pMOS", "ntap")])
def test_ring_one_grid_step_narrower_fails(tmp_path, kind, tap):
    sides = (RING, RING, NARROWER, RING)
    result = check(cases.one_cell(tmp_path, "narrow", cases.in_ring(kind, tap, sides=sides)))
    assert result.returncode == 1
    assert faults(result) == [
        f"FAIL narrow: {kind} (0, 0; 2, 1) um lies in {a_ring(tap)} (-2, -2; {4 - 0.005:g}, 3) um "
        f"only {NARROWER:g} um wide at (3, -1; {4 - 0.005:g}, 2) um, under the 1 um that the layout scripts draw"
    ]


@pytest.mark.parametrize("left, right", [(0.99, 0.995), (0.995, 0.99)])
def test_narrowest_side_is_reported_in_either_order(tmp_path, left, right):
    result = check(cases.one_cell(tmp_path, "narrow", cases.in_ring("nMOS", "ptap", sides=(left, RING, right, RING))))
    assert result.returncode == 1
    (fault,) = faults(result)
    assert "only 0.99 um wide at" in fault
    if left < right:
        assert "at (-1.99, -1; -1, 2) um" in fault
    else:
        assert "at (3, -1; 3.99, 2) um" in fault


def test_wider_ring_passes_and_prints_its_width(tmp_path):
    sides = (RING + 0.5, RING, RING + 0.25, RING)
    result = check(cases.one_cell(tmp_path, "wide", cases.in_ring("nMOS", "ptap", sides=sides)))
    assert result.returncode == 0
    assert "wide: ptap ring (-2.5, -2; 4.25, 3) um, 1 um wide, around 1 MOS" in result.stdout


# Gaps

@pytest.mark.parametrize("kind, tap", [("nMOS", "ptap"), ("pMOS", "ntap")])
def test_ring_with_a_one_grid_gap_fails_and_names_the_gap(tmp_path, kind, tap):
    result = check(cases.one_cell(tmp_path, "gap", cases.in_ring(kind, tap, gap=GAP)))
    assert result.returncode == 1
    assert faults(result) == [
        f"FAIL gap: {kind} (0, 0; 2, 1) um lies in no closed {tap} ring: "
        f"the nearest {tap} ring is broken at (1, -2; 1.005, -1) um, a gap of 0.005 um"
    ]


def test_ring_with_a_whole_side_missing_fails(tmp_path):
    side = cases.db.DBox(-2.0, -2.0, 4.0, -1.0)
    result = check(cases.one_cell(tmp_path, "side", cases.in_ring("nMOS", "ptap", gap=side)))
    assert result.returncode == 1
    (fault,) = faults(result)
    assert fault == "FAIL side: nMOS (0, 0; 2, 1) um lies in no closed ptap ring: the nearest ptap, (-2, -1; 4, 3) um, does not close around it"


def test_device_with_no_tap_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "bare", lambda cell: cases.mos(cell, "nMOS")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL bare: nMOS (0, 0; 2, 1) um lies in no closed ptap ring, and the cell has no ptap"]


# Cells in both orders

def closed_and_open(tmp_path, order):
    gds = cases.write_gds(tmp_path / "two.gds", {
        "closed_cell": cases.in_ring("nMOS", "ptap"),
        "open_cell": cases.in_ring("nMOS", "ptap", gap=GAP),
    })
    return cases.write_config(tmp_path / "two.toml", [(name, gds) for name in order])


@pytest.mark.parametrize("order", [("closed_cell", "open_cell"), ("open_cell", "closed_cell")])
def test_only_the_open_cell_fails(tmp_path, order):
    result = check(closed_and_open(tmp_path, order))
    assert result.returncode == 1
    assert "closed_cell: ptap ring (-2, -2; 4, 3) um, 1 um wide, around 1 MOS" in result.stdout
    (fault,) = faults(result)
    assert fault.startswith("FAIL open_cell: nMOS (0, 0; 2, 1) um lies in no closed ptap ring")
    assert "closed_cell" not in "\n".join(faults(result))


# Ring of the wrong kind

def test_nmos_in_an_ntap_ring_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "wrong", cases.in_ring("nMOS", "ntap", well="band")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL wrong: nMOS (0, 0; 2, 1) um lies in an ntap ring (-2, -2; 4, 3) um, not a ptap ring"]


def test_pmos_in_a_ptap_ring_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "wrong", cases.in_ring("pMOS", "ptap")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL wrong: pMOS (0, 0; 2, 1) um lies in a ptap ring (-2, -2; 4, 3) um, not an ntap ring"]


def test_nmos_in_the_well_of_an_ntap_ring_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "wrong", cases.in_ring("nMOS", "ntap")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL wrong: the MOS (0, 0; 2, 1) um lies inside NWell without pSD, so it is neither nMOS nor pMOS"]


def test_pmos_in_a_well_apart_from_its_ring_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "apart", cases.in_ring("pMOS", "ntap", well="band")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL apart: pMOS (0, 0; 2, 1) um lies in an ntap ring whose NWell is not the NWell of the device"]


# Inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    config = cases.write_config(tmp_path / "missing.toml", [("closed", tmp_path / "absent.gds")])
    result = check(config)
    assert result.returncode == 1
    assert faults(result) == [f"FAIL closed: the layout {tmp_path / 'absent.gds'} does not exist (make gds draws it)"]


def test_cell_missing_from_the_gds_fails(tmp_path):
    gds = cases.write_gds(tmp_path / "other.gds", {"other": cases.closed_pair})
    result = check(cases.write_config(tmp_path / "missing.toml", [("closed", gds)]))
    assert result.returncode == 1
    assert faults(result) == [f"FAIL closed: {gds} holds no cell closed (cells: other)"]


@pytest.mark.parametrize("content", [b"not a layout\n", b"", None])
def test_garbled_gds_fails(tmp_path, content):
    gds = tmp_path / "garbled.gds"
    if content is None:
        # Cut a real GDS short, inside its first cell
        cases.write_gds(gds, {"closed": cases.closed_pair})
        gds.write_bytes(gds.read_bytes()[:300])
    else:
        gds.write_bytes(content)
    result = check(cases.write_config(tmp_path / "garbled.toml", [("closed", gds)]))
    assert result.returncode == 1
    (fault,) = faults(result)
    assert fault.startswith(f"FAIL closed: cannot read {gds} as a layout")


def test_cell_without_a_mos_fails(tmp_path):
    result = check(cases.one_cell(tmp_path, "empty", lambda cell: cases.ring(cell, "ptap")))
    assert result.returncode == 1
    assert faults(result) == ["FAIL empty: no MOS device (Activ under GatPoly) to check"]


def test_configuration_without_a_drawn_cell_fails(tmp_path):
    config = tmp_path / "undrawn.toml"
    config.write_text('[[cell]]\nname = "blh"\nlayout = ""\nschematic = "cells/blh.spice"\n')
    result = check(config)
    assert result.returncode == 2
    assert f"rings: FAIL {config} has no [[cell]] with a layout, so there is nothing to check" in result.stdout


def test_missing_configuration_fails(tmp_path):
    result = check(tmp_path / "absent.toml")
    assert result.returncode == 2
    assert f"rings: FAIL cannot read the configuration {tmp_path / 'absent.toml'}" in result.stdout


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[[cell]\nname = \n")
    result = check(config)
    assert result.returncode == 2
    assert f"rings: FAIL {config} is not valid TOML" in result.stdout


# The drawn LP stage

def test_drawn_lpstage_passes():
    print("make gds")
    built = subprocess.run(["make", "gds"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(built.stdout)
    print(built.stderr)
    assert built.returncode == 0
    result = check(ROOT / "signoff" / "blh.toml")
    assert result.returncode == 0
    lpstage = [line for line in result.stdout.splitlines() if line.startswith("lpstage: ")]
    assert [line.split()[1] for line in lpstage] == ["ptap", "ntap", "ntap"]
    assert all(", 1 um wide, around " in line for line in lpstage)
    assert "rings: PASS" in result.stdout
