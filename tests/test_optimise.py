"""Optimiser and design point model tests"""

import json
import math
import re
import shutil
import time
from pathlib import Path

import pytest

from kaolin import cli, model, optimise
from kaolin.model import PointError, Point, Prediction, Row, load_point, predict, write_point
from kaolin.spec import Corner, load_spec

from conftest import kaolin, replace_once

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
DEFAULT_LIMITS = ROOT / "signoff" / "blh.limits.toml"
HAND_POINT = ROOT / "specs" / "hand_point.yaml"

# Exact SI constants, kept apart from the model's own thermal voltage
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Hand-sized point of specs/hand_point.yaml in SI units
HAND = {
    "i_nl": 49.5e-9,
    "c1": 0.40e-12,
    "i_lp": 17.1e-12,
    "c2": 7.97e-12,
    "a_amp": 100.0,
    "g0": 1.56e-6,
    "shift": 0.295,
    "c_e": 1.24e-15,
}

# Largest C2 accepted from the default specification
C2_MOST = 10e-12

# Objectives of the two optimisers may differ by this fraction
OBJECTIVE_SPREAD = 0.05

# Caps of A_AMP and g0 for the leakage bracket, where every other row can still be met
BRACKET_A_AMP = 60
BRACKET_G0 = "2 uS"
JUST_PAST = 0.99
JUST_INSIDE = 1.05


def thermal_voltage(temperature_c):
    """Return k*T/q at a temperature in degrees C."""
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / ELEMENTARY_CHARGE


def row(prediction, name, corner_name):
    """Return the one row of a prediction with this name and corner."""
    rows = [item for item in prediction.rows if item.name == name and item.corner == corner_name]
    assert len(rows) == 1, f"{len(rows)} rows {name} at {corner_name}"
    return rows[0]


# Designs of the default specification, each run once

@pytest.fixture(scope="module")
def default_spec():
    return load_spec(DEFAULT_SPEC)


def timed_design(spec, optimiser):
    """Design a spec and print the wall time and stats."""
    print(f"designing {spec.path} with {optimiser}")
    start = time.perf_counter()
    point, prediction, stats = optimise.design(spec, optimiser)
    print(f"{optimiser} took {time.perf_counter() - start:.1f} s, {stats}")
    print(point)
    return point, prediction, stats


@pytest.fixture(scope="module")
def scipy_design(default_spec):
    return timed_design(default_spec, "scipy")


@pytest.fixture(scope="module")
def optuna_design(default_spec):
    return timed_design(default_spec, "optuna")


def check_design(spec, point, prediction, stats, optimiser):
    """Check that a designed point lies in the ranges and meets every constraint row."""
    assert stats["optimiser"] == optimiser
    assert stats["objective"] == pytest.approx(optimise.objective(prediction), rel=1e-12)
    for name in model.VARIABLES:
        value = getattr(point, name)
        print(f"{name} = {value:.6g}")
        assert spec.ranges[name].low <= value <= spec.ranges[name].high, f"{name} leaves its range"
    assert prediction.passed, model.format_table(prediction)
    for constraint in prediction.constraints:
        assert constraint.margin >= 0, f"{constraint.name} at {constraint.corner} has margin {constraint.margin}"
    assert predict(spec, point).rows == prediction.rows


def test_scipy_designs_default_spec(default_spec, scipy_design):
    point, prediction, stats = scipy_design
    check_design(default_spec, point, prediction, stats, "scipy")
    print(f"C2 = {point.c2 * 1e12:.3f} pF")
    assert point.c2 <= C2_MOST


def test_optuna_designs_default_spec(default_spec, optuna_design):
    point, prediction, stats = optuna_design
    check_design(default_spec, point, prediction, stats, "optuna")
    assert stats["trials"] == optimise.OPTUNA_TRIALS


