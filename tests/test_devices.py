"""Device sizing tests"""

import json
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import kaolin
from kaolin import devices, netlist, tables
from kaolin.model import load_point
from kaolin.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
TABLES = ROOT / "data" / "devices"
POINT = ROOT / "tests" / "cases" / "devices" / "default.point.yaml"
MEASURED = ROOT / "tests" / "cases" / "devices" / "measured.txt"
CORNERS = ("tt", "ss_cold", "ff_hot", "cold_bcs", "ff_cold", "sf_hot")

# Offset sigma for the tests that size the amplifier alone, in V
SIGMA = 2e-3


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def data():
    return tables.load(TABLES)


@pytest.fixture(scope="module")
def point():
    return load_point(POINT)[1]


@pytest.fixture(scope="module")
def measured():
    figures = {}
    for line in MEASURED.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="module")
def sizing(spec, point, data):
    print("sizing the default point")
    return devices.size(spec, point, data)


def inside_levels():
    """Return levels at two corners that lie inside every bound."""
    levels = {name: (least if least is not None else 0.0) + 0.05 for name, (least, most) in devices.LEVEL_BOUNDS.items()}
    levels["amp_balance_v"] = 0.0
    return {"tt": dict(levels), "ss_cold": dict(levels)}


# Level rules against the configuration

def test_level_bounds_follow_the_project_rows():
    config = tomllib.loads((ROOT / "signoff" / "blh.toml").read_text())
    rows = {row["figure"].split(".", 1)[1]: row for row in config["spec"] if row["figure"].startswith("op.")}
    for name, (least, most) in devices.LEVEL_BOUNDS.items():
        print(f"checking {name} against signoff/blh.toml")
        assert rows[name].get("min") == least
        assert rows[name].get("max") == most


def test_saturation_allowance_follows_the_op_bench():
    deck = (ROOT / "benches" / "op.sp").read_text()
    assert re.search(r"let vsat = ([0-9.]+)", deck).group(1) == str(devices.SATURATION)


# Level check

def test_levels_inside_pass():
    devices.check_levels(inside_levels())


def just_outside():
    """Return a level just past each bound of every row, with the words of its refusal."""
    cases = []
    for name, (least, most) in devices.LEVEL_BOUNDS.items():
        if least is not None:
            cases.append((name, least - 0.001, f"below its least of {least:g}"))
        if most is not None:
            cases.append((name, most + 0.001, f"above its most of {most:g}"))
    return cases


@pytest.mark.parametrize(("name", "value", "words"), just_outside())
def test_level_just_outside_is_rejected(name, value, words):
    levels = inside_levels()
    levels["ss_cold"][name] = value
    with pytest.raises(devices.SizingError, match=words) as caught:
        devices.check_levels(levels)
    assert caught.value.what == name
    assert caught.value.corner == "ss_cold"


def test_amplifier_range_edges_pass():
    levels = inside_levels()
    levels["tt"]["hr_pair_v"] = 0.0
    levels["tt"]["amp_balance_v"] = 0.5
    levels["ss_cold"]["amp_balance_v"] = -0.5
    devices.check_levels(levels)


def test_missing_level_is_rejected():
    levels = inside_levels()
    del levels["tt"]["hr_m2_v"]
    with pytest.raises(devices.SizingError, match="not predicted"):
        devices.check_levels(levels)


def test_nan_level_is_rejected():
    levels = inside_levels()
    levels["tt"]["lp_shift_v"] = math.nan
    with pytest.raises(devices.SizingError, match="could not be predicted"):
        devices.check_levels(levels)


# Drawing rules

def test_widths_snap_to_the_grid_and_the_least_width():
    assert devices.snap_width(0.1) == pytest.approx(0.3)
    assert devices.snap_width(1.234) == pytest.approx(1.23)
    assert devices.snap_width(1.236) == pytest.approx(1.24)
    assert devices.finger_count(4.0) == 1
    assert devices.finger_count(4.01) == 2
    assert devices.finger_count(4.01 * 2, even=True) == 4
    assert devices.finger_count(3.0, even=True) == 2


