"""Undershoot model tests against the undershoot study"""

import json
import math
import sys
from pathlib import Path

import pytest

from kaolin import devices, equations, model, tables
from kaolin.corner import read_sizing
from kaolin.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

from undershoot import StudyError, measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "undershoot"
SIZES = CASES / "blh.sizes.json"
WAVE = CASES / "tt_single_wave.txt"
CORNERS = ("tt", "ss_cold", "ff_hot", "cold_bcs")
PULSES = ("single", "large")
RECOVERY_RUNS = ("c0", "c2")


def read_case(path):
    """Return the name = number lines of a study case."""
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "blh_sg13g2.yaml")


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZES, json.loads(SIZES.read_text()))


@pytest.fixture(scope="module")
def data():
    return tables.load(ROOT / "data" / "devices")


@pytest.fixture(scope="module")
def predicted(spec, sizing, data):
    return {corner.name: devices.predict_corner(spec, data, sizing, corner) for corner in spec.corners}


@pytest.fixture(scope="module")
def nodes(spec, sizing, data):
    return {corner.name: devices.predict_levels(spec, data, sizing, corner)[1] for corner in spec.corners}


@pytest.fixture(scope="module")
def cases():
    return {corner: read_case(CASES / f"{corner}.txt") for corner in CORNERS}


def corner_of(spec, name):
    return next(corner for corner in spec.corners if corner.name == name)


def heights(spec):
    """Return the height of each pulse at SENSE."""
    return {"single": model.SINGLE_PULSE_NOISE_MULTIPLE * spec.noise, "large": model.LARGE_PULSE}


def pmos_n_vt(corner):
    """Return n V_T of the pMOS devices at a corner."""
    return corner.n_pmos * corner.thermal_voltage


def amplifier_time(spec, values, corner):
    """Return the amplifier's output time constant as the engine takes it."""
    return values["a_amp"] * spec.amp_load * pmos_n_vt(corner) / (spec.amp_tail / 2)


def corner_values(values, levels):
    """Return the engine's CornerValues of one corner, built as kaolin.devices builds them."""
    return model.CornerValues(
        a_amp=values["a_amp"], g0=values["g0_us"] * 1e-6, i_nl=values["i_nl_na"] * 1e-9, c1=values["c1_pf"] * 1e-12,
        i_lp=values["i_lp_pa"] * 1e-12, c2=values["c2_pf"] * 1e-12, shift=values["lp_shift_v"],
        c_e=values["c_e_ff"] * 1e-15, nl_gain=values["nl_gain"], lp_gain=values["lp_gain"],
        limit_ratio=values["limit_ratio"], c_miller=values["c_miller_ff"] * 1e-15,
        swing=levels["v_amp"] - levels["v_x"],
    )


def pulse_of(spec, predicted, nodes, corner, pulse):
    """Return the engine's pulse figures of one pulse at one corner."""
    values = predicted[corner]
    point = corner_of(spec, corner)
    n_vt_p = pmos_n_vt(point)
    return model.pulse(spec, corner_values(values, nodes[corner]), heights(spec)[pulse], values["k_v_per_us"] * 1e6,
                       values["g0_us"] * 1e-6, n_vt_p, spec.margins["lambda"], amplifier_time(spec, values, point))


def added_charge(case, predicted, corner, run):
    """Return the charge that 2 fF more from E takes from C2 in the 20 mV run named run, in C."""
    c2 = predicted[corner]["c2_pf"] * 1e-12
    return (case[f"single_{run}_lp_drop_mv"] - case["single_c0_lp_drop_mv"]) * 1e-3 * c2


# Node E's charge, (17)

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_capacitance_to_vss_takes_its_charge_times_the_shift(corner, pulse, cases, predicted):
    case = cases[corner]
    c2 = predicted[corner]["c2_pf"] * 1e-12
    added = (case[f"{pulse}_c2_lp_drop_mv"] - case[f"{pulse}_c0_lp_drop_mv"]) * 1e-3 * c2
    target = case["extra_e_ff"] * 1e-15 * case[f"{pulse}_c0_shift_v"]
    print(f"{corner} {pulse}: 2 fF to VSS takes {added * 1e15:.4f} fC from C2, C*shift is {target * 1e15:.4f} fC")
    assert 0.9 <= added / target <= 1.05


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_to_v_lp_takes_less_than_half_of_that_to_vss(corner, cases, predicted):
    case = cases[corner]
    to_v_lp = added_charge(case, predicted, corner, "lp")
    to_vss = added_charge(case, predicted, corner, "c2")
    print(f"{corner}: 2 fF to V_LP takes {to_v_lp * 1e15:.4f} fC by V_LP's lowest point, 2 fF to VSS {to_vss * 1e15:.4f} fC")
    assert 0 < to_v_lp < 0.5 * to_vss


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_to_v_nl_takes_the_shift_and_the_fall(corner, cases, predicted):
    case = cases[corner]
    added = added_charge(case, predicted, corner, "nl")
    target = case["extra_e_ff"] * 1e-15 * (case["single_c0_shift_v"] + case["single_nl_nl_fall_v"])
    print(f"{corner}: 2 fF to V_NL takes {added * 1e15:.4f} fC, C*(shift + fall of V_NL) is {target * 1e15:.4f} fC")
    assert 0.85 <= added / target <= 1.1


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_limiter_engages_on_both_pulses(corner, pulse, cases):
    gap = cases[corner][f"{pulse}_c0_e_gap_mv"]
    print(f"{corner} {pulse}: E comes within {gap:.3f} mV of V_LP")
    assert gap < 2.0