def test_optimisers_reach_the_same_objective(scipy_design, optuna_design):
    scipy_objective = scipy_design[2]["objective"]
    optuna_objective = optuna_design[2]["objective"]
    print(f"objective scipy {scipy_objective:.1f}, optuna {optuna_objective:.1f}, "
          f"ratio {optuna_objective / scipy_objective:.4f}")
    assert optuna_objective == pytest.approx(scipy_objective, rel=OBJECTIVE_SPREAD)


# Feasibility bracket on the leakage gain

def leak_bracket(tmp_path, factor):
    """Write a spec whose leak_gain_loop bound is factor times the least reachable leakage gain."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    spec_path = tmp_path / "specs" / "blh_sg13g2.yaml"
    shutil.copy(DEFAULT_SPEC, spec_path)
    shutil.copy(DEFAULT_LIMITS, tmp_path / "signoff" / "blh.limits.toml")
    replace_once(spec_path, "a_amp: [40, 200]", f"a_amp: [40, {BRACKET_A_AMP}]")
    replace_once(spec_path, "g0: [1.1 uS, 10 uS]", f"g0: [1.1 uS, {BRACKET_G0}]")
    spec = load_spec(spec_path)

    # Mirror g0 at tt to each corner as g0 * nV_T(tt) / nV_T(corner)
    reference = next(corner for corner in spec.corners if corner.name == "tt")
    slopes = {corner.name: corner.n_nmos * thermal_voltage(corner.temperature) for corner in spec.corners}
    worst = max(slopes, key=slopes.get)
    ratio = slopes[worst] / (reference.n_nmos * thermal_voltage(reference.temperature))

    # Take the least gain 1/(A_AMP g0 nl_gain lp_gain) at the range tops
    top = spec.ranges["a_amp"].high * spec.ranges["g0"].high * spec.nl_gain * spec.lp_gain
    least = ratio / top

    # Set the bound through leak_fraction of the limits row
    limit = spec.limits["leak_gain_loop"]
    fraction = factor * least / (limit.max * limit.scale)
    replace_once(spec_path, "leak_fraction: 0.75", f"leak_fraction: {fraction!r}")
    print(f"least leakage gain {least / 1e3:.4f} uV/nA at {worst}, leak_fraction {fraction:.6f}")
    return spec_path, least, worst


def test_leak_bound_just_past_is_infeasible(tmp_path):
    spec_path, least, worst = leak_bracket(tmp_path, JUST_PAST)
    with pytest.raises(optimise.Infeasible) as caught:
        optimise.design(load_spec(spec_path), "scipy")
    error = caught.value
    print(error)

    # Expect only the leakage row at its worst corner, short by the 1 % taken off
    assert [violation[:2] for violation in error.violations] == [("leak_gain_loop", worst)]
    _, _, value, limit, shortfall = error.violations[0]
    assert limit == pytest.approx(JUST_PAST * least, rel=1e-9)
    assert value >= least * (1 - 1e-9)
    assert value == pytest.approx(least, rel=1e-3)
    assert shortfall == pytest.approx((1 - JUST_PAST) * least, rel=0.1)
    assert f"leak_gain_loop at {worst} is " in str(error)
    assert " uV/nA, short by " in str(error)


def test_leak_bound_just_inside_is_feasible(tmp_path):
    spec_path, least, worst = leak_bracket(tmp_path, JUST_INSIDE)
    spec = load_spec(spec_path)
    point, prediction, stats = optimise.design(spec, "scipy")
    print(f"objective {stats['objective']:.1f}, a_amp {point.a_amp:.4g}, g0 {point.g0 * 1e6:.4g} uS")
    check_design(spec, point, prediction, stats, "scipy")
    leak = prediction.worst("leak_gain_loop")
    assert leak.corner == worst
    assert least <= leak.value <= leak.limit


def test_cli_design_of_infeasible_spec_exits_2(tmp_path):
    spec_path, least, worst = leak_bracket(tmp_path, JUST_PAST)
    out = tmp_path / "out" / "blh.point.json"
    result = kaolin("design", spec_path, "--out", out, timeout=300)
    assert result.returncode == 2
    assert f"kaolin: error: no design point in the ranges of {spec_path} meets every constraint" in result.stderr
    assert result.stdout == ""
    assert not out.exists()
    assert not out.parent.exists()

    # Read the shortfall from the line that names the constraint
    pattern = rf"kaolin:   leak_gain_loop at {worst} is (\S+) uV/nA against (\S+) uV/nA, short by (\S+) uV/nA"
    match = re.search(pattern, result.stderr)
    assert match, f"no leak_gain_loop line in {result.stderr!r}"
    value, bound, shortfall = (float(text) * 1e3 for text in match.groups())
    assert bound == pytest.approx(JUST_PAST * least, rel=1e-3)
    assert value == pytest.approx(least, rel=1e-3)
    assert shortfall == pytest.approx((1 - JUST_PAST) * least, rel=0.1)


# Worst row and corner picks

def bounded_row(corner, value, limit, sense):
    """Return a constraint row named vfp at one corner."""
    return Row("vfp", "vfp_mv", corner, value, limit, sense, "mV")


@pytest.mark.parametrize("sense, better, worse", [
    ("max", 4.0e-3, 4.5e-3),
    ("min", 80.0, 70.0),
])
def test_worst_row_in_both_orders(sense, better, worse):
    limit = 5e-3 if sense == "max" else 60.0
    first = bounded_row("tt", better, limit, sense)
    second = bounded_row("ff_hot", worse, limit, sense)
    for rows in ([first, second], [second, first]):
        picked = model.worst_row(rows, "vfp")
        print(f"{[item.corner for item in rows]} -> {picked.corner}")
        assert picked is second


def test_worst_row_compares_fractions_of_each_bound():
    # Give the smaller margin in volts to the row with the larger fraction
    wide = bounded_row("tt", 9.5e-3, 10e-3, "max")
    narrow = bounded_row("ss_cold", 0.8e-3, 1e-3, "max")
    for rows in ([wide, narrow], [narrow, wide]):
        assert model.worst_row(rows, "vfp") is wide


def test_worst_row_takes_the_first_on_a_tie():
    first = bounded_row("tt", 4e-3, 5e-3, "max")
    second = bounded_row("ff_hot", 4e-3, 5e-3, "max")
    assert model.worst_row([first, second], "vfp") is first
    assert model.worst_row([second, first], "vfp") is second


def test_worst_row_takes_a_row_without_value():
    good = bounded_row("tt", 1e-3, 5e-3, "max")
    missing = bounded_row("ff_hot", math.nan, 5e-3, "max")
    for rows in ([good, missing], [missing, good]):
        assert model.worst_row(rows, "vfp") is missing


def test_worst_row_skips_other_and_unbounded_rows():
    shown = Row("vfp", "vfp_open_mv", "tt", 9e-3, None, None, "mV", constraint=False)
    other = Row("recovery", "recovery_us", "tt", 80e-6, 50e-6, "max", "us")
    bounded = bounded_row("ss_cold", 1e-3, 5e-3, "max")
    assert model.worst_row([shown, other, bounded], "vfp") is bounded
    with pytest.raises(KeyError, match="no bounded row vfp"):
        model.worst_row([shown, other], "vfp")


def plain_corner(name, temperature=27.0, n_nmos=2.0):
    """Return a corner that differs from the others only where a test says."""
    return Corner(name=name, process="tt", supply=3.3, temperature=temperature, mim=0.0, n_nmos=n_nmos, n_pmos=1.5)


def test_coldest_corner_in_both_orders():
    warm = plain_corner("warm", temperature=27.0)
    cold = plain_corner("cold", temperature=-40.0)
    assert model.coldest_corner([warm, cold]) is cold
    assert model.coldest_corner([cold, warm]) is cold


def test_coldest_corner_tie_takes_least_n():
    steep = plain_corner("steep", temperature=-40.0, n_nmos=2.4)
    shallow = plain_corner("shallow", temperature=-40.0, n_nmos=2.1)
    warmer = plain_corner("warmer", temperature=-39.0, n_nmos=1.0)
    assert model.coldest_corner([steep, shallow, warmer]) is shallow
    assert model.coldest_corner([warmer, shallow, steep]) is shallow


def test_coldest_corner_full_tie_takes_the_first():
    first = plain_corner("ss_cold", temperature=-40.0, n_nmos=2.401)
    second = plain_corner("cold_bcs", temperature=-40.0, n_nmos=2.401)
    assert model.coldest_corner([first, second]) is first
    assert model.coldest_corner([second, first]) is second


def test_hottest_corner_in_both_orders():
    warm = plain_corner("warm", temperature=27.0)
    hot = plain_corner("hot", temperature=85.0)
    assert model.hottest_corner([warm, hot]) is hot
    assert model.hottest_corner([hot, warm]) is hot


def test_hottest_corner_tie_takes_the_first():
    first = plain_corner("ff_hot", temperature=85.0, n_nmos=2.0)
    second = plain_corner("ss_hot", temperature=85.0, n_nmos=2.4)
    assert model.hottest_corner([first, second]) is first
    assert model.hottest_corner([second, first]) is second


def test_reference_corner_in_both_orders():
    typical = plain_corner("tt")
    cold = plain_corner("ss_cold", temperature=-40.0)
    assert model.reference_corner([typical, cold]) is typical
    assert model.reference_corner([cold, typical]) is typical


def test_reference_corner_without_tt_takes_the_first():
    cold = plain_corner("ss_cold", temperature=-40.0)
    hot = plain_corner("ff_hot", temperature=85.0)
    assert model.reference_corner([cold, hot]) is cold
    assert model.reference_corner([hot, cold]) is hot


# Hand calculation of the hand-sized point

@pytest.fixture(scope="module")
def hand_prediction(default_spec):
    spec_path, point = load_point(HAND_POINT)
    assert spec_path == "specs/blh_sg13g2.yaml"
    for name, value in HAND.items():
        assert getattr(point, name) == pytest.approx(value, rel=1e-12), name
    return predict(default_spec, point)


def check_row(prediction, name, corner_name, value, limit=None):
    """Compare one row with its hand value, and its bound where given, within 1 %."""
    found = row(prediction, name, corner_name)
    print(f"{name} at {corner_name}: model {found.value:.6g}, hand {value:.6g}")
    assert found.value == pytest.approx(value, rel=0.01)
    if limit is not None:
        assert found.limit == pytest.approx(limit, rel=0.01)
    return found


def test_hand_calculation_at_tt(default_spec, hand_prediction):
    spec = default_spec
    h0 = 10 ** (130 / 20)
    tt = next(item for item in spec.corners if item.name == "tt")
    n_vt_n = tt.n_nmos * thermal_voltage(tt.temperature)
    n_vt_p = tt.n_pmos * thermal_voltage(tt.temperature)
    i_nl, c1, i_lp, c2 = HAND["i_nl"], HAND["c1"], HAND["i_lp"], HAND["c2"]
    a_amp, g0, shift, c_e = HAND["a_amp"], HAND["g0"], HAND["shift"], HAND["c_e"]

    # Slew rate, 49.5 nA / 0.40 pF = 0.12375 V/us, against 0.15 V/us
    k = i_nl / c1
    assert k == pytest.approx(0.12375e6, rel=1e-9)
    check_row(hand_prediction, "k_slew", "tt", k, limit=0.15e6)

    # Leakage gain through the amplifier, g0 and both followers, 8.39 uV/nA
    leak = 1 / (a_amp * g0 * 0.78 * 0.98)
    check_row(hand_prediction, "leak_gain_loop", "tt", leak, limit=0.75 * 20e3)
    check_row(hand_prediction, "leak_gain", "tt", leak, limit=5e6)

    # Unity-gain frequency of the loop and the lag of every pole below it
    omega_u = h0 * a_amp * g0 * 0.78 * 0.98 * i_lp / (n_vt_p * c2)
    omega_nl = i_nl / (n_vt_n * c1)
    omega_amp = (200e-9 / 2) / n_vt_p / (a_amp * 50e-15)
    lag = math.degrees(3 * math.atan(omega_u * 167e-9) + math.atan(omega_u / omega_nl) + math.atan(omega_u / omega_amp))
    check_row(hand_prediction, "lag", "tt", lag, limit=25)
    check_row(hand_prediction, "phase_margin", "tt", 90 - lag, limit=60)
    check_row(hand_prediction, "amp_pole", "tt", omega_amp / omega_u, limit=10)

    # Stability factor F of (21)
    f21 = k / (h0 * a_amp * g0 * i_lp / c2)
    check_row(hand_prediction, "f21", "tt", f21, limit=10)

    # Limited undershoot of (19), H(0) g0 C_E/C2 times the source shift, against half of 5 mV
    vfp19 = h0 * g0 * c_e / c2 * shift
    check_row(hand_prediction, "vfp19", "tt", vfp19, limit=2.5e-3)

    # Supply current with the output current g0 n V_T in each of two copies
    idd = 100e-9 + 200e-9 + i_nl + 2 * g0 * n_vt_n + 110e-9 + 3 * i_lp
    check_row(hand_prediction, "supply_current", "all", idd, limit=0.75 * 2e-6)

    # Area, 3000 um2 plus C1 and C2 at 1.5 fF/um2 with 50 % for packing, 11,370 um2
    area = 3000e-12 + (c1 + c2) / 1.5e-3 * 1.5
    assert area == pytest.approx(11370e-12, rel=1e-9)
    check_row(hand_prediction, "area", "all", area, limit=20000e-12)
    check_row(hand_prediction, "area_budget", "all", area, limit=12000e-12)

    # I_LP over the 0.1 pA leakage, at the hottest corner
    check_row(hand_prediction, "leakage_ratio", "ff_hot", i_lp / 0.1e-12, limit=10)


def test_hand_calculation_at_cold_bcs(default_spec, hand_prediction):
    spec = default_spec
    h0 = 10 ** (130 / 20)
    tt = next(item for item in spec.corners if item.name == "tt")
    cold = next(item for item in spec.corners if item.name == "cold_bcs")

    # Shrink both MIM capacitors by 10 % and mirror g0 to the colder slope
    c1 = HAND["c1"] * 0.9
    c2 = HAND["c2"] * 0.9
    g0 = HAND["g0"] * tt.n_nmos * thermal_voltage(tt.temperature) / (cold.n_nmos * thermal_voltage(cold.temperature))
    assert g0 > HAND["g0"]

    check_row(hand_prediction, "k_slew", "cold_bcs", HAND["i_nl"] / c1)
    check_row(hand_prediction, "vfp19", "cold_bcs", h0 * g0 * HAND["c_e"] / c2 * HAND["shift"])
    check_row(hand_prediction, "leak_gain_loop", "cold_bcs", 1 / (HAND["a_amp"] * g0 * 0.78 * 0.98))


@pytest.mark.parametrize("sense, limit, outside, inside", [
    ("max", 5e-3, 5.01e-3, 4.99e-3),
    ("min", 60.0, 59.9, 60.1),
])
def test_row_margin_sign(sense, limit, outside, inside):
    past = Row("bound", "figure", "tt", outside, limit, sense, "")
    within = Row("bound", "figure", "tt", inside, limit, sense, "")
    at = Row("bound", "figure", "tt", limit, limit, sense, "")
    print(f"{sense}: past {past.margin:.4g}, within {within.margin:.4g}, at {at.margin:.4g}")
    assert past.margin < 0 and past.fraction < 0 and past.passed is False
    assert within.margin > 0 and within.fraction > 0 and within.passed is True
    assert at.margin == 0 and at.passed is True
    assert past.margin == pytest.approx(-abs(outside - limit), rel=1e-9)
    assert within.margin == pytest.approx(abs(inside - limit), rel=1e-9)

    # Fail a prediction on the row just past, and pass it on the row just inside
    assert Prediction("spec", Point(**{name: 1.0 for name in model.VARIABLES}), [within, past]).violations == [past]
    assert Prediction("spec", Point(**{name: 1.0 for name in model.VARIABLES}), [within]).passed


def test_row_without_bound_has_no_margin():
    shown = Row("vfp_open", "vfp_open_mv", "tt", 9e-3, None, None, "mV", constraint=False)
    assert shown.margin is None
    assert shown.fraction is None
    assert shown.passed is None


def test_row_without_value_fails():
    assert Row("vfp", "vfp_mv", "tt", math.nan, 5e-3, "max", "mV").passed is False
    assert Row("pm", "pm_deg", "tt", math.nan, 60.0, "min", "deg").passed is False


# Garbled point files

HAND_TEXT = HAND_POINT.read_text()

YAML_CASES = [
    ("unknown key", "c2: 7.97 pF\n", "c2: 7.97 pF\nc3: 1 pF\n", "c3", "not a known key"),
    ("negative current", "i_lp: 17.1 pA", "i_lp: -17.1 pA", "i_lp", "not above zero"),
    ("zero capacitance", "c2: 7.97 pF", "c2: 0 pF", "c2", "not above zero"),
    ("no unit", "i_nl: 49.5 nA", "i_nl: 49.5", "i_nl", "has no unit"),
    ("wrong unit", "c1: 0.40 pF", "c1: 0.40 pA", "c1", "expected F"),
    ("unit on a gain", "a_amp: 100\n", "a_amp: 100 V\n", "a_amp", "not a plain number"),
    ("empty c_e", "c_e: 1.24 fF", "c_e:", "c_e", "not a quantity"),
    ("missing g0", "g0: 1.56 uS\n", "", "g0", "is missing"),
    ("missing spec", "spec: specs/blh_sg13g2.yaml\n", "", "spec", "is missing"),
    ("spec not a path", "spec: specs/blh_sg13g2.yaml", "spec: 5", "spec", "not a file path"),
    ("repeated key", "c2: 7.97 pF\n", "c2: 7.97 pF\nc2: 1 pF\n", "(yaml)", "'c2' is given twice"),
]

GOOD_POINT = {"i_nl": 1e-8, "c1": 1.2e-13, "i_lp": 1.3e-11, "c2": 1.9e-12, "a_amp": 78.0, "g0": 1.7e-6, "shift": 0.25}


def json_point(spec="specs/blh_sg13g2.yaml", **changes):
    """Return the JSON text of a good point with some values changed, None dropping one."""
    point = {name: value for name, value in {**GOOD_POINT, **changes}.items() if value is not None}
    return json.dumps({"spec": spec, "point": point})


JSON_CASES = [
    ("unknown top key", json_point()[:-1] + ', "notes": "x"}', "notes", "not a known key"),
    ("unknown point key", json_point(c3=1e-12), "point.c3", "not a known key"),
    ("negative current", json_point(i_lp=-1.3e-11), "point.i_lp", "not a positive number"),
    ("zero capacitance", json_point(c2=0), "point.c2", "not a positive number"),
    ("quantity string", json_point(i_nl="10 nA"), "point.i_nl", "not a positive number"),
    ("boolean gain", json_point(a_amp=True), "point.a_amp", "not a positive number"),
    ("infinite g0", json_point(g0=math.inf), "point.g0", "not a positive number"),
    ("point not a mapping", '{"spec": "specs/blh_sg13g2.yaml", "point": [1, 2]}', "point", "not a mapping"),
    ("missing spec", json.dumps({"point": GOOD_POINT}), "spec", "is missing"),
    ("spec not a path", json_point(spec=3), "spec", "not a file path"),
    ("repeated key", json_point()[:-2] + ', "c2": 1e-12}}', "(json)", "'c2' is given twice"),
]

POINT_CASES = (
    [pytest.param("point.yaml", HAND_TEXT.replace(old, new), key, reason, id=f"yaml {name}")
     for name, old, new, key, reason in YAML_CASES]
    + [pytest.param("point.json", text, key, reason, id=f"json {name}") for name, text, key, reason in JSON_CASES]
)


def expect_point_error(path, key, reason):
    """Load a point file and check that it fails on the named file and key."""
    with pytest.raises(PointError) as caught:
        load_point(path)
    error = caught.value
    print(error)
    assert error.path == str(path)
    assert error.key == key
    assert str(error).startswith(f"{path}: {key}: ")
    assert re.search(reason, error.reason), error.reason


def test_yaml_cases_each_change_the_hand_point():
    for name, old, _, _, _ in YAML_CASES:
        assert HAND_TEXT.count(old) == 1, f"{name}: {old!r} occurs {HAND_TEXT.count(old)} times"


# Run predict in this process for each case, and as python -m kaolin for one case of each format
@pytest.mark.parametrize("name, text, key, reason", POINT_CASES)
def test_garbled_point_fails_and_predict_exits_2(tmp_path, capsys, name, text, key, reason):
    path = tmp_path / name
    path.write_text(text)
    expect_point_error(path, key, reason)

    # Drop what the check above printed, so that only predict's output is compared
    capsys.readouterr()
    status = cli.main(["predict", str(path)])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 2
    assert f"kaolin: error: {path}: {key}: " in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("name, text, key", [
    ("point.yaml", HAND_TEXT.replace("i_nl: 49.5 nA", "i_nl: 49.5"), "i_nl"),
    ("point.json", json_point(i_lp=-1.3e-11), "point.i_lp"),
])
def test_python_m_kaolin_predict_of_garbled_point_exits_2(tmp_path, name, text, key):
    path = tmp_path / name
    path.write_text(text)
    result = kaolin("predict", path, timeout=300)
    assert result.returncode == 2
    assert f"kaolin: error: {path}: {key}: " in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, text, key, reason", [
    ("absent.yaml", None, "(file)", "cannot read"),
    ("point.yaml", "spec: [specs\n", "(yaml)", "does not parse"),
    ("point.json", "{not json", "(json)", "does not parse"),
])
def test_unreadable_point_names_file_and_part(tmp_path, name, text, key, reason):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    expect_point_error(path, key, reason)


# Point file round trip

def round_trip(tmp_path, spec, point, optimiser):
    """Write a point with its prediction and return what load_point reads back."""
    prediction = predict(spec, point)
    path = tmp_path / "blh.point.json"
    write_point(path, spec, point, prediction, optimiser)
    data = json.loads(path.read_text())
    assert data["optimiser"] == optimiser
    assert data["passed"] == prediction.passed
    assert len(data["rows"]) == len(prediction.rows)
    spec_path, loaded = load_point(path)
    print(f"wrote {point}, read {loaded}")
    assert spec_path == spec.path
    assert predict(spec, loaded).rows == prediction.rows
    return loaded


def test_round_trip_of_the_designed_point(tmp_path, default_spec, scipy_design):
    point = scipy_design[0]
    assert point.c_e is None
    assert round_trip(tmp_path, default_spec, point, "scipy") == point


def test_round_trip_of_the_hand_point(tmp_path, default_spec):
    _, point = load_point(HAND_POINT)
    assert round_trip(tmp_path, default_spec, point, "hand") == point


def test_round_trip_keeps_every_bit(tmp_path, default_spec):
    point = Point(i_nl=1e-8 / 3, c1=math.pi * 1e-13, i_lp=math.e * 1e-11, c2=2e-12 / 7,
                  a_amp=200 / 3, g0=math.sqrt(2) * 1e-6, shift=0.3 + 1e-16, c_e=1e-15 / 3)
    assert round_trip(tmp_path, default_spec, point, "scipy") == point
