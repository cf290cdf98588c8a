"""Undershoot model tests against the undershoot study"""

import json
import math
from pathlib import Path

import pytest

from kaolin import devices, equations, model, tables
from kaolin.corner import read_sizing
from kaolin.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "undershoot"
SIZES = CASES / "blh.sizes.json"
WAVE = CASES / "tt_single_wave.txt"
CORNERS = ("tt", "ss_cold", "ff_hot", "cold_bcs")
PULSES = {"single": model.SINGLE_PULSE_NOISE_MULTIPLE * 10e-3, "large": model.LARGE_PULSE}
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
def predicted(spec, sizing):
    data = tables.load(ROOT / "data" / "devices")
    return {corner.name: devices.predict_corner(spec, data, sizing, corner) for corner in spec.corners}


@pytest.fixture(scope="module")
def cases():
    return {corner: read_case(CASES / f"{corner}.txt") for corner in CORNERS}


def corner_of(spec, name):
    return next(corner for corner in spec.corners if corner.name == name)


def amplifier_time(spec, values, corner):
    """Return the amplifier's output time constant as the engine takes it."""
    n_vt_p = corner.n_pmos * corner.thermal_voltage
    return values["a_amp"] * spec.amp_load * n_vt_p / (spec.amp_tail / 2)


# Node E's charge, (17)

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_added_capacitance_on_e_takes_its_charge_times_the_shift(corner, pulse, cases, predicted):
    case = cases[corner]
    c2 = predicted[corner]["c2_pf"] * 1e-12
    added = (case[f"{pulse}_c2_lp_drop_mv"] - case[f"{pulse}_c0_lp_drop_mv"]) * 1e-3 * c2
    target = case["extra_e_ff"] * 1e-15 * case[f"{pulse}_c0_shift_v"]
    print(f"{corner} {pulse}: 2 fF on E takes {added * 1e15:.4f} fC from C2, C*shift is {target * 1e15:.4f} fC")
    assert 0.9 <= added / target <= 1.05


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_limiter_engages_on_both_pulses(corner, pulse, cases, predicted, spec):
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
    print(f"{corner} {pulse}: V_fp {case[f'{pulse}_c0_vfp_mv']:.4f} mV, H(0) g0 dV_LP {step:.4f} mV, lambda {ratio:.3f}")
    assert 0.9 <= ratio <= 1.1


# Charge against the model

# The one-pole amplifier does not clip, so on the 1 V pulse it holds V_NL low
# for about twice as long as the circuit does, and the held current of M0
# lifts the large undershoot some 25 % above the study.
BOUNDS = {"single": (0.8, 1.25), "large": (0.75, 1.33)}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse, name", [("single", "vfp_mv"), ("large", "vfp_large_mv")])
def test_predicted_undershoot_lies_near_the_study(corner, pulse, name, cases, predicted):
    measured = cases[corner][f"{pulse}_c0_vfp_mv"]
    value = predicted[corner][name]
    least, most = BOUNDS[pulse]
    print(f"{corner} {pulse}: predicted {value:.4f} mV, study {measured:.4f} mV, ratio {measured / value:.3f}")
    assert least <= measured / value <= most


# Discharge time, (16) with the amplifier's pole

def test_amplified_response_follows_the_amplifier_output(spec, predicted):
    tt = predicted["tt"]
    tau_amp = amplifier_time(spec, tt, corner_of(spec, "tt"))
    lines = [line.split() for line in WAVE.read_text().splitlines()[2:]]
    worst = 0.0
    for time_us, v_amp, _ in lines:
        time = float(time_us) * 1e-6
        model_swing = -tt["a_amp"] * PULSES["single"] * equations.amplified_response(time, spec.order, spec.tau, tau_amp)
        worst = max(worst, abs(model_swing - float(v_amp)))
    print(f"V_AMP against A_AMP V_P y(t) with a {tau_amp * 1e6:.3f} us pole: worst gap {worst * 1e3:.1f} mV")
    assert worst < 0.1


# The amplifier clips near 0.4 V of swing at the cold corners, which one pole
# does not model, so V_NL falls there some 25 % less than K t_dis.
@pytest.mark.parametrize("corner", CORNERS)
def test_nl_fall_of_the_single_pulse_meets_k_times_t_dis(corner, spec, predicted, cases):
    values = predicted[corner]
    tau_amp = amplifier_time(spec, values, corner_of(spec, corner))
    k = values["k_v_per_us"] * 1e6
    t_dis = equations.amplified_discharge_time(values["a_amp"] * values["nl_gain"] * PULSES["single"], k,
                                               spec.order, spec.tau, tau_amp)
    fall = cases[corner]["single_c0_nl_fall_v"]
    print(f"{corner}: K t_dis {k * t_dis:.4f} V, V_NL fell {fall:.4f} V, plain (16) gives "
          f"{k * equations.discharge_time(values['a_amp'], PULSES['single'], k, spec.order, spec.tau):.4f} V")
    assert 0.7 <= fall / (k * t_dis) <= 1.3


# Lambda without the limiter

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pulse", PULSES)
def test_lambda_without_the_limiter_brackets_the_specification(corner, pulse, cases, predicted, spec):
    case = cases[corner]
    values = predicted[corner]
    point = corner_of(spec, corner)
    n_vt_p = point.n_pmos * point.thermal_voltage
    k = values["k_v_per_us"] * 1e6
    charge = case[f"{pulse}_open_lp_drop_mv"] * 1e-3 * values["c2_pf"] * 1e-12
    free = equations.discharge_charge(case[f"{pulse}_open_nl_fall_v"] / k, k, values["i_lp_pa"] * 1e-12, n_vt_p)
    lam = charge / free
    print(f"{corner} {pulse}: charge {charge * 1e15:.3f} fC, (11) to V_NL's fall {free * 1e15:.3f} fC, lambda {lam:.2f}")
    assert 1.3 <= lam <= 3.5


# Recovery from the measured undershoot

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("run", RECOVERY_RUNS)
def test_recovery_from_the_measured_undershoot(corner, run, cases, predicted, spec):
    case = cases[corner]
    values = predicted[corner]
    point = corner_of(spec, corner)
    n_vt_p = point.n_pmos * point.thermal_voltage
    omega_u = 2 * math.pi * values["ugf_khz"] * 1e3
    x_per_volt = values["a_amp"] * values["nl_gain"] / n_vt_p
    vfp = case[f"single_{run}_vfp_mv"] * 1e-3
    value = model.recovery_time(spec, PULSES["single"], vfp, amplifier_time(spec, values, point), omega_u, x_per_volt)
    measured = case[f"single_{run}_recovery_us"]
    print(f"{corner} {run}: undershoot {vfp * 1e3:.3f} mV, recovery {measured:.2f} us, model {value * 1e6:.2f} us")
    assert 0.75 <= measured / (value * 1e6) <= 1.33