def test_capacitor_units_hand_calculation():
    per_area, per_perimeter = 1.5e-15, 0.0
    c2 = devices.square_units(7.5e-12, per_area, per_perimeter, "c2")
    assert c2.units == 4
    assert c2.w == pytest.approx(math.sqrt(7.5e-12 / 4 / 1.5e-15), abs=0.06)
    c1 = devices.square_units(0.1167e-12, per_area, per_perimeter, "c1")
    assert c1.units == 1
    assert c1.w == pytest.approx(8.8, abs=0.06)


def test_capacitor_below_the_least_unit_is_rejected():
    with pytest.raises(devices.SizingError, match="below the 5.0 um"):
        devices.square_units(20e-15, 1.5e-15, 0.0, "c1")


# Sizing the default point

def test_default_point_levels_pass_at_every_corner(sizing):
    assert tuple(sizing.predicted) == CORNERS
    devices.check_levels(sizing.predicted)


def test_every_role_is_sized_from_the_drawing_grid(sizing):
    assert tuple(sizing.devices) == devices.DEVICE_ROLES
    for role, device in sizing.devices.items():
        print(f"checking {role}")
        assert device.finger >= devices.MIN_WIDTH - 1e-9
        assert abs(device.finger / devices.WIDTH_STEP - round(device.finger / devices.WIDTH_STEP)) < 1e-6
    for capacitor in sizing.capacitors.values():
        assert capacitor.w >= devices.MIN_CAP_EDGE


def test_slew_rate_hand_calculation(sizing, point):
    # K = I_NL / C1 with C1 from the drawn edge at 1.5 fF/um2, within 10 %
    edge = sizing.capacitors["c1"].w
    hand = point.i_nl / (1.5e-15 * edge * edge) * 1e-6
    assert sizing.predicted["tt"]["k_v_per_us"] == pytest.approx(hand, rel=0.10)


def test_loop_figures_hand_calculation(sizing, spec):
    # Put the realised values at tt into 1/(A g0 a_NL a_LP) and A g0 H(0) a_NL a_LP I_LP/(n_p V_T C2 2 pi)
    tt = sizing.predicted["tt"]
    corner = next(corner for corner in spec.corners if corner.name == "tt")
    followers = tt["nl_gain"] * tt["lp_gain"]
    loop_conductance = tt["a_amp"] * tt["g0_us"] * 1e-6 * followers
    print(f"A_AMP {tt['a_amp']:.4g}, g0 {tt['g0_us']:.4g} uS, followers {followers:.4g}")
    assert tt["gain_uv_per_na"] == pytest.approx(1 / loop_conductance * 1e-9 / 1e-6, rel=1e-9)
    omega_lp = tt["i_lp_pa"] * 1e-12 / (corner.n_pmos * corner.thermal_voltage * tt["c2_pf"] * 1e-12)
    ugf = spec.h0 * loop_conductance * omega_lp / (2 * math.pi)
    assert tt["ugf_khz"] == pytest.approx(ugf / 1e3, rel=1e-9)
    assert 0 < tt["pm_deg"] < 90
    assert tt["vfp_mv"] < tt["vfp_large_mv"]


def test_supply_current_hand_calculation(sizing, spec, point, data):
    # IBIAS, its copy, the tail, I_NL, the output branch and its replica, and 5 nA of small branches
    gm_id = data.point("nmos", "tt", w=sizing.devices["output_nmos"].finger, l=4.0, vds=1.0, vgs=0.7).gm_id
    print(f"gm/I_D of the output device at 0.7 V: {gm_id:.2f} /V")
    i_out = point.g0 / gm_id
    hand = 2 * spec.ibias + spec.amp_tail + point.i_nl + 2 * i_out + 5e-9
    assert sizing.predicted["tt"]["idd_ua"] == pytest.approx(hand * 1e6, rel=0.10)


def test_shift_at_the_reference_corner_is_the_point(sizing, point):
    assert sizing.predicted["tt"]["lp_shift_v"] == pytest.approx(point.shift, abs=0.01)


def test_limit_ratio_is_twice(sizing):
    for corner in ("tt", "ss_cold"):
        assert sizing.predicted[corner]["limit_ratio"] == pytest.approx(2.0, rel=0.15)


