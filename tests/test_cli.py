"""Command line tests"""

import importlib.util
import json
import math
import shutil
from pathlib import Path

import pytest

from kaolin.spec import load_spec

from conftest import kaolin, replace_once

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_SPEC = "specs/blh_sg13g2.yaml"
DEFAULT_LIMITS = ROOT / "signoff" / "blh.limits.toml"

TABLE_ONE = ("icmax_ratio", "t_dis_us", "vfp19_mv_0v8", "vfp19_mv_0v3", "a_cl_kohm", "f21")
COMPARED_ONLY = ("icmax1_na_paper", "lambda_paper")
VARIABLES = ("i_nl", "c1", "i_lp", "c2", "a_amp", "g0", "shift")


@pytest.fixture
def project(tmp_path):
    """Copy the default specification and limits into a project of their own."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    spec = tmp_path / "specs" / "blh_sg13g2.yaml"
    shutil.copy(ROOT / DEFAULT_SPEC, spec)
    shutil.copy(DEFAULT_LIMITS, tmp_path / "signoff" / "blh.limits.toml")
    return spec


def figures(text):
    """Return the name = value lines of text as a dict of floats."""
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


# Paper

def test_paper_prints_table_one():
    result = kaolin("paper")
    assert result.returncode == 0
    values = figures(result.stdout)
    for name in TABLE_ONE + COMPARED_ONLY:
        assert name in values, f"{name} missing from the paper table"
        assert math.isfinite(values[name])
    assert values["icmax1_na_paper"] == 5
    assert values["lambda_paper"] == 1.6
    assert "kaolin: " in result.stderr


# Usage

USAGE_ERRORS = [
    (),
    ("size",),
    ("design",),
    ("design", DEFAULT_SPEC, "--optimiser", "annealing"),
    ("design", DEFAULT_SPEC, "--optimiser", "optuna", "--trials", "0"),
    ("design", DEFAULT_SPEC, "--optimiser", "optuna", "--trials", "ten"),
    ("design", DEFAULT_SPEC, "--trials", "5"),
    ("predict",),
]


@pytest.mark.parametrize("arguments", USAGE_ERRORS, ids=[" ".join(arguments) or "no command" for arguments in USAGE_ERRORS])
def test_usage_error_exits_2(arguments):
    result = kaolin(*arguments)
    assert result.returncode == 2
    assert "usage: kaolin" in result.stderr
    assert result.stdout == ""


# Refused specifications

def test_other_kit_exits_2_and_writes_nothing(project, tmp_path):
    replace_once(project, "kit: ihp-sg13g2\n", "kit: nokit\n")
    out = tmp_path / "out" / "blh.point.json"
    result = kaolin("design", project, "--out", out)
    assert result.returncode == 2
    assert f"kaolin: error: {project}: kit: 'nokit' is not a supported kit" in result.stderr
    assert result.stdout == ""
    assert not out.exists()
    assert not out.parent.exists()


def test_missing_spec_exits_2_and_writes_nothing(tmp_path):
    out = tmp_path / "blh.point.json"
    result = kaolin("design", tmp_path / "absent.yaml", "--out", out)
    assert result.returncode == 2
    assert "kaolin: error: " in result.stderr
    assert "absent.yaml: (file): " in result.stderr
    assert not out.exists()


def test_progress_lines(project, tmp_path):
    replace_once(project, "kit: ihp-sg13g2\n", "kit: nokit\n")
    result = kaolin("design", project, "--out", tmp_path / "blh.point.json")
    assert f"kaolin: reading {project}" in result.stderr.splitlines()


# Specifications that no point meets

def test_infeasible_spec_exits_2_and_lists_violations(project, tmp_path):
    replace_once(project, "a_amp: [40, 200]", "a_amp: [40, 40]")
    replace_once(project, "g0: [1.1 uS, 10 uS]", "g0: [1.1 uS, 1.1 uS]")
    out = tmp_path / "out" / "blh.point.json"
    result = kaolin("design", project, "--optimiser", "optuna", "--trials", "5", "--out", out)
    assert result.returncode == 2
    assert "kaolin: error: no design point" in result.stderr
    violations = [line for line in result.stderr.splitlines() if line.startswith("kaolin:   leak_gain_loop at ")]
    corners = [line.split(" at ", 1)[1].split(" is ", 1)[0] for line in violations]
    assert corners == [corner.name for corner in load_spec(project).corners]
    assert all(" uV/nA against 15 uV/nA, short by " in line for line in violations)
    assert result.stdout == ""
    assert not out.exists()
    assert not out.parent.exists()


# Point files

GOOD_JSON_POINT = (
    '"i_nl": 1e-8, "c1": 1.2e-13, "i_lp": 1.3e-11, "c2": 1.9e-12, "a_amp": 78, "g0": 1.7e-6, "shift": 0.25'
)


@pytest.mark.parametrize("name, text, reason", [
    ("point.yaml", "", "(file): the top level is not a mapping"),
    ("point.yaml", "spec: [specs\n", "(yaml): does not parse"),
    ("point.yaml", "spec: specs/blh_sg13g2.yaml\ni_nl: 49.5 nA\n", "c1: is missing"),
    ("point.yaml", "spec: specs/blh_sg13g2.yaml\ni_nl: lots\nc1: 0.4 pF\ni_lp: 10 pA\nc2: 5 pF\na_amp: 100\ng0: 4 uS\nshift: 0.3 V\n", "i_nl: 'lots'"),
    ("point.json", "{not json", "(json): does not parse"),
    ("point.json", "[1, 2, 3]\n", "(file): the top level is not a mapping"),
    ("point.json", '{"spec": "specs/blh_sg13g2.yaml", "point": {' + GOOD_JSON_POINT.replace("0.25", "NaN") + "}}", "point.shift: nan"),
    ("point.json", '{"spec": "specs/blh_sg13g2.yaml", "point": {' + GOOD_JSON_POINT.replace('"c1": 1.2e-13, ', "") + "}}", "point.c1: is missing"),
    ("point.txt", "i_nl = 10 nA\n", "(file): is neither"),
])
def test_garbled_point_file_exits_2(tmp_path, name, text, reason):
    point = tmp_path / name
    point.write_text(text)
    result = kaolin("predict", point)
    assert result.returncode == 2
    assert f"kaolin: error: {point}: {reason}" in result.stderr
    assert result.stdout == ""


def test_json_point_passes(tmp_path):
    point = tmp_path / "point.json"
    point.write_text('{"spec": "specs/blh_sg13g2.yaml", "point": {' + GOOD_JSON_POINT + "}}")
    result = kaolin("predict", point)
    assert result.returncode == 0
    assert "Design point for specs/blh_sg13g2.yaml" in result.stdout


def test_point_of_a_refused_spec_exits_2(project, tmp_path):
    replace_once(project, "kit: ihp-sg13g2\n", "kit: nokit\n")
    point = tmp_path / "point.yaml"
    hand = (ROOT / "specs" / "hand_point.yaml").read_text()
    point.write_text(hand.replace("spec: specs/blh_sg13g2.yaml", f"spec: {project}"))
    result = kaolin("predict", point)
    assert result.returncode == 2
    assert f"kaolin: error: {project}: kit: " in result.stderr
    assert result.stdout == ""


def test_hand_point_predicts():
    result = kaolin("predict", "specs/hand_point.yaml")
    assert result.returncode == 0
    assert "Design point for specs/blh_sg13g2.yaml" in result.stdout


def test_missing_point_file_exits_2(tmp_path):
    point = tmp_path / "absent.json"
    result = kaolin("predict", point)
    assert result.returncode == 2
    assert f"kaolin: error: {point}: (file): cannot read" in result.stderr


# Design on the default specification

def test_design_writes_point_and_prints_table(tmp_path):
    assert importlib.util.find_spec("kaolin.optimise") is not None, "kaolin.optimise is missing, so design cannot run"
    out = tmp_path / "design" / "blh.point.json"
    result = kaolin("design", DEFAULT_SPEC, "--out", out)
    assert result.returncode == 0
    assert "kaolin: optimising with scipy" in result.stderr
    assert result.stdout.strip()

    data = json.loads(out.read_text())
    point = data["point"]
    for name in VARIABLES:
        assert name in point, f"{name} missing from the point file"
        assert math.isfinite(point[name])

    # Predict the written point again
    again = kaolin("predict", out)
    assert again.returncode == 0
    assert again.stdout == result.stdout
