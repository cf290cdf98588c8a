"""Crossing study tests"""

import csv
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import crossings  # noqa: E402
from crossings import (CROSSINGS, Crossing, StudyError, config_text, figure_limits, parse_output, plan,  # noqa: E402
                       read_corners, read_specs, rewrite_design, worst)

CASES = ROOT / "tests" / "cases" / "crossings"
CORNER = "ss_cold"
SENSE_V = 1.00437


@pytest.fixture
def study(tmp_path, monkeypatch):
    """Lay out the case runs of ss_cold as the study leaves them, and point the study at them.

    The project ignores *.log and *.raw files, so the cases hold each deck's
    output and the dcpoint bench's raw file under other names.
    """
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    for text in runs.glob("*/spec/*/*/deck_output.txt"):
        text.rename(text.with_name("run.log"))
    for text in runs.glob("*/spec/dcpoint/*/dcpoint_op.txt"):
        text.rename(text.with_name("dcpoint_op.raw"))
    design = tmp_path / "design.rst"
    shutil.copyfile(CASES / "design.rst", design)
    monkeypatch.setattr(crossings, "CONFIG", CASES / "config.toml")
    monkeypatch.setattr(crossings, "LIMITS", CASES / "limits.toml")
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "RUNS", runs)
    monkeypatch.setattr(crossings, "RESULTS", tmp_path / "crossings.txt")
    monkeypatch.setattr(crossings, "DESIGN", design)
    return tmp_path


def run_study(capsys):
    """Read the case runs again and return the exit status, the output and the errors."""
    print(f"crossings --no-run --crossings {CORNER}")
    status = crossings.main(["--no-run", "--crossings", CORNER])
    out, err = capsys.readouterr()
    print(out)
    print(err)
    return status, out, err


def sim_output(study, bench):
    return study / "runs" / f"{bench}_{CORNER}" / crossings.SIM_OUTPUT


def design_table(study):
    text = (study / "design.rst").read_text()
    return text[text.index(crossings.BEGIN):text.index(crossings.END)]


def csv_rows(table):
    """Return the header and body rows of the rst csv-tables in table, as lists of cells."""
    rows = []
    for line in table.splitlines():
        text = line.strip()
        if text.startswith(":header: "):
            text = text[len(":header: "):]
        elif not text.startswith('"'):
            continue
        rows.append(next(csv.reader([text], skipinitialspace=True)))
    return rows


def rst_row(table, figure):
    """Return the cells after the first of the rst csv-table row whose first cell names figure."""
    return next(row[1:] for row in csv_rows(table) if row[0] == f"``{figure}``")


# Worst values in both orders

@pytest.mark.parametrize("values, low, high, expected", [
    ({"a": 1.0, "b": 3.0}, None, 5, (3.0, "b")),
    ({"a": 3.0, "b": 1.0}, None, 5, (3.0, "a")),
    ({"a": 61.0, "b": 75.0}, 60, None, (61.0, "a")),
    ({"a": 75.0, "b": 61.0}, 60, None, (61.0, "b")),
    ({"a": -12.0, "b": 9.0}, -20, 20, (-12.0, "a")),
    ({"a": 9.0, "b": -12.0}, -20, 20, (-12.0, "b")),
    ({"a": 12.0, "b": -9.0}, -20, 20, (12.0, "a")),
    ({"a": 0.21, "b": 0.37}, 0.2, 0.4, (0.21, "a")),
    ({"a": 0.37, "b": 0.21}, 0.2, 0.4, (0.21, "b")),
])
def test_worst_follows_the_limit_in_both_orders(values, low, high, expected):
    found = worst(values, low, high)
    print(f"{values} within {low} and {high}: worst {found}")
    assert found == [expected]


@pytest.mark.parametrize("values", [{"a": 2.0, "b": 7.0, "c": 4.0}, {"a": 7.0, "b": 4.0, "c": 2.0}])
def test_figure_without_a_limit_gives_its_range(values):
    found = worst(values, None, None)
    print(f"{values}: range {found}")
    assert [value for value, _ in found] == [2.0, 7.0]


def test_failed_values_are_left_out_and_all_failed_gives_nothing():
    assert worst({"a": None, "b": 3.0, "c": 1.0}, None, 5) == [(3.0, "b")]
    assert worst({"a": None, "b": None}, None, 5) == []