def test_offset_sigma_hand_calculation(sizing, data):
    # Pelgrom sum of the pair and the load, the load referred to the input by gm_n/gm_p
    pair = sizing.devices["input_pair"]
    load = sizing.devices["mirror_load"]
    gm_id_pair = data.point("pmos", "tt", w=pair.finger, l=pair.l, vsb=1.0, vds=1.0, id_per_w=100e-9 / pair.w).gm_id
    gm_id_load = data.point("nmos", "tt", w=load.finger, l=load.l, vsb=0.5, vds=0.5, id_per_w=100e-9 / load.w).gm_id
    print(f"gm/I_D of the pair {gm_id_pair:.1f} /V and of the load {gm_id_load:.1f} /V")
    a_p = data.mismatch("pmos").a_vt
    a_n = data.mismatch("nmos").a_vt * gm_id_load / gm_id_pair
    hand = math.sqrt(2 * a_p**2 / pair.area + 2 * a_n**2 / load.area) * 1e3
    assert sizing.predicted["tt"]["offset_sigma_mv"] == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("corner", CORNERS)
def test_offset_meets_its_bound_at_every_corner(sizing, spec, corner):
    # The systematic offset plus three sigmas, the sigma taken larger by the allowance
    figures = sizing.predicted[corner]
    bound = spec.sizing["offset_bound"] * 1e3
    total = abs(figures["offset_mv"]) + 3 * spec.sizing["offset_allowance"] * figures["offset_sigma_mv"]
    print(f"{corner}: {abs(figures['offset_mv']):.2f} mV + 3 x {spec.sizing['offset_allowance']} x {figures['offset_sigma_mv']:.3f} mV = {total:.2f} mV")
    assert total <= bound * 1.02


def test_offset_bound_binds_at_one_corner(sizing, spec):
    # The sizing spends the room at its worst corner rather than leaving the pair larger than needed
    bound = spec.sizing["offset_bound"] * 1e3
    worst = max(abs(figures["offset_mv"]) + 3 * spec.sizing["offset_allowance"] * figures["offset_sigma_mv"] for figures in sizing.predicted.values())
    assert worst == pytest.approx(bound, rel=0.03)


def fake_offsets(monkeypatch, values):
    """Return levels whose systematic offset and sigma at each corner are those given, in mV, by name."""
    def sigma(circuit, spec, nodes):
        return values[nodes["corner"]][1] * 1e-3

    monkeypatch.setattr(devices, "offset_sigma", sigma)
    monkeypatch.setattr(devices, "Circuit", lambda data, corner, parts: None)
    return {name: ({"offset_mv": offset}, {"corner": name}) for name, (offset, _) in values.items()}


class Unsized:
    devices = {}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_offset_scale_takes_the_worst_corner_in_either_order(spec, monkeypatch, order):
    # At 10 mV with an allowance of 1.2, tt leaves 10 / 3.6 / 1 and ss_cold (10 - 4) / 3.6 / 2
    corners = [corner for name in order for corner in spec.corners if corner.name == name]
    levels = fake_offsets(monkeypatch, {"tt": (0.0, 1.0), "ss_cold": (-4.0, 2.0)})
    chosen = replace(spec, corners=corners, sizing={**spec.sizing, "offset_bound": 10e-3, "offset_allowance": 1.2})
    scale = devices.offset_scale(chosen, None, Unsized, levels)
    print(f"corners {order}: scale {scale:.4f}")
    assert scale == pytest.approx(6.0 / 3.6 / 2.0)


def test_offset_scale_just_inside_and_past_the_bound(spec, monkeypatch):
    tt = [corner for corner in spec.corners if corner.name == "tt"]
    chosen = replace(spec, corners=tt, sizing={**spec.sizing, "offset_bound": 10e-3, "offset_allowance": 1.0})
    levels = fake_offsets(monkeypatch, {"tt": (9.9, 0.1)})
    assert devices.offset_scale(chosen, None, Unsized, levels) == pytest.approx(1 / 3)
    levels = fake_offsets(monkeypatch, {"tt": (10.01, 0.1)})
    with pytest.raises(devices.SizingError, match="no room under the bound"):
        devices.offset_scale(chosen, None, Unsized, levels)


def test_limiter_spread_meets_its_target_at_the_coldest_corner(sizing, spec):
    assert sizing.predicted["ss_cold"]["limit_ratio_ln_sigma"] <= math.log(2) / spec.sizing["limit_sigmas"] * 1.05