# Undershoot from the charge, (14) with lambda of 1

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_limited_undershoot_is_h0_g0_times_the_drop_of_v_lp(corner, pulse, cases, predicted, spec):
    case = cases[corner]
    step = spec.h0 * predicted[corner]["g0_us"] * 1e-6 * case[f"{pulse}_c0_lp_drop_mv"]
    ratio = case[f"{pulse}_c0_vfp_mv"] / step
    print(f"{corner} {pulse}: V_fp {case[f'{pulse}_c0_vfp_mv']:.4f} mV, H(0) g0 dV_LP {step:.4f} mV, ratio {ratio:.3f}")
    assert 0.9 <= ratio <= 1.1


# Discharge time, (16) with the amplifier's pole and its clip

def test_amplified_response_follows_the_amplifier_output(spec, predicted):
    tt = predicted["tt"]
    tau_amp = amplifier_time(spec, tt, corner_of(spec, "tt"))
    lines = [line.split() for line in WAVE.read_text().splitlines()[2:]]
    worst = 0.0
    for time_us, v_amp, _ in lines:
        time = float(time_us) * 1e-6
        swing = -tt["a_amp"] * heights(spec)["single"] * equations.amplified_response(time, spec.order, spec.tau, tau_amp)
        worst = max(worst, abs(swing - float(v_amp)))
    print(f"V_AMP against A_AMP V_P y(t) with a {tau_amp * 1e6:.3f} us pole: worst gap {worst * 1e3:.1f} mV")
    assert worst < 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_amplifier_clips_at_its_predicted_swing(corner, nodes, cases):
    swing = nodes[corner]["v_amp"] - nodes[corner]["v_x"]
    measured = cases[corner]["large_c0_amp_swing_v"]
    print(f"{corner}: V_AMP falls {measured:.4f} V on the 1 V pulse, V_AMP less V_X is {swing:.4f} V")
    assert 0.9 <= measured / swing <= 1.1


@pytest.mark.parametrize("corner", CORNERS)
def test_t_dis_of_the_large_pulse_is_the_end_of_v_nl_fall(corner, spec, predicted, nodes, cases):
    t_dis = pulse_of(spec, predicted, nodes, corner, "large")["t_dis"]
    measured = cases[corner]["large_c0_nl_low_us"] * 1e-6
    print(f"{corner}: clipped t_dis {t_dis * 1e6:.3f} us, V_NL lowest at {measured * 1e6:.3f} us")
    assert 0.9 <= measured / t_dis <= 1.1


@pytest.mark.parametrize("corner", CORNERS)
def test_nl_fall_of_the_single_pulse_meets_k_times_t_dis(corner, spec, predicted, nodes, cases):
    t_dis = pulse_of(spec, predicted, nodes, corner, "single")["t_dis"]
    k = predicted[corner]["k_v_per_us"] * 1e6
    fall = cases[corner]["single_c0_nl_fall_v"]
    print(f"{corner}: K t_dis {k * t_dis:.4f} V, V_NL fell {fall:.4f} V")
    assert 0.75 <= fall / (k * t_dis) <= 1.25


# Charge and undershoot against the model

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_charge_from_the_tables_and_the_m0_term_meets_the_study(corner, pulse, spec, predicted, nodes, cases):
    charge = pulse_of(spec, predicted, nodes, corner, pulse)["charge"]
    measured = cases[corner][f"{pulse}_c0_lp_drop_mv"] * 1e-3 * predicted[corner]["c2_pf"] * 1e-12
    print(f"{corner} {pulse}: charge {charge * 1e15:.4f} fC, study {measured * 1e15:.4f} fC, ratio {measured / charge:.3f}")
    assert 0.85 <= measured / charge <= 1.25


