"""Specification reader tests"""

import re
import shutil
from pathlib import Path

import pytest
import yaml

from kaolin.spec import LIMIT_ROWS, SpecError, load_spec
from kaolin.units import UnitError, parse_number, parse_quantity, split_unit

from conftest import replace_once

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
DEFAULT_LIMITS = ROOT / "signoff" / "blh.limits.toml"


# Copies of the default files

@pytest.fixture
def project(tmp_path):
    """Copy the default specification and limits into a project of their own."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    spec = tmp_path / "specs" / "blh_sg13g2.yaml"
    limits = tmp_path / "signoff" / "blh.limits.toml"
    shutil.copy(DEFAULT_SPEC, spec)
    shutil.copy(DEFAULT_LIMITS, limits)
    return spec, limits


def steps(key):
    """Split a dotted key such as 'corners[1].supply' into keys and indices."""
    return [int(step[1:-1]) if step.startswith("[") else step for step in re.findall(r"\[\d+\]|[^.\[\]]+", key)]


def edit_spec(path, key, value=None, delete=False):
    """Set or delete one key of a YAML specification on disk."""
    data = yaml.safe_load(path.read_text())
    *parents, last = steps(key)
    node = data
    for step in parents:
        node = node[step]
    if delete:
        del node[last]
    else:
        node[last] = value
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def drop_limit_row(path, name):
    """Remove one [[spec]] row from a limits file."""
    blocks = path.read_text().split("\n[[spec]]")
    kept = [block for block in blocks if f'name = "{name}"\n' not in block]
    assert len(kept) == len(blocks) - 1, f"no single row {name} in {path}"
    path.write_text("\n[[spec]]".join(kept))


def expect_error(path, key, reason=None):
    """Load a specification and check that it fails on the named file and key."""
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    error = caught.value
    print(f"{error}")
    assert error.path == str(path)
    assert error.key == key
    assert str(error).startswith(f"{path}: {key}: ")
    if reason is not None:
        assert re.search(reason, error.reason), error.reason
    return error


# Default specification

def test_default_spec_loads_in_si():
    spec = load_spec(DEFAULT_SPEC)
    assert spec.path == str(DEFAULT_SPEC)
    assert spec.kit == "ihp-sg13g2"
    assert spec.h0 == pytest.approx(10**6.5, rel=1e-9)
    assert spec.tau == pytest.approx(167e-9, rel=1e-12)
    assert spec.order == 3
    assert spec.noise == pytest.approx(10e-3)
    assert spec.supply == pytest.approx(3.3)
    assert spec.ranges["g0"].low == pytest.approx(1.1e-6)
    assert spec.ranges["g0"].high == pytest.approx(10e-6)
    assert spec.ranges["a_amp"].low == 40
    assert spec.ranges["c2"].high == pytest.approx(20e-12)
    assert spec.ranges["shift"].low == pytest.approx(0.28)
    assert spec.sizing["offset_sigma"] == pytest.approx(3e-3)
    assert spec.sizing["offset_bound"] == pytest.approx(16e-3)
    assert spec.sizing["offset_allowance"] == pytest.approx(1.2)
    assert spec.sizing["limit_sigmas"] == 5
    assert spec.sizing["v_lp"] == pytest.approx(0.7)
    assert spec.amp_tail == pytest.approx(200e-9)
    assert spec.amp_load == pytest.approx(50e-15)
    assert spec.c_e == pytest.approx(2.4e-15)
    assert spec.lp_leakage == pytest.approx(0.1e-12)
    assert spec.area_budget == pytest.approx(12000e-12)
    assert spec.mim_density == pytest.approx(1.5e-3)
    assert spec.margins["k_max"] == pytest.approx(0.15e6)
    assert spec.margins["lag_max"] == pytest.approx(25)
    assert spec.output_copies == 2
    assert spec.seed == 1
    assert spec.mismatch_seeds == (1, 40)


def test_default_corners():
    spec = load_spec(DEFAULT_SPEC)
    assert [corner.name for corner in spec.corners] == ["tt", "ss_cold", "ff_hot", "cold_bcs", "ff_cold", "sf_hot"]
    mims = {corner.name: corner.mim for corner in spec.corners}
    assert mims == pytest.approx({"tt": 0.0, "ss_cold": 0.10, "ff_hot": -0.10, "cold_bcs": -0.10, "ff_cold": 0.0, "sf_hot": 0.0})
    temperatures = {corner.name: corner.temperature for corner in spec.corners}
    assert temperatures == pytest.approx({"tt": 27, "ss_cold": -40, "ff_hot": 85, "cold_bcs": -40, "ff_cold": -40, "sf_hot": 85})
    supplies = {corner.name: corner.supply for corner in spec.corners}
    assert supplies == pytest.approx({"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6, "cold_bcs": 3.0, "ff_cold": 3.6, "sf_hot": 3.0})
    processes = {corner.name: corner.process for corner in spec.corners}
    assert processes == {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "cold_bcs": "ss", "ff_cold": "ff", "sf_hot": "sf"}
    assert spec.corners[0].thermal_voltage == pytest.approx(0.025865, rel=1e-4)
    assert spec.corners[1].thermal_voltage == pytest.approx(0.020091, rel=1e-4)


def test_limits_come_from_the_file():
    spec = load_spec(DEFAULT_SPEC)
    assert set(LIMIT_ROWS) <= set(spec.limits)
    assert spec.limits["supply_current"].max == 2
    assert spec.limits["supply_current"].unit == "uA"
    assert spec.limits["phase_margin"].min == 60
    assert spec.limits["phase_margin"].max is None
    assert spec.limits["leak_gain"].scale == pytest.approx(1e6)
    assert spec.limits["area"].scale == pytest.approx(1e-12)


def test_changed_limit_shows_in_spec(project):
    spec_path, limits = project
    replace_once(limits, 'max = 5\nunit = "mV/nA"', 'max = 7\nunit = "mV/nA"')
    replace_once(limits, "min = 60\n", "min = 55\n")
    spec = load_spec(spec_path)
    assert spec.limits["leak_gain"].max == 7
    assert spec.limits["phase_margin"].min == 55


def test_changed_value_shows_in_spec(project):
    spec_path, _ = project
    edit_spec(spec_path, "shaper.tau", "200 ns")
    assert load_spec(spec_path).tau == pytest.approx(200e-9)


def test_absolute_limits_path(project, tmp_path):
    spec_path, limits = project
    moved = tmp_path / "elsewhere.toml"
    shutil.copy(limits, moved)
    limits.unlink()
    edit_spec(spec_path, "limits", str(moved))
    assert load_spec(spec_path).limits_path == str(moved)


# Files that do not load

def test_missing_file_fails(tmp_path):
    expect_error(tmp_path / "absent.yaml", "(file)", "cannot read")


@pytest.mark.parametrize("text", ["kit: [ihp-sg13g2\n", "shaper:\n  h0: 130 dB\n tau: 167 ns\n"])
def test_unparsed_yaml_fails(tmp_path, text):
    path = tmp_path / "bad.yaml"
    path.write_text(text)
    expect_error(path, "(yaml)", "does not parse")


@pytest.mark.parametrize("text", ["", "- kit\n- limits\n", "just text\n"])
def test_document_that_is_no_mapping_fails(tmp_path, text):
    path = tmp_path / "bad.yaml"
    path.write_text(text)
    expect_error(path, "(file)", "not a mapping")


def test_repeated_yaml_key_fails(project):
    spec_path, _ = project
    replace_once(spec_path, "  tau: 167 ns\n", "  tau: 167 ns\n  tau: 200 ns\n")
    expect_error(spec_path, "(yaml)", "'tau' is given twice")


# Keys

@pytest.mark.parametrize("key", [
    "kit",
    "limits",
    "shaper",
    "shaper.h0",
    "shaper.tau",
    "shaper.order",
    "supply",
    "ranges.c2",
    "ranges.shift",
    "amplifier.load",
    "followers.lp_gain",
    "bias.output_copies",
    "c_e",
    "lp_leakage",
    "rate",
    "rate.frequency",
    "rate.k_a",
    "area.mim_density",
    "margins.lambda",
    "margins.leakage_ratio",
    "sizing",
    "sizing.offset_sigma",
    "sizing.offset_bound",
    "sizing.offset_allowance",
    "sizing.limit_sigmas",
    "sizing.v_lp",
    "corners",
    "corners[0].name",
    "corners[2].mim",
    "corners[3].n_pmos",
    "seeds.mismatch",
])
def test_missing_key_fails(project, key):
    spec_path, _ = project
    edit_spec(spec_path, key, delete=True)
    expect_error(spec_path, key, "is missing")


@pytest.mark.parametrize("key, value", [
    ("colour", "blue"),
    ("shaper.gain", 3),
    ("ranges.c3", ["1 pF", "2 pF"]),
    ("amplifier.gain", 100),
    ("area.spacing", "1 um2"),
    ("margins.beta", 2),
    ("sizing.gain", 100),
    ("corners[0].voltage", "3.3 V"),
    ("corners[3].res", "wcs"),
    ("seeds.noise", 3),
    ("rate.height", "200 mV"),
])
def test_unknown_key_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, "not a known key")


@pytest.mark.parametrize("key, value", [
    ("shaper", "130 dB"),
    ("ranges", ["1 pF", "2 pF"]),
    ("margins", 2),
    ("rate", "100 kHz"),
    ("corners[1]", "ss_cold"),
    ("seeds", 1),
])
def test_section_that_is_no_mapping_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, "not a mapping")


# Values

@pytest.mark.parametrize("key, value", [
    ("shaper.tau", "1.6.7 ns"),
    ("shaper.tau", "ns"),
    ("shaper.noise", "ten mV"),
    ("shaper.noise", "nan mV"),
    ("supply", "inf V"),
    ("supply", "1e999 V"),
    ("shaper.h0", "1e9 dB"),
    ("c_e", "2,4 fF"),
    ("rate.frequency", "100 kV"),
    ("rate.k_a", "one"),
    ("ranges.g0", ["0.5 uS", "x uS"]),
    ("ranges.a_amp", [40, "lots"]),
    ("margins.lambda", ".nan"),
    ("margins.lambda", True),
    ("sizing.limit_sigmas", "five"),
    ("sizing.v_lp", "-0.7 V"),
    ("followers.nl_gain", [0.85]),
    ("corners[0].n_nmos", "1.4.0"),
])
def test_garbled_value_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key)


def test_yaml_nan_fails(project):
    spec_path, _ = project
    replace_once(spec_path, "lambda: 2\n", "lambda: .nan\n")
    expect_error(spec_path, "margins.lambda", "not a finite number")


@pytest.mark.parametrize("key, value", [
    ("shaper.tau", 167),
    ("shaper.tau", "167"),
    ("shaper.noise", 0.01),
    ("supply", 3.3),
    ("ranges.c1", [1e-13, 2e-12]),
    ("amplifier.tail", 2e-7),
    ("area.budget", 12000),
    ("margins.k_max", 0.15),
    ("sizing.offset_sigma", 0.003),
    ("sizing.offset_bound", 0.01),
    ("corners[0].temperature", 27),
    ("corners[0].mim", 0),
])
def test_missing_unit_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, "has no unit")


@pytest.mark.parametrize("key, value", [
    ("shaper.tau", "167 nV"),
    ("shaper.h0", "130 dBm"),
    ("shaper.noise", "10 mA"),
    ("c_e", "2.4 fA"),
    ("ranges.g0", ["0.5 uA", "10 uS"]),
    ("area.mim_density", "1.5 fF/um"),
    ("margins.k_max", "0.15 V/uA"),
    ("margins.lag_max", "25 C"),
    ("sizing.v_lp", "0.7 A"),
    ("corners[1].temperature", "-40 K"),
    ("corners[1].mim", "0.1"),
])
def test_wrong_unit_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key)


@pytest.mark.parametrize("key, value", [
    ("ranges.a_amp", ["40 V", 200]),
    ("margins.lambda", "2 V"),
    ("followers.nl_gain", "0.85 V"),
    ("corners[0].n_nmos", "1.4 V"),
])
def test_unit_on_a_plain_number_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, "not a plain number")


# Values that must be above zero

POSITIVE = [
    ("shaper.h0", "0 ohm", "-1 Mohm"),
    ("shaper.tau", "0 ns", "-167 ns"),
    ("shaper.noise", "0 mV", "-10 mV"),
    ("rate.frequency", "0 kHz", "-100 kHz"),
    ("rate.k_a", 0, -1.0),
    ("supply", "0 V", "-3.3 V"),
    ("amplifier.tail", "0 nA", "-200 nA"),
    ("amplifier.load", "0 fF", "-50 fF"),
    ("followers.nl_gain", 0, -0.85),
    ("followers.lp_gain", 0, -0.7),
    ("bias.ibias", "0 nA", "-100 nA"),
    ("bias.fixed", "0 nA", "-110 nA"),
    ("c_e", "0 fF", "-2.4 fF"),
    ("lp_leakage", "0 pA", "-0.1 pA"),
    ("area.budget", "0 um2", "-12000 um2"),
    ("area.fixed", "0 um2", "-3000 um2"),
    ("area.mim_density", "0 fF/um2", "-1.5 fF/um2"),
    ("area.mim_packing", 0, -1.5),
    ("margins.lambda", 0, -2),
    ("margins.k_max", "0 V/us", "-0.15 V/us"),
    ("margins.lag_max", "0 deg", "-25 deg"),
    ("margins.amp_pole_ratio", 0, -10),
    ("margins.vfp_fraction", 0, -0.5),
    ("margins.leak_fraction", 0, -0.75),
    ("margins.supply_fraction", 0, -0.75),
    ("margins.leakage_ratio", 0, -10),
    ("corners[3].supply", "0 V", "-3 V"),
    ("corners[3].n_nmos", 0, -1.4),
    ("corners[3].n_pmos", 0, -1.46),
]


@pytest.mark.parametrize("key, zero, negative", POSITIVE)
def test_zero_or_negative_fails(project, key, zero, negative):
    spec_path, _ = project
    for value in (zero, negative):
        print(f"{key} = {value!r}")
        edit_spec(spec_path, key, value)
        expect_error(spec_path, key)


@pytest.mark.parametrize("name, low, high", [
    ("a_amp", 0, 200),
    ("g0", "0 uS", "10 uS"),
    ("i_nl", "-10 nA", "200 nA"),
    ("c1", "0 pF", "2 pF"),
    ("i_lp", "0 pA", "100 pA"),
    ("c2", "-0.1 pF", "20 pF"),
    ("shift", "0 V", "0.35 V"),
])
def test_range_below_zero_fails(project, name, low, high):
    spec_path, _ = project
    edit_spec(spec_path, f"ranges.{name}", [low, high])
    expect_error(spec_path, f"ranges.{name}", "not above zero")


def test_smallest_capacitance_passes(project):
    spec_path, _ = project
    edit_spec(spec_path, "c_e", "0.001 fF")
    assert load_spec(spec_path).c_e == pytest.approx(1e-18)


# Bounds, just past and just inside

@pytest.mark.parametrize("name, low, high", [
    ("c2", "10.001 pF", "10 pF"),
    ("a_amp", 100.5, 100),
    ("g0", "4.31 uS", "4.3 uS"),
    ("shift", "0.3001 V", "300 mV"),
])
def test_range_low_above_high_fails(project, name, low, high):
    spec_path, _ = project
    edit_spec(spec_path, f"ranges.{name}", [low, high])
    expect_error(spec_path, f"ranges.{name}", "above high")


@pytest.mark.parametrize("name, low, high", [
    ("c2", "10 pF", "10.001 pF"),
    ("c2", "10 pF", "10 pF"),
    ("a_amp", 100, 100.5),
    ("shift", "0.3 V", "300 mV"),
])
def test_range_low_at_or_below_high_passes(project, name, low, high):
    spec_path, _ = project
    edit_spec(spec_path, f"ranges.{name}", [low, high])
    spec = load_spec(spec_path)
    assert spec.ranges[name].low <= spec.ranges[name].high


@pytest.mark.parametrize("value", [["1 pF"], ["1 pF", "2 pF", "3 pF"], "1 pF", {"low": "1 pF"}])
def test_range_that_is_no_pair_fails(project, value):
    spec_path, _ = project
    edit_spec(spec_path, "ranges.c1", value)
    expect_error(spec_path, "ranges.c1", "not a list of low and high")


@pytest.mark.parametrize("key, outside, inside", [
    ("followers.nl_gain", 1.01, 1.0),
    ("margins.vfp_fraction", 1.01, 1.0),
    ("margins.leak_fraction", 1.001, 0.999),
    ("margins.supply_fraction", 1.5, 1),
    ("corners[3].temperature", "-273.15 C", "-273 C"),
    ("corners[3].mim", "-100 %", "-99 %"),
    ("corners[3].n_nmos", 0.99, 1.0),
    ("corners[3].n_pmos", 0.999, 1.001),
    ("area.budget", "20001 um2", "20000 um2"),
])
def test_bound_just_past_fails_and_just_inside_passes(project, key, outside, inside):
    spec_path, _ = project
    edit_spec(spec_path, key, outside)
    expect_error(spec_path, key)
    edit_spec(spec_path, key, inside)
    load_spec(spec_path)


def test_negative_temperature_and_spread_pass(project):
    spec_path, _ = project
    edit_spec(spec_path, "corners[3].temperature", "-55 C")
    edit_spec(spec_path, "corners[3].mim", "-15 %")
    corner = load_spec(spec_path).corners[3]
    assert corner.temperature == -55
    assert corner.mim == pytest.approx(-0.15)


def test_area_budget_follows_the_limit(project):
    spec_path, limits = project
    replace_once(limits, "max = 20000\n", "max = 11999\n")
    expect_error(spec_path, "area.budget", "above the 11999 um2")
    replace_once(limits, "max = 11999\n", "max = 12000\n")
    load_spec(spec_path)


# Kit, order, corners and seeds

def test_other_kit_fails(project):
    spec_path, _ = project
    edit_spec(spec_path, "kit", "nokit")
    expect_error(spec_path, "kit", "'nokit' is not a supported kit")


@pytest.mark.parametrize("value", [0, -3, 3.5, 3.0, "3", True, None])
def test_order_that_is_no_positive_integer_fails(project, value):
    spec_path, _ = project
    edit_spec(spec_path, "shaper.order", value)
    expect_error(spec_path, "shaper.order", "not a positive integer")


@pytest.mark.parametrize("value", [1, 4])
def test_positive_order_passes(project, value):
    spec_path, _ = project
    edit_spec(spec_path, "shaper.order", value)
    assert load_spec(spec_path).order == value


@pytest.mark.parametrize("value", [0, -1, 2.0, True])
def test_output_copies_that_is_no_positive_integer_fails(project, value):
    spec_path, _ = project
    edit_spec(spec_path, "bias.output_copies", value)
    expect_error(spec_path, "bias.output_copies", "not a positive integer")


def test_duplicate_corner_name_fails(project):
    spec_path, _ = project
    edit_spec(spec_path, "corners[3].name", "ss_cold")
    expect_error(spec_path, "corners[3].name", "given twice")


@pytest.mark.parametrize("value, reason", [([], "lists no corner"), ("tt", "not a list"), (None, "not a list")])
def test_empty_or_garbled_corner_list_fails(project, value, reason):
    spec_path, _ = project
    edit_spec(spec_path, "corners", value)
    expect_error(spec_path, "corners", reason)


@pytest.mark.parametrize("key, value", [("corners[1].process", "xx"), ("corners[1].name", ""), ("corners[1].name", 7)])
def test_garbled_corner_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key)


@pytest.mark.parametrize("key, value, reason", [
    ("seeds.optimiser", -1, "not an integer of zero or more"),
    ("seeds.optimiser", 1.5, "not an integer of zero or more"),
    ("seeds.mismatch", [40, 1], "above the last"),
    ("seeds.mismatch", [1], "not a list"),
    ("seeds.mismatch", [1, "x"], "not an integer"),
])
def test_garbled_seeds_fail(project, key, value, reason):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, reason)


# Corners against the limits file

@pytest.mark.parametrize("key, value", [
    ("corners[0].process", "ss"),
    ("corners[0].mim", "10 %"),
    ("corners[1].supply", "3.1 V"),
    ("corners[1].supply", "3.001 V"),
    ("corners[1].temperature", "-39 C"),
    ("corners[1].mim", "0 %"),
    ("corners[1].mim", "-10 %"),
    ("corners[2].process", "tt"),
    ("corners[2].supply", "3.3 V"),
    ("corners[2].temperature", "27 C"),
    ("corners[2].mim", "10 %"),
])
def test_corner_that_differs_from_limits_fails(project, key, value):
    spec_path, _ = project
    edit_spec(spec_path, key, value)
    expect_error(spec_path, key, "differs from corner")


def test_limits_cap_sets_the_expected_spread(project):
    spec_path, limits = project
    replace_once(limits, 'res = "wcs"\ncap = "wcs"\n', 'res = "wcs"\n')
    expect_error(spec_path, "corners[1].mim", r"\+10 % differs .* gives \+0 % for a corner without cap")
    edit_spec(spec_path, "corners[1].mim", "0 %")
    load_spec(spec_path)


def test_corner_named_only_in_spec_is_not_checked(project):
    spec_path, _ = project
    edit_spec(spec_path, "corners[3].supply", "3.1 V")
    assert load_spec(spec_path).corners[3].supply == pytest.approx(3.1)


# Limits file

def test_missing_limits_file_fails(project):
    spec_path, limits = project
    limits.unlink()
    expect_error(spec_path, "limits", "no limits file")


def test_relative_limits_path_not_from_project_root(project):
    spec_path, _ = project
    edit_spec(spec_path, "limits", "signoff/blh.limits.toml")
    expect_error(spec_path, "limits", "taken from the specification's own folder")


def test_spec_kept_elsewhere_reads_limits_beside_it(tmp_path):
    folder = tmp_path / "detector" / "front_end"
    folder.mkdir(parents=True)
    spec_path = folder / "channel.yaml"
    shutil.copy(DEFAULT_SPEC, spec_path)
    shutil.copy(DEFAULT_LIMITS, folder / "channel.limits.toml")
    edit_spec(spec_path, "limits", "channel.limits.toml")
    print(f"loading {spec_path}")
    assert load_spec(spec_path).limits_path == str((folder / "channel.limits.toml").resolve())


def test_spec_kept_elsewhere_reads_limits_above_it(tmp_path):
    (tmp_path / "detector" / "specs").mkdir(parents=True)
    (tmp_path / "detector" / "limits").mkdir()
    spec_path = tmp_path / "detector" / "specs" / "channel.yaml"
    limits = tmp_path / "detector" / "limits" / "blh.limits.toml"
    shutil.copy(DEFAULT_SPEC, spec_path)
    shutil.copy(DEFAULT_LIMITS, limits)
    edit_spec(spec_path, "limits", "../limits/blh.limits.toml")
    print(f"loading {spec_path}")
    assert Path(load_spec(spec_path).limits_path).resolve() == limits.resolve()


@pytest.mark.parametrize("name", LIMIT_ROWS)
def test_missing_limit_row_fails(project, name):
    spec_path, limits = project
    drop_limit_row(limits, name)
    with pytest.raises(SpecError) as caught:
        load_spec(spec_path)
    print(caught.value)
    assert caught.value.path == str(limits)
    assert caught.value.key == f"spec.{name}"


def test_limit_row_without_bounds_fails(project):
    spec_path, limits = project
    replace_once(limits, 'max = 50\nunit = "us"', 'unit = "us"')
    with pytest.raises(SpecError, match=r"blh\.limits\.toml: spec\.recovery: the row has neither min nor max"):
        load_spec(spec_path)


@pytest.mark.parametrize("old, new, key", [
    ("max = 2\n", 'max = "two"\n', "spec[5].max"),
    ('unit = "uA"', 'unit = "furlong"', "spec.supply_current.unit"),
    ('cap = "bcs"', 'cap = "nominal"', "corner[2].cap"),
    ("vdd = 3.6\n", "", "corner[2].vdd"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ("[[spec]]\nname = \"area\"", "[[spec]\nname = \"area\"", "(toml)"),
])
def test_garbled_limits_file_fails(project, old, new, key):
    spec_path, limits = project
    replace_once(limits, old, new)
    with pytest.raises(SpecError) as caught:
        load_spec(spec_path)
    print(caught.value)
    assert caught.value.path == str(limits)
    assert caught.value.key == key


def test_limits_file_without_rows_fails(project):
    spec_path, limits = project
    limits.write_text('kit = "ihp-sg13g2"\nspec = 3\n')
    with pytest.raises(SpecError, match=r"blh\.limits\.toml: spec: is not an array of \[\[spec\]\] tables"):
        load_spec(spec_path)


# Units

@pytest.mark.parametrize("text, unit, value", [
    ("167 ns", "s", 167e-9),
    ("10 mV", "V", 10e-3),
    ("0.5 uS", "S", 0.5e-6),
    ("1.5 fF/um2", "F/m2", 1.5e-3),
    ("12000 um2", "m2", 12000e-12),
    ("27 C", "C", 27.0),
    ("-40 C", "C", -40.0),
    ("-10 %", "fraction", -0.10),
    ("25 deg", "deg", 25.0),
    ("0.15 V/us", "V/s", 0.15e6),
    ("130 dB", "ohm", 10**6.5),
    ("3.16 Mohm", "ohm", 3.16e6),
    ("100 nA", "A", 100e-9),
    ("2.4 fF", "F", 2.4e-15),
    ("1e-3 V", "V", 1e-3),
    ("167ns", "s", 167e-9),
    (" 5 mV ", "V", 5e-3),
])
def test_each_unit(text, unit, value):
    assert parse_quantity(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("prefix, scale", [
    ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("\u00b5", 1e-6), ("\u03bc", 1e-6),
    ("m", 1e-3), ("", 1.0), ("k", 1e3), ("M", 1e6), ("G", 1e9),
])
def test_each_prefix(prefix, scale):
    assert parse_quantity(f"3 {prefix}A", "A") == pytest.approx(3 * scale, rel=1e-12)


def test_prefix_is_exact_decimal():
    assert parse_quantity("10 uS", "S") == 1e-5
    assert parse_quantity("3.3 V", "V") == 3.3


def test_milli_and_mega_differ():
    assert parse_quantity("1 mS", "S") == pytest.approx(1e-3)
    assert parse_quantity("1 MS", "S") == pytest.approx(1e6)
    assert parse_quantity("1 ms", "s") == pytest.approx(1e-3)


@pytest.mark.parametrize("value", ["167", 167, 1.67e-7, " 167 "])
def test_missing_unit_is_an_error(value):
    with pytest.raises(UnitError, match="has no unit"):
        parse_quantity(value, "s")


@pytest.mark.parametrize("text, unit", [
    ("167 nV", "s"),
    ("167 nS", "s"),
    ("10 mV", "A"),
    ("130 dB", "V"),
    ("27 K", "C"),
    ("27 mC", "C"),
    ("10 k%", "fraction"),
    ("1.5 fF/um", "F/m2"),
    ("1.5 fF/um2/s", "F/m2"),
    ("25 C/s", "C/s"),
    ("1 xA", "A"),
    ("1 uu", "A"),
])
def test_wrong_unit_is_an_error(text, unit):
    with pytest.raises(UnitError):
        parse_quantity(text, unit)


@pytest.mark.parametrize("text", [
    "", "ns", "1.6.7 ns", "abc ns", "nan ns", "inf ns", "-inf ns", "1e999 ns", "1,5 ns", "1 5 ns", "0x10 ns", "1_000 ns",
    None, [167, "ns"], True,
])
def test_garbled_number_is_an_error(text):
    with pytest.raises(UnitError):
        parse_quantity(text, "s")


def test_huge_decibels_are_an_error():
    with pytest.raises(UnitError, match="not a finite number"):
        parse_quantity("10000 dB", "ohm")


@pytest.mark.parametrize("value, number", [(40, 40.0), (0.85, 0.85), ("2", 2.0), ("-1.5e3", -1500.0)])
def test_plain_number(value, number):
    assert parse_number(value) == number


@pytest.mark.parametrize("value", ["2 V", "two", float("nan"), float("inf"), True, None, [2]])
def test_garbled_plain_number_is_an_error(value):
    with pytest.raises(UnitError):
        parse_number(value)


@pytest.mark.parametrize("unit, base, scale", [
    ("mV/nA", "V/A", 1e6),
    ("uV/nA", "V/A", 1e3),
    ("uA", "A", 1e-6),
    ("um2", "m2", 1e-12),
    ("deg", "deg", 1.0),
    ("us", "s", 1e-6),
])
def test_limit_units(unit, base, scale):
    assert split_unit(unit) == (base, pytest.approx(scale, rel=1e-12))