def test_spread_rows_give_their_figure_no_direction():
    limits = figure_limits(read_specs([CASES / "config.toml", CASES / "limits.toml"]))
    print(limits)
    assert limits["op.offset_mv"] == (-20, 20)
    assert limits["op.limit_ratio"] == (1.5, None)
    assert "op.limit_ratio_ln" not in limits


# Corners of the configuration

def test_matching_corner_is_reused_and_a_missing_one_added():
    corners = read_corners([CASES / "config.toml", CASES / "limits.toml"])
    planned = {crossing.name: (corner, added) for crossing, corner, added in plan(CROSSINGS, corners)}
    print(planned)
    assert planned["ss_cold"] == ("ss_cold", False)
    assert planned["fs_36_85"] == ("fs_hot", False)
    assert planned["ff_30_85_bcs"] == ("ff_30_85_bcs", True)
    assert planned["ff_30_85_wcs"] == ("ff_30_85_wcs", True)
    assert planned["cold_bcs"] == ("cold_bcs", True)


def test_configuration_gains_one_corner_per_added_crossing():
    base = (CASES / "config.toml").read_text()
    corners = read_corners([CASES / "config.toml", CASES / "limits.toml"])
    text = config_text(base, plan(CROSSINGS, corners))
    names = [corner["name"] for corner in tomllib.loads(text)["corner"]]
    print(names)
    assert text.startswith(base)
    assert names.count("fs_hot") == 1 and "fs_36_85" not in names and "ss_cold" not in names
    assert len(names) == len(set(names)) == 2 + 11
    added = next(corner for corner in tomllib.loads(text)["corner"] if corner["name"] == "ff_36_m40")
    assert added == {"name": "ff_36_m40", "process": "ff", "vdd": 3.6, "temp": -40}


def test_corner_of_a_crossing_name_with_other_conditions_is_refused():
    corners = [{"name": "sf_30_85", "process": "sf", "vdd": 3.3, "temp": 85}]
    with pytest.raises(StudyError, match="sf_30_85"):
        plan([Crossing("sf_30_85", "sf", 3.0, 85, None)], corners)


# Figure lines

def test_figure_line_gives_its_figures():
    figures, error = parse_output("pulse ff_hot: vfp_mv=0.70114, vfp_large_mv=0.84831\nrow x, met\n", "pulse", "ff_hot")
    assert figures == {"vfp_mv": 0.70114, "vfp_large_mv": 0.84831}
    assert error is None


def test_error_in_place_of_figures_fails_with_it():
    text = "op sf_30_m40: ngspice: Error: The operating point could not be simulated successfully.; see run.log\n"
    figures, error = parse_output(text, "op", "sf_30_m40")
    print(error)
    assert figures == {}
    assert error.startswith("ngspice: Error: The operating point")


def test_ngspice_error_of_a_sample_fails_the_run():
    text = "op tt: idd_ua=0.7\nop tt sample 3: ngspice: Error: timestep too small\nop tt sample 4: ngspice: Error: other\n"
    figures, error = parse_output(text, "op", "tt")
    assert figures == {"idd_ua": 0.7}
    assert error == "op tt sample 3: ngspice: Error: timestep too small"


def test_output_without_a_figure_line_fails():
    figures, error = parse_output("SIGNOFF ERROR: no such corner\n", "op", "tt")
    print(error)
    assert figures == {} and "no figure line" in error and "SIGNOFF ERROR" in error


@pytest.mark.parametrize("line", ["op tt: idd_ua=0.7, offset_mv=4.3x7", "op tt: idd_ua=0.7,offset_mv=4.37",
                                  "op tt: idd_ua=0.7, idd_ua=0.8", "op tt: idd_ua=nan"])
def test_garbled_figure_line_fails(line):
    figures, error = parse_output(line + "\n", "op", "tt")
    print(error)
    assert figures == {} and error.startswith("garbled figure line")


# Whole study on the case runs

