"""Corner prediction tests"""

import json
import os
import re
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from kaolin import corner
from kaolin.devices import round_figure
from kaolin.figures import read_figures
from kaolin.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "blh.sizes.json"
NETLIST = ROOT / "cells" / "blh.spice"
CONFIGURATION = ROOT / "signoff" / "blh.toml"
LIMITS = ROOT / "signoff" / "blh.limits.toml"



def signoff_corners():
    """Return the corners of the signoff configuration by name, with signoff's defaults."""
    corners = {}
    for path in (LIMITS, CONFIGURATION):
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            corners[entry["name"]] = {"cap": "typ"} | corners.get(entry["name"], {}) | entry
    return corners


def signoff_form(text):
    """Return a netlist as signoff hands it to a bench, comments dropped and subcircuits in another order."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    blocks, block = [], []
    for line in lines:
        block.append(line)
        if line.lower().startswith(".ends"):
            blocks.append("\n".join(block))
            block = []
    assert not block, "the rendered netlist has lines after its last .ends"
    return "* The cells of bench kaolin\n* blh\n" + "\n\n".join(reversed(blocks)) + "\n"


def rendered():
    """Return the netlist that the committed sizes file renders."""
    return render(load_sizes(SIZES))


def set_corner(monkeypatch, name, netlist, conditions=None):
    """Set the variables that signoff gives a command bench at one corner."""
    conditions = conditions or signoff_corners()[name]
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_PROCESS", conditions["process"])
    monkeypatch.setenv("SIGNOFF_VDD", str(conditions["vdd"]))
    monkeypatch.setenv("SIGNOFF_TEMP", str(conditions["temp"]))
    monkeypatch.setenv("SIGNOFF_CAP", conditions["cap"])


def predict(capsys, sizes=SIZES):
    """Run the corner prediction in this process and return its status, output and messages."""
    with capsys.disabled():
        print(f"python -m kaolin.corner {sizes} at {os.environ.get('SIGNOFF_CORNER')}")
    status = corner.main([str(sizes)])
    out, err = capsys.readouterr()
    print(out)
    print(err)
    return status, out, err


def write_netlist(tmp_path, text):
    """Write a netlist for a test and return its path."""
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def refused(status, out, err, *words):
    """Assert that the prediction was refused with a reason that holds every word, and printed no figure."""
    assert status != 0
    assert out == ""
    assert "kaolin: error:" in err
    for word in words:
        assert word in err


# Printed figures

@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot", "cold_bcs", "ff_cold", "sf_hot"])
def test_prints_the_sizes_file_prediction_at_each_corner(tmp_path, monkeypatch, capsys, name):
    set_corner(monkeypatch, name, write_netlist(tmp_path, signoff_form(rendered())))
    status, out, err = predict(capsys)
    assert status == 0

    # Compare each figure with the sizes file to its four digits
    figures = read_figures(out, required=corner.FIGURES.values())
    assert sorted(figures) == sorted(corner.FIGURES.values())
    stored = json.loads(SIZES.read_text())["predicted"][name]
    for kaolin_name, bench_name in corner.FIGURES.items():
        print(f"{name}: {bench_name} = {figures[bench_name]:.6g}, sizes file {kaolin_name} = {stored[kaolin_name]}")
        assert round_figure(figures[bench_name]) == stored[kaolin_name]


def test_the_sizes_file_predicts_every_signoff_corner():
    assert sorted(json.loads(SIZES.read_text())["predicted"]) == sorted(signoff_corners())


def test_prints_k_as_the_pulse_bench_slew():
    assert corner.FIGURES["k_v_per_us"] == "nl_slew_v_per_us"
    assert {name for name in corner.FIGURES if corner.FIGURES[name] != name} == {"k_v_per_us"}


def test_reads_the_committed_netlist_with_its_comments(monkeypatch, capsys):
    set_corner(monkeypatch, "tt", NETLIST)
    status, out, _ = predict(capsys)
    assert status == 0
    assert len(read_figures(out)) == len(corner.FIGURES)


def test_runs_as_the_command_of_the_kaolin_bench(tmp_path):
    benches = tomllib.loads(CONFIGURATION.read_text())["bench"]
    command = next(bench["command"] for bench in benches if bench["name"] == "kaolin")
    conditions = signoff_corners()["ss_cold"]
    environment = os.environ | {
        "SIGNOFF_CORNER": "ss_cold",
        "SIGNOFF_NETLIST": str(write_netlist(tmp_path, signoff_form(rendered()))),
        "SIGNOFF_PROCESS": conditions["process"],
        "SIGNOFF_VDD": str(conditions["vdd"]),
        "SIGNOFF_TEMP": str(conditions["temp"]),
        "SIGNOFF_CAP": conditions["cap"],
    }
    print(command)
    result = subprocess.run(["bash", "-c", command], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    assert sorted(read_figures(result.stdout)) == sorted(corner.FIGURES.values())

    # Check that a refusal reaches signoff as a failed run
    environment["SIGNOFF_CORNER"] = "nocorner"
    result = subprocess.run(["bash", "-c", command], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""


# Netlist of another circuit

def test_refuses_a_width_changed_by_one_grid_step(tmp_path, monkeypatch, capsys):
    text = signoff_form(rendered())
    line = re.search(r"(?m)^XMI .*$", text)[0]
    width = re.search(r"\bw=([\d.]+)u\b", line)[1]
    changed = line.replace(f"w={width}u", f"w={Decimal(width) + Decimal('0.005')}u")
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text.replace(line, changed)))
    status, out, err = predict(capsys)
    refused(status, out, err, "nlstage", changed)


def test_refuses_a_netlist_without_a_subcircuit(tmp_path, monkeypatch, capsys):
    text = re.sub(r"(?ms)^\.subckt lpstage .*?^\.ends lpstage\n", "", signoff_form(rendered()))
    assert ".subckt lpstage" not in text
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text))
    status, out, err = predict(capsys)
    refused(status, out, err, "no subcircuit lpstage")


def test_refuses_an_instance_that_the_sizes_file_does_not_render(tmp_path, monkeypatch, capsys):
    text = signoff_form(rendered())
    line = re.search(r"(?m)^XMI .*$", text)[0]
    extra = line.replace("XMI ", "XMI2 ", 1)
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text.replace(line, f"{line}\n{extra}")))
    status, out, err = predict(capsys)
    refused(status, out, err, "nlstage", extra)


def test_refuses_a_netlist_without_an_instance(tmp_path, monkeypatch, capsys):
    text = signoff_form(rendered())
    line = re.search(r"(?m)^XMI .*$", text)[0]
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text.replace(line + "\n", "")))
    status, out, err = predict(capsys)
    refused(status, out, err, "nlstage", "no instance XMI")


def test_refuses_ports_in_another_order(tmp_path, monkeypatch, capsys):
    text = signoff_form(rendered())
    header = re.search(r"(?m)^\.subckt nlstage .*$", text)[0]
    swapped = header.replace("V_AMP V_NL", "V_NL V_AMP")
    assert swapped != header
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text.replace(header, swapped)))
    status, out, err = predict(capsys)
    refused(status, out, err, "subcircuit nlstage has the ports")


@pytest.mark.parametrize("garbled, reason", [
    ("drop .ends", "subcircuit erramp has no .ends"),
    ("line outside", "stands outside every subcircuit"),
    ("parameter line", "cannot be compared"),
])
def test_refuses_a_garbled_netlist(tmp_path, monkeypatch, capsys, garbled, reason):
    text = signoff_form(rendered())
    if garbled == "drop .ends":
        text = text.replace(".ends erramp", "")
    elif garbled == "line outside":
        text += "XMZ a b c d sg13_hv_nmos w=1u l=1u ng=1\n"
    else:
        text = text.replace(".ends nlstage", ".param scale=2\n.ends nlstage")
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, text))
    status, out, err = predict(capsys)
    refused(status, out, err, reason)


# Corner and environment

def test_refuses_an_unknown_corner(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, "nocorner", write_netlist(tmp_path, signoff_form(rendered())), signoff_corners()["tt"])
    status, out, err = predict(capsys)
    refused(status, out, err, "corner nocorner")


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_CAP"])
def test_refuses_a_missing_variable(tmp_path, monkeypatch, capsys, name):
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, signoff_form(rendered())))
    monkeypatch.delenv(name)
    status, out, err = predict(capsys)
    refused(status, out, err, f"{name} is not set")


@pytest.mark.parametrize("name, value, reason", [
    ("SIGNOFF_VDD", "3.3V", "SIGNOFF_VDD is '3.3V', not a number"),
    ("SIGNOFF_TEMP", "nan", "SIGNOFF_TEMP is 'nan', not a finite number"),
    ("SIGNOFF_CAP", "typical", "SIGNOFF_CAP is 'typical', not one of"),
])
def test_refuses_a_garbled_variable(tmp_path, monkeypatch, capsys, name, value, reason):
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, signoff_form(rendered())))
    monkeypatch.setenv(name, value)
    status, out, err = predict(capsys)
    refused(status, out, err, reason)


def test_refuses_a_netlist_that_is_not_there(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, "tt", tmp_path / "missing.spice")
    status, out, err = predict(capsys)
    refused(status, out, err, "cannot read the netlist", "missing.spice")


@pytest.mark.parametrize("field, value, reason", [
    ("vdd", 3.01, ".supply"),
    ("temp", -39, ".temperature"),
    ("process", "tt", ".process"),
])
def test_refuses_conditions_just_past_the_corner(tmp_path, monkeypatch, capsys, field, value, reason):
    conditions = signoff_corners()["ss_cold"] | {field: value}
    set_corner(monkeypatch, "ss_cold", write_netlist(tmp_path, signoff_form(rendered())), conditions)
    status, out, err = predict(capsys)
    refused(status, out, err, reason, "corner ss_cold of the signoff run")


def test_refuses_the_other_mim_corner_at_cold_bcs(tmp_path, monkeypatch, capsys):
    conditions = signoff_corners()["cold_bcs"] | {"cap": "wcs"}
    set_corner(monkeypatch, "cold_bcs", write_netlist(tmp_path, signoff_form(rendered())), conditions)
    status, out, err = predict(capsys)
    refused(status, out, err, ".mim", "corner cold_bcs of the signoff run")


@pytest.mark.parametrize("name, field, value, reason", [
    ("sf_hot", "process", "fs", ".process"),
    ("sf_hot", "temp", 84, ".temperature"),
    ("ff_cold", "cap", "bcs", ".mim"),
    ("ff_cold", "vdd", 3.59, ".supply"),
])
def test_refuses_another_crossing_at_a_kept_corner(tmp_path, monkeypatch, capsys, name, field, value, reason):
    conditions = signoff_corners()[name] | {field: value}
    set_corner(monkeypatch, name, write_netlist(tmp_path, signoff_form(rendered())), conditions)
    status, out, err = predict(capsys)
    refused(status, out, err, reason, f"corner {name} of the signoff run")


# Sizes file

def test_refuses_a_missing_sizes_file(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, signoff_form(rendered())))
    status, out, err = predict(capsys, tmp_path / "missing.sizes.json")
    refused(status, out, err, "cannot read the sizes file")


def test_refuses_a_garbled_sizes_file(tmp_path, monkeypatch, capsys):
    sizes = tmp_path / "blh.sizes.json"
    sizes.write_text(SIZES.read_text()[:-200])
    set_corner(monkeypatch, "tt", write_netlist(tmp_path, signoff_form(rendered())))
    status, out, err = predict(capsys, sizes)
    refused(status, out, err, "garbled JSON")


# Ratio goals

BENCHES = {
    "vfp_mv": "pulse.vfp_mv", "vfp_large_mv": "pulse.vfp_large_mv", "recovery_us": "pulse.recovery_us",
    "pm_deg": "loop.pm_deg", "ugf_khz": "loop.ugf_khz", "gain_uv_per_na": "leak.gain_uv_per_na",
    "nl_slew_v_per_us": "pulse.nl_slew_v_per_us", "idd_ua": "op.idd_ua",
    "vfp_pair_mv": "pair.vfp_successive_mv", "shift_mv": "rate.shift_mv",
}


def test_every_ratio_goal_is_its_bench_over_kaolin_at_one_corner():
    ratios = tomllib.loads((ROOT / "signoff" / "blh.ratios.toml").read_text())
    rows = {row["name"]: row for row in ratios["spec"]}
    goals = {goal["figure"]: goal for goal in ratios["goal"]}
    corners = list(signoff_corners())
    assert len(goals) == len(BENCHES) * len(corners)
    for name, bench in BENCHES.items():
        for corner in corners:
            measured, predicted = f"measured_{name}_{corner}", f"predicted_{name}_{corner}"
            goal = goals[f"ratio_{name}_{corner}"]
            print(f"ratio_{name}_{corner} = {goal['value']}")
            assert goal["value"] == f"spec.{measured}.schematic / spec.{predicted}.schematic"
            assert (goal["min"], goal["max"]) == (0.67, 1.5)
            assert rows[measured]["figure"] == bench and rows[measured]["corners"] == [corner]
            assert rows[predicted]["figure"] == f"kaolin.{name}" and rows[predicted]["corners"] == [corner]
            assert rows[measured]["stretch"] and rows[predicted]["stretch"]
