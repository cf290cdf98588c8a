"""Operating point drift measurement tests"""

import os
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from dcpoint import OP_FILE, TRAN_FILE, drift_figures, main, read_raw  # noqa: E402
from kaolin import ngspice  # noqa: E402
from kaolin.figures import FigureError, read_figures  # noqa: E402

# Limits of the rows dc_point_sense and dc_point_nodes, in mV
SENSE_LIMIT_MV = 0.1
NODE_LIMIT_MV = 1.0


def raw_text(names, rows, plot="Transient Analysis"):
    """Return an ngspice ASCII raw file of real vectors."""
    lines = [
        "Title: * test deck",
        "Date: Wed Dec 23 02:44:30  2026",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_run(folder, start, end, end_time=4e-4):
    """Write a run folder whose operating point is start and whose transient ends at end."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(start)
    (folder / OP_FILE).write_text(raw_text(names, [[start[name] for name in names]], "Operating Point"))
    tran_names = ["time"] + names
    first = [0.0] + [start[name] for name in names]
    last = [end_time] + [end[name] for name in names]
    (folder / TRAN_FILE).write_text(raw_text(tran_names, [first, last]))
    return folder


def nodes(sense=1.0, amp=1.1, lp=0.7, ibias=0.62):
    return {
        "v(vdd)": 3.3, "v(sense)": sense, "v(ibias)": ibias, "v(xdut.v_amp)": amp, "v(xdut.v_lp)": lp,
        "i(vdd)": -7e-7,
    }


# Figures

def test_drifts_are_taken_from_the_op_and_the_last_point(tmp_path):
    print("checking the drift of SENSE and of the worst inner node")
    folder = write_run(tmp_path, nodes(), nodes(sense=1.00005, amp=1.1003, lp=0.6999))
    figures, worst = drift_figures(folder)
    assert figures["sense_drift_mv"] == pytest.approx(0.05)
    assert figures["node_drift_mv"] == pytest.approx(0.3)
    assert worst == "v(xdut.v_amp)"


def test_falling_node_counts_as_drift(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes(sense=0.99995, lp=0.698))
    figures, worst = drift_figures(folder)
    assert figures["sense_drift_mv"] == pytest.approx(0.05)
    assert figures["node_drift_mv"] == pytest.approx(2.0)
    assert worst == "v(xdut.v_lp)"


def test_held_supply_and_currents_are_left_out(tmp_path):
    start = nodes()
    end = dict(nodes(), **{"v(vdd)": 0.0, "i(vdd)": 1.0})
    figures, _ = drift_figures(write_run(tmp_path, start, end))
    assert figures["node_drift_mv"] == pytest.approx(0.0)


def test_bias_node_fed_by_a_current_counts_as_drift(tmp_path):
    figures, worst = drift_figures(write_run(tmp_path, nodes(), nodes(ibias=0.625)))
    assert worst == "v(ibias)"
    assert figures["node_drift_mv"] == pytest.approx(5.0)


# Worst node in both orders

def test_larger_drift_first_is_picked(tmp_path):
    figures, worst = drift_figures(write_run(tmp_path, nodes(), nodes(amp=1.103, lp=0.701)))
    assert worst == "v(xdut.v_amp)"
    assert figures["node_drift_mv"] == pytest.approx(3.0)


def test_larger_drift_second_is_picked(tmp_path):
    figures, worst = drift_figures(write_run(tmp_path, nodes(), nodes(amp=1.101, lp=0.703)))
    assert worst == "v(xdut.v_lp)"
    assert figures["node_drift_mv"] == pytest.approx(3.0)


# Limits as printed

@pytest.mark.parametrize("sense_mv, node_mv, passes", [
    (0.099, 0.99, True),
    (0.101, 0.99, False),
    (0.099, 1.01, False),
])
def test_printed_figures_sit_on_the_right_side_of_each_limit(tmp_path, monkeypatch, capsys, sense_mv, node_mv, passes):
    end = nodes(sense=1.0 + sense_mv * 1e-3, amp=1.1 + node_mv * 1e-3)
    folder = write_run(tmp_path, nodes(), end)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main() == 0
    figures = read_figures(capsys.readouterr().out, required=["sense_drift_mv", "node_drift_mv"])
    met = figures["sense_drift_mv"] <= SENSE_LIMIT_MV and figures["node_drift_mv"] <= NODE_LIMIT_MV
    assert met == passes


# Missing and garbled inputs

def test_transient_that_stops_early_fails(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes(), end_time=2e-5)
    with pytest.raises(FigureError, match="before the 400 us"):
        drift_figures(folder)


def test_transient_just_short_of_its_end_fails_and_at_its_end_passes(tmp_path):
    with pytest.raises(FigureError, match="before the 400 us"):
        drift_figures(write_run(tmp_path / "short", nodes(), nodes(), end_time=4e-4 - 1e-8))
    figures, _ = drift_figures(write_run(tmp_path / "full", nodes(), nodes(), end_time=4e-4))
    assert figures["sense_drift_mv"] == pytest.approx(0.0)


def test_plots_given_the_wrong_way_round_fail(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes())
    op_text = (folder / OP_FILE).read_text()
    (folder / OP_FILE).write_text(op_text.replace("Plotname: Operating Point", "Plotname: Transient Analysis"))
    with pytest.raises(FigureError, match="not of 'Operating Point'"):
        drift_figures(folder)


def test_missing_transient_fails(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path, nodes(), nodes())
    (folder / TRAN_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main() == 1
    assert "no raw file" in capsys.readouterr().err


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_garbled_value_fails(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes())
    text = (folder / TRAN_FILE).read_text().replace("1.100000000000e+00", "1.1x0e+00", 1)
    (folder / TRAN_FILE).write_text(text)
    with pytest.raises(FigureError, match="not a number"):
        drift_figures(folder)


def test_truncated_values_fail(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes())
    lines = (folder / TRAN_FILE).read_text().splitlines()
    (folder / TRAN_FILE).write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(FigureError, match="words"):
        read_raw(folder / TRAN_FILE, "Transient Analysis")


def test_header_without_counts_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nVariables:\n\t0\tv(sense)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(FigureError, match="count"):
        read_raw(path, "Operating Point")


def test_complex_values_fail(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(raw_text(["v(sense)"], [[1.0]], "Operating Point").replace("Flags: real", "Flags: complex"))
    with pytest.raises(FigureError, match="complex"):
        read_raw(path, "Operating Point")


def test_missing_sense_fails(tmp_path):
    start = {"v(xdut.v_amp)": 1.1}
    with pytest.raises(FigureError, match="v\\(sense\\)"):
        drift_figures(write_run(tmp_path, start, start))


def test_different_node_lists_fail(tmp_path):
    folder = write_run(tmp_path, nodes(), nodes())
    names = ["time", "v(sense)", "v(xdut.v_amp)"]
    (folder / TRAN_FILE).write_text(raw_text(names, [[0.0, 1.0, 1.1], [4e-4, 1.0, 1.1]]))
    with pytest.raises(FigureError, match="different nodes"):
        drift_figures(folder)


# Operating point at the failing crossing

DCPOINT_CASES = ROOT / "tests" / "cases" / "dcpoint"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OPTIONS = tomllib.loads((ROOT / "signoff" / "blh.toml").read_text())["spice"]["options"]
FIGURES = ["sense_op_v", "boost_lp_op_v", "sense_end_v", "boost_lp_end_v"]


def run_sf_cold(tmp_path, cells, options=OPTIONS, seed=1, mismatch=False):
    """Run the sf, 3.0 V, -40 C deck on a netlist and return its log."""
    deck = (DCPOINT_CASES / "sf_cold.sp").read_text().format(
        pdk=PDK_ROOT, suffix="_mismatch" if mismatch else "", seed=seed, options=options,
        shaper=ROOT / "benches" / "shaper.spice", cells=cells)
    print(f"dcpoint: ngspice at sf, 3.0 V, -40 C on {cells.name}, seed {seed}, {options}", flush=True)
    return ngspice.run(tmp_path, deck, PDK_ROOT, name="sf_cold.sp")


def test_operating_point_at_sf_cold_is_the_end_of_power_up(tmp_path):
    figures = read_figures(run_sf_cold(tmp_path, ROOT / "cells" / "blh.spice"), FIGURES)
    assert abs(figures["sense_op_v"] - figures["sense_end_v"]) * 1e3 < SENSE_LIMIT_MV
    assert abs(figures["boost_lp_op_v"] - figures["boost_lp_end_v"]) * 1e3 < NODE_LIMIT_MV


def test_boost_switches_on_the_supply_side_leave_their_node_to_the_solver(tmp_path):
    figures = read_figures(run_sf_cold(tmp_path, DCPOINT_CASES / "blh_boost_on_supply.spice"), FIGURES)
    assert abs(figures["sense_op_v"] - figures["sense_end_v"]) * 1e3 < SENSE_LIMIT_MV
    assert abs(figures["boost_lp_op_v"] - figures["boost_lp_end_v"]) > 0.5


def test_default_pivot_tolerance_fails_a_mismatch_sample_at_sf_cold(tmp_path):
    cells = ROOT / "cells" / "blh.spice"
    log = run_sf_cold(tmp_path / "default", cells, options="gmin=1e-15", seed=10, mismatch=True)
    assert "operating point could not be simulated" in log
    figures = read_figures(run_sf_cold(tmp_path / "configured", cells, seed=10, mismatch=True), FIGURES)
    assert abs(figures["sense_op_v"] - figures["sense_end_v"]) * 1e3 < SENSE_LIMIT_MV