M0_TERM_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss kaolin:engine:m0_term: at cold_bcs the 1 V pulse takes 0.0330 fC more than the 20 mV pulse, "
    "2.2 times the 0.0149 fC that the M0 term and M1's overlap give"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", pytest.param("cold_bcs", marks=M0_TERM_MISS)])
def test_m0_term_carries_the_charge_between_the_pulses_within_a_factor_of_two(corner, spec, predicted, nodes, cases):
    c2 = predicted[corner]["c2_pf"] * 1e-12
    measured = (cases[corner]["large_c0_lp_drop_mv"] - cases[corner]["single_c0_lp_drop_mv"]) * 1e-3 * c2
    large = pulse_of(spec, predicted, nodes, corner, "large")["charge"]
    single = pulse_of(spec, predicted, nodes, corner, "single")["charge"]
    print(f"{corner}: the 1 V pulse takes {measured * 1e15:.4f} fC more, the model {(large - single) * 1e15:.4f} fC more")
    assert 0.5 <= measured / (large - single) <= 2.0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse, name", [("single", "vfp_mv"), ("large", "vfp_large_mv")])
def test_predicted_undershoot_lies_near_the_study(corner, pulse, name, cases, predicted):
    measured = cases[corner][f"{pulse}_c0_vfp_mv"]
    value = predicted[corner][name]
    print(f"{corner} {pulse}: predicted {value:.4f} mV, study {measured:.4f} mV, ratio {measured / value:.3f}")
    assert 0.8 <= measured / value <= 1.25


# Lambda without the limiter

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_lambda_without_the_limiter_brackets_the_specification(corner, pulse, cases, predicted, spec):
    case = cases[corner]
    values = predicted[corner]
    point = corner_of(spec, corner)
    n_vt_p = pmos_n_vt(point)
    k = values["k_v_per_us"] * 1e6
    charge = case[f"{pulse}_open_lp_drop_mv"] * 1e-3 * values["c2_pf"] * 1e-12
    free = equations.discharge_charge(case[f"{pulse}_open_nl_fall_v"] / k, k, values["i_lp_pa"] * 1e-12, n_vt_p)
    lam = charge / free
    print(f"{corner} {pulse}: charge {charge * 1e15:.3f} fC, (11) to V_NL's fall {free * 1e15:.3f} fC, lambda {lam:.2f}")
    assert 1.3 <= lam <= 3.5


# Recovery

@pytest.mark.parametrize("corner", CORNERS)
def test_v_lp_rises_far_slower_than_i_lp_over_c2(corner, cases, predicted):
    values = predicted[corner]
    slope = values["i_lp_pa"] / values["c2_pf"] * 1e-3
    measured = cases[corner]["single_c0_lp_rise_mv_per_us"]
    print(f"{corner}: V_LP rises {measured:.5f} mV/us after the lowest SENSE, I_LP/C2 is {slope:.5f} mV/us")
    assert 0 < measured < 0.5 * slope


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("run", RECOVERY_RUNS)
def test_recovery_from_the_measured_undershoot(corner, run, cases, predicted, spec):
    case = cases[corner]
    values = predicted[corner]
    point = corner_of(spec, corner)
    n_vt_p = pmos_n_vt(point)
    slew = spec.h0 * values["g0_us"] * 1e-6 * values["i_lp_pa"] / values["c2_pf"]
    x_per_volt = values["a_amp"] * values["nl_gain"] / n_vt_p
    vfp = case[f"single_{run}_vfp_mv"] * 1e-3
    value = model.recovery_time(spec, heights(spec)["single"], vfp, amplifier_time(spec, values, point), slew, x_per_volt)
    measured = case[f"single_{run}_recovery_us"]
    print(f"{corner} {run}: undershoot {vfp * 1e3:.3f} mV, recovery {measured:.2f} us, model {value * 1e6:.2f} us")
    assert 0.75 <= measured / (value * 1e6) <= 1.33


def test_recovery_steps_to_the_pulse_tail_inside_the_band(spec):
    inside = model.recovery_time(spec, 20e-3, 0.999 * model.RECOVERY_BAND, 1.6e-6, 60.0, 1600.0)
    outside = model.recovery_time(spec, 20e-3, 1.001 * model.RECOVERY_BAND, 1.6e-6, 60.0, 1600.0)
    tail = equations.tail_time(20e-3, model.RECOVERY_BAND, spec.order, spec.tau)
    print(f"recovery just inside the band {inside * 1e6:.3f} us, the tail {tail * 1e6:.3f} us, just outside {outside * 1e6:.3f} us")
    assert inside == pytest.approx(tail, rel=1e-12)
    assert outside > inside