def test_case_runs_give_both_outputs(study, capsys):
    status, out, _ = run_study(capsys)
    assert status == 0
    table = design_table(study)
    assert rst_row(table, "leak.gain_uv_per_na") == ["at most 20", "9.3", "9.3 at ss_cold"]
    assert rst_row(table, "op.offset_mv") == ["-20 to 20", "4.37", "4.37 at ss_cold"]
    assert ["``op.offset_mv``, 3sigma of 3 samples", "-20 to 20", "15.8"] in [row[:3] for row in csv_rows(table)]
    assert ["``op.limit_ratio``, worst of 3 samples", "at least 1.5", "1.65"] in [row[:3] for row in csv_rows(table)]
    assert ["``op.limit_ratio_ln``, sigma of 3 samples", "at most 0.173", "0.115"] in [row[:3] for row in csv_rows(table)]
    assert rst_row(table, "loop.a_amp")[-1] == "80.1 at every crossing"
    text = (study / "crossings.txt").read_text()
    assert text.startswith("# Generated by studies/crossings.py")
    assert "--crossings ss_cold on an uncommitted netlist" in text
    assert "DC point at ss_cold" in out and "Failures\nnone\n" in text


def test_every_table_row_holds_a_cell_per_column(study, capsys):
    run_study(capsys)
    tables = design_table(study).split(".. csv-table::")[1:]
    for table in tables:
        rows = csv_rows(table)
        counts = {len(row) for row in rows}
        print(f"{table.splitlines()[0]}: {len(rows) - 1} rows of {counts} cells")
        assert len(counts) == 1


def test_binding_figures_come_first(study, capsys):
    run_study(capsys)
    lines = [line for line in design_table(study).splitlines() if line.startswith('   "``')]
    figures = [line.split("``")[1] for line in lines]
    assert figures[:7] == ["leak.gain_uv_per_na", "loop.pm_deg", "pulse.vfp_mv", "pulse.vfp_large_mv", "op.idd_ua",
                           "op.offset_mv", "op.offset_mv"]


def test_failed_run_shows_failed_and_fails_the_study(study, capsys):
    sim_output(study, "op").write_text(
        "op ss_cold: ngspice: Error: The operating point could not be simulated successfully.; see run.log\n")
    status, _, err = run_study(capsys)
    assert status == 1
    assert "op at ss_cold: ngspice: Error: The operating point" in err
    table = design_table(study)
    assert rst_row(table, "op.idd_ua") == ["at most 2", "failed", "failed"]
    assert rst_row(table, "leak.gain_uv_per_na")[1] == "9.3"
    assert "Failures\nop at ss_cold: ngspice: Error" in (study / "crossings.txt").read_text()


def test_missing_figure_of_a_run_fails_the_study(study, capsys):
    sim_output(study, "leak").write_text("leak ss_cold: idd_ua=0.72618, offset_mv=4.37\n")
    status, _, err = run_study(capsys)
    assert status == 1
    assert "leak.gain_uv_per_na at ss_cold: the leak run did not give it" in err
    assert rst_row(design_table(study), "leak.gain_uv_per_na")[1:] == ["failed", "failed"]


def test_garbled_figure_line_fails_the_study(study, capsys):
    sim_output(study, "pulse").write_text("pulse ss_cold: vfp_mv=0.62, vfp_large_mv=0.6.8\n")
    status, _, err = run_study(capsys)
    assert status == 1
    assert "pulse at ss_cold: garbled figure line" in err
    assert rst_row(design_table(study), "pulse.vfp_mv")[1] == "failed"


def test_missing_run_folder_stops_the_study_before_writing(study, capsys):
    shutil.rmtree(study / "runs" / f"pulse_{CORNER}")
    status, _, err = run_study(capsys)
    assert status == 1
    assert "no run of pulse at ss_cold" in err and "without --no-run" in err
    assert not (study / "crossings.txt").exists()
    assert (study / "design.rst").read_text() == (CASES / "design.rst").read_text()


def test_too_few_samples_fail_the_sampled_row(study, capsys):
    values = study / "runs" / f"op_{CORNER}" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "sample 3" not in line) + "\n")
    status, _, err = run_study(capsys)
    assert status == 1
    assert "op.limit_ratio, worst of 3 samples at ss_cold" in err


# DC point

def set_startup_end(study, sense):
    wave = study / "runs" / f"startup_{CORNER}" / "spec" / "startup" / CORNER / "startup_wave.txt"
    lines = wave.read_text().splitlines()
    time, _, current, supply = lines[-1].split()
    wave.write_text("\n".join(lines[:-1] + [f"{time} {sense:.9e} {current} {supply}"]) + "\n")