def test_levels_hand_calculation(sizing, spec):
    # V_LP is the sizing's target, so M2 keeps VDD less V_LP less 0.2 V
    levels = sizing.predicted["tt"]
    assert levels["v_lp"] == pytest.approx(spec.sizing["v_lp"], abs=0.005)
    assert levels["hr_m2_v"] == pytest.approx(3.3 - 0.7 - 0.2, abs=0.005)
    assert levels["hr_out_p_v"] == pytest.approx(3.3 - 1.2 - 0.2)
    assert levels["v_nl"] < levels["v_lp"] < levels["v_amp"]


@pytest.mark.parametrize("name", ["v_amp", "v_bal", "v_nl", "v_lp", "v_e", "v_s", "lp_shift_v"] + [name for name in devices.LEVEL_BOUNDS if name.startswith("hr_")])
def test_levels_match_the_op_bench(sizing, measured, name):
    # The op bench at tt on the generated netlist is the second simulation
    predicted = sizing.predicted["tt"][name]
    print(f"{name}: predicted {predicted:.4f} V, op bench {measured[name]:.4f} V")
    assert predicted == pytest.approx(measured[name], abs=0.015)


@pytest.mark.parametrize("name, tolerance", [("a_amp", 0.06), ("nl_gain", 0.03), ("lp_gain", 0.01), ("g0_us", 0.06)])
def test_stage_gains_match_the_loop_bench(sizing, measured, name, tolerance):
    # The loop bench's stage gains at 1 mHz on the generated netlist are the second simulation
    predicted = sizing.predicted["tt"][name]
    print(f"{name}: predicted {predicted:.4g}, loop bench {measured[name]:.4g}")
    assert predicted == pytest.approx(measured[name], rel=tolerance)


def test_supply_current_matches_the_op_bench(sizing, measured):
    assert sizing.predicted["tt"]["idd_ua"] == pytest.approx(measured["idd_ua"], rel=0.03)
    assert sizing.predicted["tt"]["i_lp_pa"] == pytest.approx(measured["i_lp_pa"], rel=0.10)


def test_mismatch_sigmas_match_the_samples(sizing, measured):
    # A factor of 2 or a pair counted once would fall far outside 25 %
    assert sizing.predicted["tt"]["offset_sigma_mv"] == pytest.approx(measured["offset_sigma_mv"], rel=0.25)
    assert sizing.predicted["ss_cold"]["limit_ratio_ln_sigma"] == pytest.approx(measured["limit_spread_ss_cold"], rel=0.25)


def test_balance_is_centred_over_the_corners(sizing):
    balances = [levels["amp_balance_v"] for levels in sizing.predicted.values()]
    assert abs(max(balances) + min(balances)) < 0.02


@pytest.mark.parametrize("a_amp", [40.0, 200.0])
def test_amplifier_lengths_give_the_nearest_gain(spec, point, data, a_amp):
    sizing = devices.size(spec, replace(point, a_amp=a_amp), data)
    tt = next(corner for corner in spec.corners if corner.name == "tt")
    nodes = devices.predict_levels(spec, data, sizing, tt)[1]
    circuit = devices.Circuit(data, tt, {role: device.copy() for role, device in sizing.devices.items()})

    # Take the sigma that the last pass sized for, which the Pelgrom sum at tt gives back
    sigma = sizing.predicted["tt"]["offset_sigma_mv"] * 1e-3
    gains = []
    for pair_length in devices.AMPLIFIER_LENGTHS:
        for load_length in devices.AMPLIFIER_LENGTHS:
            gains.append(devices.least_offset_area(circuit, nodes, pair_length, load_length, spec.amp_tail, sigma)[2])
    chosen = sizing.devices["input_pair"].l, sizing.devices["mirror_load"].l
    gain = devices.least_offset_area(circuit, nodes, *chosen, spec.amp_tail, sigma)[2]
    print(f"a_amp {a_amp:g}: chosen gain {gain:.1f} of {', '.join(f'{value:.1f}' for value in sorted(gains))}")
    nearest = min(gains, key=lambda value: abs(math.log(value / a_amp)))
    assert abs(math.log(gain / a_amp)) <= abs(math.log(nearest / a_amp)) + 0.002


@pytest.fixture(scope="module")
def tt_circuit(spec, sizing, data):
    tt = next(corner for corner in spec.corners if corner.name == "tt")
    nodes = devices.predict_levels(spec, data, sizing, tt)[1]
    return devices.Circuit(data, tt, {role: device.copy() for role, device in sizing.devices.items()}), nodes