# Lesser charge in both orders

@pytest.mark.parametrize("c_e, bound", [(1e-18, "limiter"), (1e-12, "free")])
def test_pulse_takes_the_lesser_charge_in_both_orders(spec, c_e, bound):
    values = model.CornerValues(a_amp=80.0, g0=1.7e-6, i_nl=10e-9, c1=0.1e-12, i_lp=20e-12, c2=1.8e-12, shift=0.28,
                                c_e=c_e, nl_gain=0.78, lp_gain=0.98, limit_ratio=2.0)
    n_vt = 1.52 * 0.02585
    result = model.pulse(spec, values, 20e-3, 0.1e6, 1.7e-6, n_vt, 2.0, 1.6e-6)
    free = 2.0 * equations.discharge_charge(result["t_dis"], 0.1e6, 20e-12, n_vt)
    held = equations.limited_charge(c_e, 0.28, 2.0, 20e-12, result["t_dis"])
    print(f"C_E {c_e:g} F: free {free * 1e15:.4f} fC, held {held * 1e15:.4f} fC, charge {result['charge'] * 1e15:.4f} fC")
    assert result["charge"] == pytest.approx(min(free, held), rel=1e-12)
    assert (held < free) == (bound == "limiter")


# Pair of pulses back to back

def test_pair_takes_twice_t_dis_and_twice_the_fall(spec):
    values = model.CornerValues(a_amp=80.0, g0=1.7e-6, i_nl=10e-9, c1=0.1e-12, i_lp=20e-12, c2=1.8e-12, shift=0.28,
                                c_e=0.45e-15, nl_gain=0.78, lp_gain=0.98, limit_ratio=2.0, c_miller=0.06e-15, swing=0.7)
    n_vt = 1.52 * 0.02585
    single = model.pulse(spec, values, 20e-3, 0.1e6, 1.7e-6, n_vt, 2.0, 1.6e-6)
    pair = model.pulse(spec, values, 20e-3, 0.1e6, 1.7e-6, n_vt, 2.0, 1.6e-6, discharges=2)
    _, fall = model.discharge(80.0 * 0.78 * 20e-3, 0.78 * 0.7, 0.1e6, spec.order, spec.tau, 1.6e-6)
    c_e = 0.45e-15 + 0.06e-15 * (1 + 2 * fall / 0.28)
    held = equations.limited_charge(c_e, 0.28, 2.0, 20e-12, 2 * single["t_dis"])
    print(f"single {single['vfp'] * 1e3:.4f} mV over {single['t_dis'] * 1e6:.3f} us, "
          f"pair {pair['vfp'] * 1e3:.4f} mV over {pair['t_dis'] * 1e6:.3f} us, held {held * 1e15:.4f} fC")
    assert pair["t_dis"] == pytest.approx(2 * single["t_dis"], rel=1e-12)
    assert pair["charge"] == pytest.approx(held, rel=1e-12)
    assert pair["vfp"] == pytest.approx(spec.h0 * 1.7e-6 * held / 1.8e-12, rel=1e-12)
    assert single["vfp"] < pair["vfp"] < 2 * single["vfp"]


# Study measurement

def write_wave(path, rows):
    """Write a wrdata file of time, SENSE, V_NL, V_LP, E and V_AMP."""
    lines = ["time v(sense) v(xdut.v_nl) v(xdut.v_lp) v(xdut.e) v(xdut.v_amp)"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def made_wave(sense):
    """Return rows on a 1 us grid with SENSE given and flat other nodes."""
    return [(index * 1e-6, value, 0.46, 0.70, 0.42, 1.1) for index, value in enumerate(sense)]


def test_measure_reads_a_known_wave(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, made_wave([1.0] * 21 + [1.02, 0.998, 0.9985, 0.9999] + [1.0] * 10))
    figures = measure(path)
    print(figures)
    assert figures["vfp_mv"] == pytest.approx(2.0)
    assert figures["recovery_us"] == pytest.approx(3.0)
    assert figures["shift_v"] == pytest.approx(0.28)


def test_measure_refuses_a_run_that_never_settles(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, made_wave([1.0] * 21 + [1.02, 0.998, 0.998, 0.998]))
    with pytest.raises(StudyError, match="does not settle"):
        measure(path)


def test_measure_refuses_a_garbled_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(sense)\n0 1.0\n1e-6 1.0\n")
    with pytest.raises(StudyError, match="six columns"):
        measure(path)
