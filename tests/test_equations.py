"""Baseline holder equation tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kaolin import equations, loopsim, paper, shaper  # noqa: E402

# Table I
A_AMP = 100.0
G0 = 4.3e-6
N_VT = 1.59 * 25.8e-3
I_NL = 100e-9
C1 = 0.5e-12
K = I_NL / C1
I_LP = 16.62e-12
C2 = 7.5e-12
H0 = 10 ** (130 / 20)
TAU = 167e-9
ORDER = 3
V_P = 10e-3
C_E = 2.7e-15

# A second point, away from Table I
OTHER = dict(a_amp=60.0, g0=3.0e-6, k=40e-9 / 0.4e-12, i_lp=5e-12, c2=10e-12,
             n_vt=1.46 * equations.thermal_voltage(85.0), h0=2.0e6, v_p=8e-3, lam=2.0)

# Hand values
# The CR-RC^3 response at twice its peaking time is 2^3 * e^(3 - 6).
RESPONSE_AT_TWICE_PEAK = 8 * math.exp(-3)


def relative(value, target):
    """Relative distance of value from target."""
    return abs(value - target) / abs(target)


# Shaper

def test_shaper_peaks_at_one_at_three_tau():
    t_peak = shaper.peak_time(3, TAU)
    times = t_peak * np.array([0.9, 0.99, 1.0, 1.01, 1.1])
    values = shaper.response(times, 3, TAU)
    print(f"t_p = {t_peak * 1e9:.1f} ns, h(t_p) = {values[2]:.12f}, neighbours {values}")
    assert t_peak == pytest.approx(3 * TAU, rel=1e-15)
    assert values[2] == pytest.approx(1.0, rel=1e-12)
    assert values.argmax() == 2


def test_shaper_is_zero_before_zero():
    values = shaper.response(np.array([-5 * TAU, -1e-15, 0.0]), 3, TAU)
    print(f"h before and at 0: {values}")
    assert values.tolist() == [0.0, 0.0, 0.0]
    assert shaper.response(1e-15, 3, TAU) > 0


def test_shaper_at_twice_the_peak_matches_hand_value():
    value = shaper.response(2 * shaper.peak_time(3, TAU), 3, TAU)
    print(f"h(2 t_p) = {value:.9f}, hand value 8 e^-3 = {RESPONSE_AT_TWICE_PEAK:.9f}")
    assert isinstance(value, float)
    assert value == pytest.approx(RESPONSE_AT_TWICE_PEAK, rel=1e-12)


@pytest.mark.parametrize("order, tau", [(0, TAU), (2.5, TAU), ("3", TAU), (3, 0.0), (3, -TAU), (3, float("nan"))])
def test_shaper_rejects_garbled_order_or_tau(order, tau):
    print(f"order {order!r}, tau {tau!r} must be refused")
    with pytest.raises(ValueError):
        shaper.response(1e-6, order, tau)
    with pytest.raises(ValueError):
        shaper.peak_time(order, tau)


def test_shaper_rejects_nan_time():
    print("a nan time must be refused")
    with pytest.raises(ValueError):
        shaper.response([0.0, float("nan")], 3, TAU)


# Discharge of the LP stage, (8) to (11)

def ode_discharge(times):
    """Discharge current from a numerical solution of (8) and (9) with C2 dV_LP/dt = I_LP - I_d."""
    def slope(t, state):
        drain = I_LP * math.exp((state[0] + K * t) / N_VT)
        return [(I_LP - drain) / C2]

    solution = solve_ivp(slope, (0.0, times[-1]), [0.0], method="DOP853",
                         t_eval=times, rtol=1e-12, atol=1e-16)
    assert solution.success
    return I_LP * np.expm1((solution.y[0] + K * solution.t) / N_VT)


def test_riccati_solution_matches_the_ode_up_to_1us():
    times = np.array([0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6])
    reference = ode_discharge(times)
    for t, target in zip(times, reference):
        value = equations.discharge_current(t, K, I_LP, C2, N_VT)
        print(f"t = {t * 1e6:.1f} us: (10) {value * 1e12:.4f} pA, ode {target * 1e12:.4f} pA, "
              f"off {relative(value, target):.2e}")
        assert relative(value, target) <= 0.005


def test_riccati_solution_follows_the_ode_where_the_printed_form_runs_away():
    # The printed (10) solves (9) with the opposite sign and diverges near 2.3 us.
    t = 2.0e-6
    target = ode_discharge(np.array([0.5e-6, t]))[-1]
    value = equations.discharge_current(t, K, I_LP, C2, N_VT)
    rise, fall, ratio = K / N_VT, I_LP / (C2 * N_VT), I_LP / (C2 * K)
    printed = I_LP * (math.exp(rise * t) - math.exp(fall * t)) / (math.exp(fall * t) - ratio * math.exp(rise * t))
    print(f"t = 2 us: ode {target * 1e9:.4f} nA, (10) here {value * 1e9:.4f} nA, printed form {printed * 1e9:.4f} nA")
    assert relative(value, target) <= 0.005
    assert relative(printed, target) > 0.10


def test_riccati_solution_settles_at_k_c2():
    value = equations.discharge_current(50e-6, K, I_LP, C2, N_VT)
    print(f"I_C(50 us) = {value * 1e6:.6f} uA against K*C2 = {K * C2 * 1e6:.6f} uA")
    assert value == pytest.approx(K * C2, rel=1e-9)


@pytest.mark.parametrize("name", ["riccati", "exponential"])
def test_icmax_ratio_at_1us_is_130(name):
    if name == "riccati":
        value = equations.discharge_current(1e-6, K, I_LP, C2, N_VT)
    else:
        value = equations.discharge_current_approx(1e-6, K, I_LP, N_VT)
    print(f"{name}: I_Cmax/I_LP at 1 us = {value / I_LP:.2f}, target 130")
    assert relative(value / I_LP, 130) <= 0.03


def test_riccati_and_exponential_accept_arrays():
    times = np.array([0.0, 0.5e-6, 1e-6])
    exact = equations.discharge_current(times, K, I_LP, C2, N_VT)
    approx = equations.discharge_current_approx(times, K, I_LP, N_VT)
    print(f"(10) {exact}, (11) {approx}")
    assert exact.shape == approx.shape == (3,)
    assert exact[0] == approx[0] == 0.0


def test_negative_time_is_refused():
    print("I_C at a negative time must be refused")
    with pytest.raises(ValueError):
        equations.discharge_current(-1e-9, K, I_LP, C2, N_VT)
    with pytest.raises(ValueError):
        equations.discharge_current_approx([0.0, -1e-9], K, I_LP, N_VT)


# Feedback and undershoot, (12) and (14)

def test_feedback_peak_is_the_integral_of_the_discharge():
    t_dis = 1e-6
    charge, _ = quad(lambda t: equations.discharge_current_approx(t, K, I_LP, N_VT), 0.0, t_dis,
                     epsabs=0.0, epsrel=1e-12)
    target = G0 * charge / C2
    value = equations.feedback_current_peak(G0, I_LP, C2, K, N_VT, t_dis)
    print(f"I_fp (12) {value * 1e12:.4f} pA, g0/C2 * integral of (11) {target * 1e12:.4f} pA")
    assert value == pytest.approx(target, rel=1e-9)


def test_undershoot_is_h0_times_the_feedback_peak():
    t_dis = equations.discharge_time(A_AMP, V_P, K, ORDER, TAU)
    i_cmax = equations.discharge_current_approx(t_dis, K, I_LP, N_VT)
    value = equations.undershoot(H0, G0, C2, K, N_VT, i_cmax)
    target = H0 * equations.feedback_current_peak(G0, I_LP, C2, K, N_VT, t_dis)
    print(f"V_fp (14) {value * 1e3:.4f} mV, H(0)*I_fp of (12) {target * 1e3:.4f} mV")
    assert relative(value, target) <= 0.03


# Discharge time, (16)

def bisect_discharge_time(height, slope, order, tau):
    """Plain bisection of height*h(t) = slope*t after the peak."""
    def gap(t):
        ratio = t / tau
        return height * (ratio / order) ** order * math.exp(order - ratio) - slope * t

    low = order * tau
    high = low
    while gap(high) >= 0:
        high *= 2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gap(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("v_p", [10e-3, 20e-3, 100e-3])
def test_discharge_time_matches_bisection(v_p):
    value = equations.discharge_time(A_AMP, v_p, K, ORDER, TAU)
    target = bisect_discharge_time(A_AMP * v_p, K, ORDER, TAU)
    print(f"V_P = {v_p * 1e3:.0f} mV: t_dis (16) {value * 1e6:.6f} us, bisection {target * 1e6:.6f} us")
    assert value > shaper.peak_time(ORDER, TAU)
    assert relative(value, target) <= 1e-4


def test_discharge_time_without_crossing_is_refused():
    t_peak = shaper.peak_time(ORDER, TAU)
    steep = 1.001 * A_AMP * V_P / t_peak
    print(f"K = {steep * 1e-6:.4f} V/us gives K*t_p just above A_AMP*V_P")
    with pytest.raises(ValueError, match="no crossing"):
        equations.discharge_time(A_AMP, V_P, steep, ORDER, TAU)


def test_discharge_time_just_inside_the_limit_stays_after_the_peak():
    t_peak = shaper.peak_time(ORDER, TAU)
    slope = 0.999 * A_AMP * V_P / t_peak
    value = equations.discharge_time(A_AMP, V_P, slope, ORDER, TAU)
    print(f"K*t_p just below A_AMP*V_P: t_dis = {value * 1e9:.3f} ns against t_p = {t_peak * 1e9:.3f} ns")
    assert t_peak < value < 1.1 * t_peak


def test_discharge_time_grows_with_pulse_height_in_both_orders():
    low = equations.discharge_time(A_AMP, 10e-3, K, ORDER, TAU)
    high = equations.discharge_time(A_AMP, 20e-3, K, ORDER, TAU)
    print(f"t_dis at 10 mV {low * 1e6:.4f} us, at 20 mV {high * 1e6:.4f} us")
    assert low < high
    assert equations.discharge_time(A_AMP, 10e-3, 2 * K, ORDER, TAU) < low


# Amplifier's pole in (16)

@pytest.mark.parametrize("tau_amp", [20e-9, 167e-9, 167.01e-9, 1.64e-6, 1e-3])
def test_amplified_response_matches_the_convolution(tau_amp):
    times = [0.1e-6, 0.5e-6, 2e-6, 8e-6]
    values = equations.amplified_response(times, ORDER, TAU, tau_amp)
    for time, value in zip(times, values):
        target, _ = quad(lambda s: shaper.response(s, ORDER, TAU) * math.exp(-(time - s) / tau_amp), 0.0, time,
                         epsabs=0.0, epsrel=1e-12, limit=400)
        target /= tau_amp
        print(f"tau_amp {tau_amp * 1e9:.2f} ns, t {time * 1e6:.1f} us: closed form {value:.9f}, convolution {target:.9f}")
        assert value == pytest.approx(target, rel=1e-8, abs=1e-14)


def test_amplified_response_is_the_shaper_for_a_fast_amplifier():
    time = 2 * shaper.peak_time(ORDER, TAU)
    value = equations.amplified_response(time, ORDER, TAU, 1e-12)
    print(f"h(2 t_p) through a 1 ps pole {value:.6f}, hand {RESPONSE_AT_TWICE_PEAK:.6f}")
    assert value == pytest.approx(RESPONSE_AT_TWICE_PEAK, rel=1e-4)


def test_amplified_discharge_time_meets_the_ramp_after_the_peak():
    height, tau_amp = A_AMP * V_P, 1.6e-6
    value = equations.amplified_discharge_time(height, K / 10, ORDER, TAU, tau_amp)
    swing = height * equations.amplified_response(value, ORDER, TAU, tau_amp)
    print(f"t_dis {value * 1e6:.4f} us, swing {swing:.6f} V, K*t {K / 10 * value:.6f} V")
    assert swing == pytest.approx(K / 10 * value, rel=1e-9)
    assert value > equations.discharge_time(A_AMP, V_P, K / 10, ORDER, TAU)


def test_amplified_discharge_time_grows_with_the_pole_in_both_orders():
    fast = equations.amplified_discharge_time(1.3, 0.08e6, ORDER, TAU, 0.5e-6)
    slow = equations.amplified_discharge_time(1.3, 0.08e6, ORDER, TAU, 2e-6)
    print(f"t_dis with a 0.5 us pole {fast * 1e6:.4f} us, with a 2 us pole {slow * 1e6:.4f} us")
    assert fast < slow


def test_amplified_discharge_time_without_crossing_is_refused():
    with pytest.raises(ValueError, match="no crossing"):
        equations.amplified_discharge_time(1e-3, K, ORDER, TAU, 1.6e-6)


@pytest.mark.parametrize("name", ["height", "k", "tau", "tau_amp"])
def test_amplified_discharge_time_refuses_a_garbled_argument(name):
    arguments = dict(height=1.3, k=0.08e6, order=ORDER, tau=TAU, tau_amp=1.6e-6)
    arguments[name] = float("nan")
    with pytest.raises(ValueError, match=name):
        equations.amplified_discharge_time(**arguments)


# Charge taken from C2

def test_discharge_charge_is_the_integral_of_11():
    t_dis = 1.5e-6
    target, _ = quad(lambda t: equations.discharge_current_approx(t, K / 10, I_LP, N_VT), 0.0, t_dis,
                     epsabs=0.0, epsrel=1e-12)
    value = equations.discharge_charge(t_dis, K / 10, I_LP, N_VT)
    print(f"charge {value * 1e15:.6f} fC, integral of (11) {target * 1e15:.6f} fC")
    assert value == pytest.approx(target, rel=1e-9)


def test_limited_charge_adds_the_held_current_over_the_discharge():
    value = equations.limited_charge(C_E, 0.3, 2.0, I_LP, 3e-6)
    target = C_E * 0.3 + I_LP * 3e-6
    print(f"limited charge {value * 1e15:.6f} fC, hand {target * 1e15:.6f} fC")
    assert value == pytest.approx(target, rel=1e-12)


def test_limited_charge_holds_nothing_below_a_limit_of_i_lp():
    below = equations.limited_charge(C_E, 0.3, 0.999, I_LP, 3e-6)
    above = equations.limited_charge(C_E, 0.3, 1.001, I_LP, 3e-6)
    print(f"limit ratio just under 1 {below * 1e15:.9f} fC, just over {above * 1e15:.9f} fC")
    assert below == pytest.approx(C_E * 0.3, rel=1e-12)
    assert above > below


# Recovery after the undershoot

def test_return_time_is_13_far_above_the_band():
    slew = 0.05e3
    value = equations.return_time(0.1, 0.08, slew, 50e3)
    target = 0.02 / slew
    print(f"return from 100 to 80 mV {value * 1e6:.4f} us, straight climb at (13) {target * 1e6:.4f} us")
    assert value == pytest.approx(target, rel=1e-9)


def test_return_time_is_one_pole_near_the_band():
    slew, x_per_volt = 0.05e3, 2.0
    value = equations.return_time(0.6e-3, 0.5e-3, slew, x_per_volt)
    target = math.log(0.6 / 0.5) / (slew * x_per_volt)
    print(f"return from 0.6 to 0.5 mV {value * 1e6:.4f} us, one pole {target * 1e6:.4f} us")
    assert value == pytest.approx(target, rel=1e-3)


def test_return_time_is_zero_inside_the_band_and_grows_in_both_orders():
    inside = equations.return_time(0.5e-3, 0.5e-3, 50.0, 1000.0)
    near = equations.return_time(0.6e-3, 0.5e-3, 50.0, 1000.0)
    far = equations.return_time(0.9e-3, 0.5e-3, 50.0, 1000.0)
    print(f"return from the band {inside}, from 0.6 mV {near * 1e6:.3f} us, from 0.9 mV {far * 1e6:.3f} us")
    assert inside == 0.0
    assert near < far


def test_return_time_does_not_overflow_far_above_the_band():
    value = equations.return_time(0.3, 0.5e-3, 50.0, 2650.0)
    target = (0.3 - 0.5e-3) / 50.0
    print(f"return from 300 mV {value * 1e3:.4f} ms, straight climb {target * 1e3:.4f} ms")
    assert value == pytest.approx(target, rel=1e-3)


# Clipped amplifier in (16)

def test_clipped_discharge_without_clipping_is_the_amplified_one():
    height, tau_amp, k = 1.3, 1.6e-6, 0.08e6
    t_dis, fall = equations.clipped_discharge(height, 10.0, k, ORDER, TAU, tau_amp)
    target = equations.amplified_discharge_time(height, k, ORDER, TAU, tau_amp)
    print(f"t_dis with a swing of 10 V {t_dis * 1e6:.6f} us, unclipped {target * 1e6:.6f} us")
    assert t_dis == pytest.approx(target, rel=1e-12)
    assert fall == pytest.approx(k * target, rel=1e-12)


def test_clipped_discharge_meets_the_relaxing_output():
    height, swing, tau_amp, k = 60.0, 0.45, 1.6e-6, 0.1e6
    t_dis, fall = equations.clipped_discharge(height, swing, k, ORDER, TAU, tau_amp)
    release = brentq(lambda t: height * shaper.response(t, ORDER, TAU) - swing, shaper.peak_time(ORDER, TAU), 20e-6)
    excess = height * equations.amplified_response(release, ORDER, TAU, tau_amp) - swing
    output = height * equations.amplified_response(t_dis, ORDER, TAU, tau_amp) - excess * math.exp(-(t_dis - release) / tau_amp)
    print(f"release {release * 1e6:.4f} us, t_dis {t_dis * 1e6:.4f} us, output {output:.6f} V, K t {k * t_dis:.6f} V")
    assert t_dis > release
    assert output == pytest.approx(k * t_dis, rel=1e-9)
    assert fall == pytest.approx(k * t_dis, rel=1e-12)
    assert t_dis < equations.amplified_discharge_time(height, k, ORDER, TAU, tau_amp)


def stepped_discharge(height, swing, k, tau_amp, step=1e-10, end=20e-6):
    """Step a clamped one-pole output and a slewing V_NL, and return the time at which V_NL turns back up."""
    output, v_nl, time = 0.0, 0.0, 0.0
    decay = math.exp(-step / tau_amp)
    while time < end:
        time += step
        drive = height * shaper.response(time, ORDER, TAU)
        output = min(swing, drive + (output - drive) * decay)
        fall = min(output, v_nl + k * step)
        if time > shaper.peak_time(ORDER, TAU) and fall < v_nl:
            return time
        v_nl = fall
    raise AssertionError("V_NL never turns back up")


@pytest.mark.parametrize("height, swing", [(60.0, 0.45), (1.3, 0.3), (1.3, 10.0)])
def test_clipped_discharge_matches_a_stepped_simulation(height, swing):
    tau_amp, k = 1.6e-6, 0.1e6
    t_dis, _ = equations.clipped_discharge(height, swing, k, ORDER, TAU, tau_amp)
    target = stepped_discharge(height, swing, k, tau_amp)
    print(f"height {height} V, swing {swing} V: t_dis {t_dis * 1e6:.4f} us, stepped {target * 1e6:.4f} us")
    assert t_dis == pytest.approx(target, rel=0.03)


def test_clipped_discharge_waits_at_the_floor_until_the_release():
    height, swing, tau_amp, k = 60.0, 0.1, 1.6e-6, 0.1e6
    t_dis, fall = equations.clipped_discharge(height, swing, k, ORDER, TAU, tau_amp)
    target = brentq(lambda t: height * shaper.response(t, ORDER, TAU) - swing, shaper.peak_time(ORDER, TAU), 20e-6)
    print(f"V_NL reaches the 0.1 V floor at {swing / k * 1e6:.3f} us and waits until {t_dis * 1e6:.4f} us")
    assert t_dis == pytest.approx(target, rel=1e-9)
    assert fall == swing


def test_clipped_discharge_grows_with_the_swing_in_both_orders():
    low = equations.clipped_discharge(60.0, 0.3, 0.1e6, ORDER, TAU, 1.6e-6)
    high = equations.clipped_discharge(60.0, 0.5, 0.1e6, ORDER, TAU, 1.6e-6)
    print(f"t_dis with a 0.3 V swing {low[0] * 1e6:.4f} us, with 0.5 V {high[0] * 1e6:.4f} us")
    assert low[0] < high[0]
    assert low[1] < high[1]


@pytest.mark.parametrize("name", ["height", "swing", "k", "tau", "tau_amp"])
def test_clipped_discharge_refuses_a_garbled_argument(name):
    arguments = dict(height=60.0, swing=0.45, k=0.1e6, order=ORDER, tau=TAU, tau_amp=1.6e-6)
    arguments[name] = -1.0
    with pytest.raises(ValueError, match=name):
        equations.clipped_discharge(**arguments)


def test_memory_time_falls_to_the_level_after_the_peak():
    tau_amp = 1.6e-6
    value = equations.memory_time(20e-3, 0.6e-3, ORDER, TAU, tau_amp)
    level = 20e-3 * equations.amplified_response(value, ORDER, TAU, tau_amp)
    print(f"memory time {value * 1e6:.4f} us, V_P y there {level * 1e3:.6f} mV")
    assert level == pytest.approx(0.6e-3, rel=1e-9)
    assert value > equations.amplified_peak_time(ORDER, TAU, tau_amp)


def test_tail_time_reaches_the_band_after_the_peak():
    value = equations.tail_time(20e-3, 0.5e-3, ORDER, TAU)
    level = 20e-3 * shaper.response(value + shaper.peak_time(ORDER, TAU), ORDER, TAU)
    print(f"tail time {value * 1e6:.4f} us, V_P h there {level * 1e3:.6f} mV")
    assert level == pytest.approx(0.5e-3, rel=1e-9)


# Current limiter, (17) to (19)

def test_limit_time_fills_c_e_by_the_shift():
    t_max = equations.limit_time(K, I_LP, C_E, 0.8, N_VT)
    x = K * t_max / N_VT
    charge = I_LP * N_VT / K * (math.expm1(x) - x)
    print(f"t_max = {t_max * 1e6:.4f} us, charge {charge * 1e15:.6f} fC against C_E*0.8 V = {C_E * 0.8 * 1e15:.6f} fC")
    assert charge == pytest.approx(C_E * 0.8, rel=1e-9)


def test_limit_time_grows_with_the_shift_in_both_orders():
    short = equations.limit_time(K, I_LP, C_E, 0.3, N_VT)
    long = equations.limit_time(K, I_LP, C_E, 0.8, N_VT)
    print(f"t_max at 0.3 V {short * 1e6:.4f} us, at 0.8 V {long * 1e6:.4f} us")
    assert short < long
    assert equations.limit_time(K, I_LP, 2 * C_E, 0.3, N_VT) > short


def test_limited_current_is_the_exponential_current_at_the_limit_time():
    t_max = equations.limit_time(K, I_LP, C_E, 0.8, N_VT)
    value = equations.limited_current(C_E, 0.8, K, N_VT)
    target = equations.discharge_current_approx(t_max, K, I_LP, N_VT)
    print(f"I_Cmax1 (18) {value * 1e9:.4f} nA, (11) at t_max {target * 1e9:.4f} nA, paper about 5 nA")
    assert relative(value, target) <= 0.02


@pytest.mark.parametrize("shift, target", [(0.8, 3.9e-3), (0.3, 1.5e-3)])
def test_limited_undershoot_matches_the_paper(shift, target):
    value = equations.limited_undershoot(H0, G0, C_E, C2, shift)
    print(f"V_LP0 - V_E0 = {shift} V: V_fp (19) {value * 1e3:.4f} mV, paper {target * 1e3:.1f} mV")
    assert relative(value, target) <= 0.03


def test_limited_undershoot_is_14_with_the_limited_current():
    i_cmax1 = equations.limited_current(C_E, 0.8, K, N_VT)
    value = equations.limited_undershoot(H0, G0, C_E, C2, 0.8)
    target = equations.undershoot(H0, G0, C2, K, N_VT, i_cmax1)
    print(f"(19) {value * 1e3:.6f} mV, (14) with (18) {target * 1e3:.6f} mV")
    assert value == pytest.approx(target, rel=1e-12)


# Small-signal figures, (1), (4) and (21)

def test_closed_loop_gain_is_2k3():
    value = equations.closed_loop_gain(A_AMP, G0)
    print(f"A_cl (4) = {value:.2f} ohm, target 2300 ohm")
    assert relative(value, 2300) <= 0.02


def test_poles_of_table_one():
    omega_lp = equations.pole_lp(I_LP, C2, N_VT)
    omega_nl = equations.pole_nl(I_NL, C1, N_VT)
    print(f"omega_LP = {omega_lp:.2f} rad/s (54), omega_NL = {omega_nl:.4g} rad/s, 1/tau = {1 / TAU:.4g}")
    assert relative(omega_lp, 54) <= 0.01
    assert omega_nl == pytest.approx(K / N_VT, rel=1e-12)


def test_stability_factor_is_66():
    value = equations.stability_factor(K, H0, A_AMP, G0, I_LP, C2)
    loop_gain = H0 * A_AMP * G0
    print(f"F (21) = {value:.3f}, target at least 10 and about 66, A_loop = {loop_gain:.1f}")
    assert value >= 10
    assert relative(value, 66) <= 0.01
    assert relative(loop_gain, 1360) <= 0.001


def test_thermal_voltage():
    value = equations.thermal_voltage(300 - 273.15)
    print(f"V_T at 300 K = {value * 1e3:.4f} mV, Table I 25.8 mV")
    assert relative(value, 25.8e-3) <= 0.005
    assert equations.thermal_voltage(-40.0) < equations.thermal_voltage(85.0)


@pytest.mark.parametrize("temperature", [-273.15, -300.0, float("nan"), "27"])
def test_thermal_voltage_refuses_garbled_temperature(temperature):
    print(f"temperature {temperature!r} must be refused")
    with pytest.raises(ValueError):
        equations.thermal_voltage(temperature)


# Design conditions, (20) to (22)

def bound_time(a_amp, g0, k, i_lp, c2, n_vt, h0, v_p, lam):
    """t_dis at which lambda times V_fp of (14), discharging for 2 t_dis, equals V_P."""
    def gap(t_dis):
        i_cmax = equations.discharge_current_approx(2 * t_dis, k, i_lp, n_vt)
        return lam * equations.undershoot(h0, g0, c2, k, n_vt, i_cmax) - v_p

    high = 1e-9
    while gap(high) < 0:
        high *= 2
    return brentq(gap, high / 2, high, xtol=1e-22, rtol=1e-15), gap


POINTS = {
    "table_one": dict(a_amp=A_AMP, g0=G0, k=K, i_lp=I_LP, c2=C2, n_vt=N_VT, h0=H0, v_p=V_P, lam=1.6),
    "other": OTHER,
}


@pytest.mark.parametrize("point", sorted(POINTS))
def test_condition_22_bound_is_where_14_meets_the_noise(point):
    values = POINTS[point]
    t_bound, gap = bound_time(**values)
    f = equations.stability_factor(values["k"], values["h0"], values["a_amp"], values["g0"],
                                   values["i_lp"], values["c2"])
    left, right = equations.condition_22(t_bound, values["k"], values["n_vt"], values["v_p"],
                                         values["a_amp"], f, values["lam"])
    printed = values["v_p"] * values["a_amp"] * f * values["n_vt"] / values["lam"]
    print(f"{point}: lambda*(14) = V_P at t_dis = {t_bound * 1e9:.4f} ns, F = {f:.3f}, "
          f"(22) left {left:.6g} right {right:.6g}, printed right {printed:.6g}")
    assert left == pytest.approx(right, rel=1e-9)
    assert relative(printed, left) > 0.5

    # Check both sides of the bound
    for factor in (0.999, 1.001):
        t_dis = factor * t_bound
        left, right = equations.condition_22(t_dis, values["k"], values["n_vt"], values["v_p"],
                                             values["a_amp"], f, values["lam"])
        print(f"  t_dis x {factor}: (22) holds {left < right}, lambda*(14) below V_P {gap(t_dis) < 0}")
        assert (left < right) == (gap(t_dis) < 0) == (factor < 1)


def test_conditions_20_sides():
    t_dis = equations.discharge_time(A_AMP, V_P, K, ORDER, TAU)
    sides = equations.conditions_20(H0, A_AMP, G0, K, I_LP, C2, N_VT, TAU, t_dis, V_P, 2.0, C_E, 0.3)
    for name, value in sides.items():
        print(f"{name} = {value:.6g}")
    i_cmax = equations.discharge_current_approx(2 * t_dis, K, I_LP, N_VT)
    f = equations.stability_factor(K, H0, A_AMP, G0, I_LP, C2)
    assert list(sides) == ["leak_gain", "loop_slew", "nl_slew", "nl_slew_limit",
                           "undershoot", "limited_undershoot", "noise"]
    assert sides["leak_gain"] == pytest.approx(equations.closed_loop_gain(A_AMP, G0), rel=1e-12)
    assert sides["loop_slew"] * f == pytest.approx(sides["nl_slew"], rel=1e-12)
    assert sides["nl_slew_limit"] == pytest.approx(N_VT / TAU, rel=1e-12)
    assert sides["undershoot"] == pytest.approx(2.0 * equations.undershoot(H0, G0, C2, K, N_VT, i_cmax), rel=1e-12)
    assert sides["limited_undershoot"] == pytest.approx(equations.limited_undershoot(H0, G0, C_E, C2, 0.3), rel=1e-12)
    assert sides["noise"] == V_P


# Garbled inputs

BASE = dict(t=1e-6, k=K, i_lp=I_LP, c2=C2, n_vt=N_VT, g0=G0, h0=H0, t_dis=1e-6, i_cmax=1e-9,
            c_e=C_E, shift=0.8, a_amp=A_AMP, i_nl=I_NL, c1=C1, v_p=V_P, f=66.0, lam=1.6, tau=TAU)

CALLS = {
    "discharge_current": ("t", "k", "i_lp", "c2", "n_vt"),
    "discharge_current_approx": ("t", "k", "i_lp", "n_vt"),
    "feedback_current_peak": ("g0", "i_lp", "c2", "k", "n_vt", "t_dis"),
    "undershoot": ("h0", "g0", "c2", "k", "n_vt", "i_cmax"),
    "limit_time": ("k", "i_lp", "c_e", "shift", "n_vt"),
    "limited_current": ("c_e", "shift", "k", "n_vt"),
    "limited_undershoot": ("h0", "g0", "c_e", "c2", "shift"),
    "closed_loop_gain": ("a_amp", "g0"),
    "pole_nl": ("i_nl", "c1", "n_vt"),
    "pole_lp": ("i_lp", "c2", "n_vt"),
    "stability_factor": ("k", "h0", "a_amp", "g0", "i_lp", "c2"),
    "condition_22": ("t_dis", "k", "n_vt", "v_p", "a_amp", "f", "lam"),
    "conditions_20": ("h0", "a_amp", "g0", "k", "i_lp", "c2", "n_vt", "tau", "t_dis", "v_p", "lam", "c_e", "shift"),
}

GUARDED = ("i_lp", "i_nl", "i_cmax", "c1", "c2", "c_e", "n_vt")

GARBLED_CASES = [
    (function, name)
    for function, names in CALLS.items()
    for name in names
    if name in GUARDED
]


@pytest.mark.parametrize("function, name", GARBLED_CASES)
@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf"), "16.62 pA", None])
def test_garbled_current_capacitance_or_n_vt_is_refused(function, name, bad):
    arguments = {key: BASE[key] for key in CALLS[function]}
    value = arguments[name] * bad if isinstance(bad, float) and bad < 0 else bad
    arguments[name] = value
    print(f"{function}({name}={value!r}) must be refused")
    with pytest.raises(ValueError):
        getattr(equations, function)(**arguments)


@pytest.mark.parametrize("function", sorted(CALLS))
def test_good_inputs_are_accepted(function):
    arguments = {key: BASE[key] for key in CALLS[function]}
    result = getattr(equations, function)(**arguments)
    print(f"{function} = {result}")
    assert result is not None


@pytest.mark.parametrize("name", ["a_amp", "v_p", "k"])
def test_discharge_time_refuses_non_positive_inputs(name):
    arguments = dict(a_amp=A_AMP, v_p=V_P, k=K, order=ORDER, tau=TAU)
    arguments[name] = 0.0
    print(f"discharge_time({name}=0) must be refused")
    with pytest.raises(ValueError):
        equations.discharge_time(**arguments)


# Paper reference point

TABLE_NAMES = ["icmax_ratio", "t_dis_us", "vfp19_mv_0v8", "vfp19_mv_0v3", "a_cl_kohm", "f21",
               "icmax1_na", "icmax1_na_paper", "lambda", "lambda_paper"]


def test_table_one_names_and_invariants():
    table = paper.table_one()
    for name, value in table.items():
        print(f"{name} = {value:.6g}")
    assert list(table) == TABLE_NAMES
    assert relative(table["icmax_ratio"], 130) <= 0.03
    assert table["t_dis_us"] == pytest.approx(bisect_discharge_time(A_AMP * V_P, K, ORDER, TAU) * 1e6, rel=1e-4)
    assert relative(table["vfp19_mv_0v8"], 3.9) <= 0.03
    assert relative(table["vfp19_mv_0v3"], 1.5) <= 0.03
    assert relative(table["a_cl_kohm"], 2.3) <= 0.02
    assert table["f21"] >= 10 and relative(table["f21"], 66) <= 0.01
    assert table["icmax1_na"] > 0
    assert table["icmax1_na_paper"] == 5
    assert table["lambda"] > 0
    assert table["lambda_paper"] == 1.6


def test_table_one_constants():
    print(f"K = {paper.K * 1e-6:.3f} V/us, n*V_T = {paper.N_VT * 1e3:.4f} mV, H(0) = {paper.H0:.6g} ohm")
    assert paper.K == pytest.approx(0.2e6, rel=1e-12)
    assert paper.N_VT == pytest.approx(41.022e-3, rel=1e-12)
    assert 20 * math.log10(paper.H0) == pytest.approx(130, rel=1e-12)
    assert paper.ORDER == 3 and paper.TAU == 167e-9
    assert paper.SHIFT_PLAIN == 0.8 and paper.SHIFT_SOURCE == 0.3


def test_table_one_lines():
    table = {"icmax_ratio": 129.849, "lambda_paper": 1.6}
    text = paper.format_table_one(table)
    print(text)
    assert text.splitlines() == ["icmax_ratio = 129.8", "lambda_paper = 1.6"]


# Loop model

def table_loop(**changes):
    """Loop model at the Table I values with some values changed."""
    values = dict(h0=H0, tau=TAU, order=ORDER, a_amp=A_AMP, g0=G0, i_nl=I_NL, c1=C1,
                  i_lp=I_LP, c2=C2, n_vt=N_VT)
    values.update(changes)
    return loopsim.Loop(**values)


@pytest.mark.xfail(strict=True, reason="the loop model gives lambda of about 0.92, since its discharge current "
                                       "peaks at 387 I_LP, not at the 641 I_LP of (11) at the t_dis of (16)")
def test_model_lambda_lies_between_1_and_3():
    value = loopsim.shape_factor(table_loop(), 20e-3)
    print(f"lambda from the loop model = {value:.4f}, paper 1.6 from SPICE")
    assert 1 <= value <= 3


def test_open_loop_model_gives_the_cr_rc3_peak():
    transient = loopsim.simulate(table_loop(g0=0.0), 20e-3)
    peak = int(np.argmax(transient.sense))
    print(f"open-loop peak {transient.sense[peak] * 1e3:.4f} mV at {transient.time[peak] * 1e9:.1f} ns, "
          f"CR-RC^3 20 mV at {3 * TAU * 1e9:.1f} ns")
    assert relative(transient.sense[peak], 20e-3) <= 0.01
    assert relative(transient.time[peak], 3 * TAU) <= 0.05
    assert transient.sense.min() >= -1e-9


def test_closed_loop_model_undershoots_through_the_feedback():
    loop = table_loop()
    transient = loopsim.simulate(loop, 20e-3)
    depth = loopsim.undershoot(loop, 20e-3)
    feedback = transient.i_fb.max()
    print(f"V_fp {depth * 1e3:.4f} mV, H(0) times peak feedback {H0 * feedback * 1e3:.4f} mV, "
          f"(14) at (16) {loopsim.predicted_undershoot(loop, 20e-3) * 1e3:.4f} mV")
    assert depth > 0
    assert relative(depth, H0 * feedback) <= 0.05


def test_short_window_is_refused():
    print("a window that ends while the undershoot deepens must be refused")
    with pytest.raises(RuntimeError, match="still deepens"):
        loopsim.undershoot(table_loop(), 20e-3, duration=2e-6)


@pytest.mark.parametrize("sense", [[0.0, 0.02, -0.003, -0.001, 0.0, 0.0],
                                   [0.0, 0.02, -0.001, -0.003, 0.0, 0.0]])
def test_deepest_undershoot_in_both_orders(sense):
    time = np.arange(len(sense)) * 1e-6
    depth = loopsim.deepest_undershoot(time, np.array(sense))
    print(f"sense {sense}: depth {depth * 1e3:.3f} mV")
    assert depth == pytest.approx(0.003)


def test_deepest_undershoot_without_dip_is_zero_and_at_the_end_is_refused():
    time = np.arange(4) * 1e-6
    assert loopsim.deepest_undershoot(time, np.array([0.0, 0.02, 0.001, 0.0])) == 0.0
    print("a dip at the last sample must be refused")
    with pytest.raises(RuntimeError):
        loopsim.deepest_undershoot(time, np.array([0.0, 0.02, -0.001, -0.002]))


@pytest.mark.parametrize("name, bad", [("i_lp", 0.0), ("c2", -1e-12), ("n_vt", float("nan")),
                                       ("i_nl", "100 nA"), ("g0", -1e-6), ("order", 0)])
def test_loop_refuses_garbled_values(name, bad):
    print(f"Loop({name}={bad!r}) must be refused")
    with pytest.raises(ValueError):
        table_loop(**{name: bad})


# Baseline shift of (5)

def test_rate_shift_by_hand():
    # 2 * 3.3 V * 0.5 us * 100 kHz * 1.2 / 80 = 4.95 mV
    shift = equations.rate_shift(3.3, 0.5e-6, 100e3, 1.2, 80.0)
    print(f"shift {shift * 1e3:.4f} mV")
    assert shift == pytest.approx(4.95e-3, rel=1e-12)


def test_rate_shift_falls_with_the_gain_and_rises_with_the_rate():
    base = equations.rate_shift(3.3, 0.5e-6, 100e3, 1.0, 80.0)
    assert equations.rate_shift(3.3, 0.5e-6, 100e3, 1.0, 160.0) == pytest.approx(base / 2, rel=1e-12)
    assert equations.rate_shift(3.3, 0.5e-6, 200e3, 1.0, 80.0) == pytest.approx(base * 2, rel=1e-12)


@pytest.mark.parametrize("argument", ["v_dd", "t_peak", "rate", "k_a", "a_amp"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, "1"])
def test_rate_shift_refuses_a_value_that_is_not_positive(argument, value):
    arguments = {"v_dd": 3.3, "t_peak": 0.5e-6, "rate": 100e3, "k_a": 1.0, "a_amp": 80.0}
    arguments[argument] = value
    with pytest.raises(ValueError, match=argument):
        equations.rate_shift(**arguments)