@pytest.mark.parametrize("shares", [(0.3, 0.7), (0.7, 0.3)])
def test_offset_split_of_least_area_is_taken_in_either_order(spec, tt_circuit, shares):
    circuit, nodes = tt_circuit
    areas = [sum(device.area for device in devices.offset_split(circuit, nodes, 4.0, 1.0, spec.amp_tail, SIGMA, share)[:2]) for share in shares]
    pair, load, _ = devices.least_offset_area(circuit, nodes, 4.0, 1.0, spec.amp_tail, SIGMA, shares)
    print(f"areas {areas[0]:.1f} and {areas[1]:.1f} um2, chosen {pair.area + load.area:.1f} um2")
    assert abs(areas[0] - areas[1]) > 1.0
    assert pair.area + load.area == pytest.approx(min(areas))


@pytest.mark.parametrize("currents", [(20e-9, 4e-9), (4e-9, 20e-9)])
def test_mirror_takes_the_first_length_that_is_wide_enough(tt_circuit, currents):
    circuit, nodes = tt_circuit
    v_bias = circuit.diode("bias_diode", 100e-9).vgs
    lengths = {current: devices.mirror(circuit, "nl_sink", "nmos", v_bias, current, vds=0.45).l for current in currents}
    print(f"lengths {lengths}")
    assert lengths[20e-9] == devices.MIRROR_LENGTHS[0]
    assert lengths[4e-9] == devices.MIRROR_LENGTHS[1]


def test_mirror_too_small_a_current_is_an_error(tt_circuit):
    circuit, nodes = tt_circuit
    v_bias = circuit.diode("bias_diode", 100e-9).vgs
    with pytest.raises(devices.SizingError, match="narrower than 0.3 um at every length"):
        devices.mirror(circuit, "nl_sink", "nmos", v_bias, 0.05e-9, vds=0.45)


def test_bisect_finds_a_rising_zero():
    assert devices.bisect(lambda x: x - 0.3, 0.0, 1.0, 30) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize(("low", "high"), [(0.5, 1.0), (0.0, 0.2)])
def test_bisect_without_a_bracket_is_an_error(low, high):
    with pytest.raises(ValueError, match="no rising zero"):
        devices.bisect(lambda x: x - 0.3, low, high, 30)


# Rejected points

def test_shift_too_small_is_rejected_at_the_cold_corner(spec, point, data):
    small = replace(point, shift=0.22)
    sizing = devices.size(spec, small, data)
    with pytest.raises(devices.SizingError, match="lp_shift_v") as caught:
        devices.check_levels(sizing.predicted)
    assert "below its least of 0.2" in str(caught.value)


def test_current_below_the_tables_is_an_error(spec, point, data):
    with pytest.raises(devices.SizingError, match="outside the device tables"):
        devices.size(spec, replace(point, i_lp=1e-18), data)


# Sizes file

def test_sizes_file_says_it_was_generated(sizing, tmp_path):
    path = tmp_path / "blh.sizes.json"
    devices.write_sizes(path, sizing)
    text = path.read_text()
    first = text.splitlines()[0]
    assert first.startswith('{"generated": "Generated by Kaolin')
    assert "specs/blh_sg13g2.yaml" in first or str(SPEC) in first
    document = json.loads(text)
    assert set(document) == {"generated", "spec", "point", "devices", "capacitors", "predicted"}
    devices.write_sizes(tmp_path / "again.json", sizing)
    assert (tmp_path / "again.json").read_text() == text
    assert netlist.load_sizes(path)["devices"]["limiter"]["stack"] == devices.LIMITER_STACK


# Command line

def test_size_command_writes_the_sizes_file(tmp_path):
    out = tmp_path / "blh.sizes.json"
    result = kaolin("size", str(POINT), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "lp_shift_v" in result.stdout
    assert json.loads(out.read_text())["devices"]["limiter"]["stack"] == devices.LIMITER_STACK


def test_size_command_refuses_missing_tables(tmp_path):
    result = kaolin("size", str(POINT), "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out.json"))
    assert result.returncode == 2
    assert "error" in result.stderr
    assert not (tmp_path / "out.json").exists()