@pytest.mark.parametrize("offset_mv, inside", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_dc_point_just_inside_and_past_its_limit(study, capsys, offset_mv, inside):
    set_startup_end(study, SENSE_V - offset_mv * 1e-3)
    status, out, err = run_study(capsys)
    assert (status == 0) == inside
    assert f"dcpoint: {offset_mv:+.3g} mV" in out
    assert ("over 0.1 mV" in err) != inside
    largest = csv_rows(design_table(study).split("csv-table:: Operating-point")[1])[1]
    assert largest[1] == f"{offset_mv:+.3g}" and (largest[3] == "yes") == inside


def test_dc_point_reads_every_bench(study, capsys):
    # Move the dcpoint bench's SENSE alone, so only its difference leaves zero
    raw = study / "runs" / f"dcpoint_{CORNER}" / "spec" / "dcpoint" / CORNER / "dcpoint_op.raw"
    raw.write_text(raw.read_text().replace("1.004370000000e+00", "1.004570000000e+00"))
    status, out, _ = run_study(capsys)
    assert status == 1
    assert "dcpoint: +0.2 mV, over 0.1 mV" in out
    for bench in ("op", "loop", "leak", "pulse", "startup"):
        assert f"  {bench}: " in out and f"  {bench}: +0.2" not in out


def test_dc_point_without_its_waveform_fails(study, capsys):
    (study / "runs" / f"pulse_{CORNER}" / "spec" / "pulse" / CORNER / "pulse_single.txt").unlink()
    status, out, err = run_study(capsys)
    assert status == 1
    assert "DC point of pulse at ss_cold: no waveform" in err
    assert '"failed", "pulse", "failed"' in design_table(study)


def test_dc_point_without_the_end_of_power_up_fails_every_bench(study, capsys):
    set_startup_end(study, float("nan"))
    status, out, err = run_study(capsys)
    assert status == 1
    for bench in crossings.DC_BENCHES:
        assert f"DC point of {bench} at ss_cold: no end of power-up" in err
    assert '"failed", "no end of power-up", "failed"' in design_table(study)


# Design notes

def test_design_table_replaces_what_stands_between_the_markers(tmp_path):
    path = tmp_path / "design.rst"
    shutil.copyfile(CASES / "design.rst", path)
    rewrite_design(path, "first table")
    rewrite_design(path, "second table")
    text = path.read_text()
    print(text)
    assert "second table" in text and "first table" not in text
    assert text.startswith((CASES / "design.rst").read_text().split(crossings.BEGIN)[0])
    assert text.endswith(crossings.END + (CASES / "design.rst").read_text().split(crossings.END)[1])


@pytest.mark.parametrize("marker", [crossings.BEGIN, crossings.END])
def test_design_rewrite_fails_without_a_marker(tmp_path, marker):
    path = tmp_path / "design.rst"
    original = (CASES / "design.rst").read_text().replace(marker + "\n", "")
    path.write_text(original)
    with pytest.raises(StudyError, match="once each"):
        rewrite_design(path, "table")
    assert path.read_text() == original


def test_design_rewrite_fails_with_a_marker_twice(tmp_path):
    path = tmp_path / "design.rst"
    path.write_text((CASES / "design.rst").read_text() + crossings.BEGIN + "\n")
    with pytest.raises(StudyError, match="once each"):
        rewrite_design(path, "table")


def test_design_rewrite_fails_with_the_markers_swapped(tmp_path):
    path = tmp_path / "design.rst"
    text = (CASES / "design.rst").read_text()
    path.write_text(text.replace(crossings.BEGIN, "swap").replace(crossings.END, crossings.BEGIN).replace("swap", crossings.END))
    with pytest.raises(StudyError, match="before"):
        rewrite_design(path, "table")


def test_study_stops_when_the_design_notes_lack_a_marker(study, capsys):
    design = study / "design.rst"
    design.write_text(design.read_text().replace(crossings.END + "\n", ""))
    status, _, err = run_study(capsys)
    assert status == 1
    assert "once each" in err


# Mismatch samples

def test_only_the_op_bench_runs_its_samples():
    for bench in crossings.BENCHES:
        command = crossings.signoff_command(bench, "ss_cold")
        print(bench, " ".join(command))
        assert ("--samples" in command) == (bench != "op")
        if bench != "op":
            assert command[command.index("--samples") + 1] == "0"
