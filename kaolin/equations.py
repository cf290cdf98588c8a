"""Baseline holder equations"""

import math
import numbers

import numpy as np
from scipy import constants
from scipy.optimize import brentq

from kaolin.shaper import peak_time, response

# Equation numbers follow "Stability of the Baseline Holder in Readout Circuits
# for Radiation Detectors". Arguments and results are in SI units, with n_vt
# the product n*V_T in volts and k the slew rate I_NL/C1 in V/s.

ABSOLUTE_ZERO_C = -273.15
BRACKET_STEPS = 200


# Argument checks

def check_positive(name, value):
    """Return value as a float, or raise ValueError unless it is a positive finite number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _times(t):
    """Return t as a float array, or raise ValueError unless every time is finite and not negative."""
    try:
        times = np.asarray(t, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"time must be a number or an array of numbers, got {t!r}") from error
    if not np.isfinite(times).all() or (times < 0).any():
        raise ValueError(f"time must be finite and not negative, got {t!r}")
    return times


def _result(values):
    """Return a float for a scalar result and the array otherwise."""
    return float(values) if np.ndim(values) == 0 else values


def _falling_root(gap, start, xtol, failure):
    """Return where gap falls through zero after start, doubling the bracket until gap is negative.

    gap must be positive at start. failure is the message of the ValueError
    when no bracket is found, with {upper} for the last end tried.
    """
    upper = 2.0 * start
    for _ in range(BRACKET_STEPS):
        if gap(upper) < 0:
            return brentq(gap, start, upper, xtol=xtol)
        upper *= 2.0
    raise ValueError(failure.format(upper=upper))


# Device physics

def thermal_voltage(temperature_c):
    """Thermal voltage V_T = k*T/q at a temperature in degrees C."""
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, numbers.Real):
        raise ValueError(f"temperature must be a number, got {temperature_c!r}")
    if not math.isfinite(temperature_c) or temperature_c <= ABSOLUTE_ZERO_C:
        raise ValueError(f"temperature must lie above {ABSOLUTE_ZERO_C} C, got {temperature_c!r}")
    return constants.k * (temperature_c - ABSOLUTE_ZERO_C) / constants.e


def pole_nl(i_nl, c1, n_vt):
    """Pole omega_NL = I_NL/(n*V_T*C1) of the NL stage in rad/s, (1)"""
    return check_positive("i_nl", i_nl) / (check_positive("n_vt", n_vt) * check_positive("c1", c1))


def pole_lp(i_lp, c2, n_vt):
    """Pole omega_LP = I_LP/(n*V_T*C2) of the LP stage in rad/s, (1)"""
    return check_positive("i_lp", i_lp) / (check_positive("n_vt", n_vt) * check_positive("c2", c2))


def closed_loop_gain(a_amp, g0):
    """Closed-loop leakage gain A_cl = 1/(A_AMP*g0) in ohm, (4)"""
    return 1.0 / (check_positive("a_amp", a_amp) * check_positive("g0", g0))


# Discharge of the LP stage

def discharge_current(t, k, i_lp, c2, n_vt):
    """Riccati discharge current I_C(t) of the LP stage, (10)"""
    times = _times(t)
    k = check_positive("k", k)
    i_lp = check_positive("i_lp", i_lp)
    c2 = check_positive("c2", c2)
    n_vt = check_positive("n_vt", n_vt)

    # Solve C2 dV_LP/dt = I_LP - I_d with I_C = I_d - I_LP, so that I_C rises
    # towards K*C2. The printed (10) solves the opposite sign of (9), which
    # agrees to first order but runs away near 2.3 us with the Table I values.
    rise = k / n_vt
    fall = i_lp / (c2 * n_vt)
    ratio = i_lp / (c2 * k)
    decay = np.exp(-(rise + fall) * times)
    return _result(i_lp * (1.0 - decay) / (decay + ratio))


def discharge_current_approx(t, k, i_lp, n_vt):
    """Exponential discharge current I_C(t) = (e^(K t/nV_T) - 1)*I_LP for I_LP/C2 << K, (11)"""
    times = _times(t)
    k = check_positive("k", k)
    i_lp = check_positive("i_lp", i_lp)
    n_vt = check_positive("n_vt", n_vt)
    return _result(i_lp * np.expm1(k * times / n_vt))


def feedback_current_peak(g0, i_lp, c2, k, n_vt, t_dis):
    """Peak feedback current I_fp = I_f(t_dis) above its rest value, (12)"""
    g0 = check_positive("g0", g0)
    i_lp = check_positive("i_lp", i_lp)
    c2 = check_positive("c2", c2)
    k = check_positive("k", k)
    n_vt = check_positive("n_vt", n_vt)
    t_dis = check_positive("t_dis", t_dis)
    return g0 * (i_lp * n_vt / (c2 * k) * math.expm1(k * t_dis / n_vt) - i_lp * t_dis / c2)


def undershoot(h0, g0, c2, k, n_vt, i_cmax):
    """Height V_fp of the negative baseline pulse in volts, (14)"""
    h0 = check_positive("h0", h0)
    g0 = check_positive("g0", g0)
    c2 = check_positive("c2", c2)
    k = check_positive("k", k)
    n_vt = check_positive("n_vt", n_vt)
    i_cmax = check_positive("i_cmax", i_cmax)
    return h0 * g0 * n_vt * i_cmax / (c2 * k)


def discharge_time(a_amp, v_p, k, order, tau):
    """Discharge time t_dis > t_p where A_AMP*V_P*h(t) meets K*t, (16)"""
    a_amp = check_positive("a_amp", a_amp)
    v_p = check_positive("v_p", v_p)
    k = check_positive("k", k)
    t_peak = peak_time(order, tau)
    height = a_amp * v_p

    def gap(t):
        return height * response(t, order, tau) - k * t

    # Reject a slope that already reaches the pulse at its peak
    if gap(t_peak) <= 0:
        raise ValueError(
            f"no crossing after the peak: K*t_p = {k * t_peak:.6g} V is not below "
            f"A_AMP*V_P = {height:.6g} V"
        )

    # Extend the bracket until the ramp passes the falling pulse
    return _falling_root(gap, t_peak, t_peak * 1e-14, "no crossing found before {upper:.6g} s")


# Error amplifier's output pole

def amplified_response(t, order, tau, tau_amp):
    """Shaper response h(t) through one pole of time constant tau_amp, as the amplifier's output follows it"""
    times = _times(t)
    order = int(order)
    tau = check_positive("tau", tau)
    tau_amp = check_positive("tau_amp", tau_amp)
    values = np.array([_amplified(float(time), order, tau, tau_amp) for time in np.ravel(times)])
    return _result(values.reshape(np.shape(times)))


def _amplified(time, order, tau, tau_amp):
    """Return (1/tau_amp) times the integral of h(s) e^-(t-s)/tau_amp from 0 to t, in closed form."""
    if time == 0.0:
        return 0.0
    scale = math.exp(order) / (order * tau) ** order / tau_amp
    beta = 1.0 / tau - 1.0 / tau_amp
    x = beta * time

    # Sum the power series where beta*t is small, since the closed form
    # cancels there; both agree to 1e-12 at |beta*t| = 1.
    if abs(x) <= 1.0:
        total, term, j = 0.0, 1.0, 0
        while True:
            part = term / (order + 1 + j)
            total += part
            if abs(part) < 1e-17 * abs(total):
                break
            j += 1
            term *= -x / j
        return scale * math.exp(-time / tau_amp) * time ** (order + 1) * total

    # Otherwise n!/beta^(n+1) (e^(-t/tau_amp) - e^(-t/tau) sum_k (beta t)^k/k!)
    partial = sum(x**k / math.factorial(k) for k in range(order + 1))
    inner = math.exp(-time / tau_amp) - math.exp(-time / tau) * partial
    return scale * math.factorial(order) / beta ** (order + 1) * inner


def amplified_peak_time(order, tau, tau_amp):
    """Time of the peak of amplified_response, where it meets h(t) on h's falling side"""
    tau = check_positive("tau", tau)
    tau_amp = check_positive("tau_amp", tau_amp)

    def slope(t):
        return response(t, order, tau) - _amplified(t, order, tau, tau_amp)

    t_peak = peak_time(order, tau)
    late = t_peak
    for _ in range(BRACKET_STEPS):
        late += t_peak
        if slope(late) < 0:
            break
    else:
        raise ValueError(f"the amplified response has no peak before {late:.6g} s")
    return brentq(slope, t_peak, late, xtol=t_peak * 1e-12)


def amplified_discharge_time(height, k, order, tau, tau_amp):
    """Time t_dis at which height*y(t) meets K*t after the peak of y, (16) with the amplifier's pole

    y is amplified_response, and height is A_AMP times the NL follower's gain
    times V_P, the swing that V_NL would follow without the slew limit.
    """
    height = check_positive("height", height)
    k = check_positive("k", k)
    tau = check_positive("tau", tau)
    tau_amp = check_positive("tau_amp", tau_amp)

    def gap(t):
        return height * _amplified(t, order, tau, tau_amp) - k * t

    t_peak = peak_time(order, tau)
    y_peak = amplified_peak_time(order, tau, tau_amp)

    # Reject a slope that already reaches the swing at its peak
    if gap(y_peak) <= 0:
        raise ValueError(
            f"no crossing after the peak: K*t = {k * y_peak:.6g} V is not below "
            f"the swing of {height * _amplified(y_peak, order, tau, tau_amp):.6g} V"
        )

    # Extend the bracket until the ramp passes the falling swing
    return _falling_root(gap, y_peak, t_peak * 1e-14, "no crossing found before {upper:.6g} s")


def clipped_discharge(height, swing, k, order, tau, tau_amp):
    """Return t_dis and the fall of V_NL when the amplifier's swing is clipped at swing, both at V_NL

    The amplifier's output holds at its floor while the pulse would drive it
    further, and from the time t2 at which height*h(t) falls back to swing it
    relaxes through its pole as a first-order system started there. V_NL slews
    at K, and stops where the output comes back up through it. Where V_NL
    reaches the floor before t2, it waits there until t2.
    """
    height = check_positive("height", height)
    swing = check_positive("swing", swing)
    k = check_positive("k", k)
    tau = check_positive("tau", tau)
    tau_amp = check_positive("tau_amp", tau_amp)
    t_peak = peak_time(order, tau)
    y_peak = amplified_peak_time(order, tau, tau_amp)
    if height * _amplified(y_peak, order, tau, tau_amp) <= swing:
        t_dis = amplified_discharge_time(height, k, order, tau, tau_amp)
        return t_dis, k * t_dis

    # Find where the pulse lets the output leave its floor
    def drive(t):
        return height * response(t, order, tau) - swing

    release = _falling_root(drive, t_peak, t_peak * 1e-12, "the pulse holds the amplifier at its floor past {upper:.6g} s")
    if k * release >= swing:
        return release, swing

    # Solve the relaxing output against the ramp after the release
    excess = height * _amplified(release, order, tau, tau_amp) - swing

    def gap(t):
        return height * _amplified(t, order, tau, tau_amp) - excess * math.exp(-(t - release) / tau_amp) - k * t

    t_dis = _falling_root(gap, release, t_peak * 1e-14, "no crossing found before {upper:.6g} s")
    return t_dis, k * t_dis


# Recovery after the undershoot

def memory_time(v_p, level, order, tau, tau_amp):
    """Time after the pulse start at which V_P*y(t) falls back to level, the amplifier's memory of the pulse"""
    v_p = check_positive("v_p", v_p)
    level = check_positive("level", level)
    t_peak = amplified_peak_time(order, tau, tau_amp)

    def gap(t):
        return v_p * _amplified(t, order, tau, tau_amp) - level

    if gap(t_peak) <= 0:
        return t_peak
    return _falling_root(gap, t_peak, t_peak * 1e-12, f"the amplified pulse stays above {level:.6g} V before {{upper:.6g}} s")


def tail_time(v_p, band, order, tau):
    """Time from the shaper pulse's peak until V_P*h(t) falls into the band"""
    v_p = check_positive("v_p", v_p)
    band = check_positive("band", band)
    t_peak = peak_time(order, tau)
    if v_p <= band:
        return 0.0

    def gap(t):
        return v_p * response(t, order, tau) - band

    return _falling_root(gap, t_peak, t_peak * 1e-12, f"the pulse stays above {band:.6g} V before {{upper:.6g}} s") - t_peak


def return_time(vfp, band, slew, x_per_volt):
    """Time for SENSE to come back from vfp into the band while M1 leaves sub-threshold cut-off

    SENSE rises at slew (1 - e^(-x V)), with slew the H(0)*g0*I_LP/C2 of (13)
    and x_per_volt the NL follower's gain times A_AMP over n*V_T of M1. Far
    above the band this is the linear return of (13), and near it one pole
    at slew times x_per_volt.
    """
    vfp = check_positive("vfp", vfp)
    band = check_positive("band", band)
    slew = check_positive("slew", slew)
    x_per_volt = check_positive("x_per_volt", x_per_volt)
    if vfp <= band:
        return 0.0
    return (log_expm1(x_per_volt * vfp) - log_expm1(x_per_volt * band)) / (slew * x_per_volt)


def log_expm1(x):
    """Return ln(e^x - 1) for x > 0 without overflow."""
    return x + math.log1p(-math.exp(-x)) if x > 30.0 else math.log(math.expm1(x))


# Current limiter

def limit_time(k, i_lp, c_e, shift, n_vt):
    """Time t_max at which the discharge fills C_E by V_LP0 - V_E0, (17) with (11)"""
    k = check_positive("k", k)
    i_lp = check_positive("i_lp", i_lp)
    c_e = check_positive("c_e", c_e)
    shift = check_positive("shift", shift)
    n_vt = check_positive("n_vt", n_vt)

    # Solve e^x - 1 - x = C_E*shift*K/(I_LP*n*V_T) for x = K*t/(n*V_T)
    target = c_e * shift * k / (i_lp * n_vt)

    def gap(x):
        return math.expm1(x) - x - target

    upper = 1.0
    for _ in range(BRACKET_STEPS):
        if gap(upper) > 0:
            break
        upper *= 2.0
    else:
        raise ValueError(f"no limit time found for a charge target of {target:.6g}")

    x = brentq(gap, 0.0, upper, xtol=1e-15)
    return x * n_vt / k


def discharge_charge(t, k, i_lp, n_vt):
    """Charge taken from C2 by (11) until t, the integral that (12) multiplies by g0/C2"""
    t = check_positive("t", t)
    k = check_positive("k", k)
    i_lp = check_positive("i_lp", i_lp)
    n_vt = check_positive("n_vt", n_vt)
    return i_lp * (n_vt / k * math.expm1(k * t / n_vt) - t)


def limited_charge(c_e, shift, limit_ratio, i_lp, t_dis):
    """Charge taken from C2 by a discharge that the limiter bounds

    C_E fills by V_LP0 - V_E0 as (17) says. M0 leaves triode as soon as E
    rises, so for the whole of t_dis M1 also carries M0's saturated current,
    limit_ratio times I_LP, against the I_LP that M2 supplies.
    """
    c_e = check_positive("c_e", c_e)
    shift = check_positive("shift", shift)
    limit_ratio = check_positive("limit_ratio", limit_ratio)
    i_lp = check_positive("i_lp", i_lp)
    t_dis = check_positive("t_dis", t_dis)
    return c_e * shift + max(limit_ratio - 1.0, 0.0) * i_lp * t_dis


def limited_current(c_e, shift, k, n_vt):
    """Limited discharge current I_Cmax1 = C_E*(V_LP0 - V_E0)*K/(n*V_T), (18)"""
    c_e = check_positive("c_e", c_e)
    shift = check_positive("shift", shift)
    k = check_positive("k", k)
    n_vt = check_positive("n_vt", n_vt)
    return c_e * shift * k / n_vt


def limited_undershoot(h0, g0, c_e, c2, shift):
    """Limited undershoot V_fp = H(0)*g0*(C_E/C2)*(V_LP0 - V_E0) in volts, (19)"""
    h0 = check_positive("h0", h0)
    g0 = check_positive("g0", g0)
    c_e = check_positive("c_e", c_e)
    c2 = check_positive("c2", c2)
    shift = check_positive("shift", shift)
    return h0 * g0 * c_e / c2 * shift


# Design conditions

def rate_shift(v_dd, t_peak, rate, k_a, a_amp):
    """Return the magnitude of the baseline shift of (5) at an event rate, in volts.

    The shift is downward, 2 V_dd tau_P R_t K_a / A_AMP, and K_a is fitted
    to a bench since the paper does not give it.
    """
    for name, value in (("v_dd", v_dd), ("t_peak", t_peak), ("rate", rate), ("k_a", k_a), ("a_amp", a_amp)):
        check_positive(name, value)
    return 2 * v_dd * t_peak * rate * k_a / a_amp


def stability_factor(k, h0, a_amp, g0, i_lp, c2):
    """Small-signal factor F = (I_NL/C1)/(H(0)*A_AMP*g0*I_LP/C2), (21)"""
    k = check_positive("k", k)
    h0 = check_positive("h0", h0)
    a_amp = check_positive("a_amp", a_amp)
    g0 = check_positive("g0", g0)
    i_lp = check_positive("i_lp", i_lp)
    c2 = check_positive("c2", c2)
    return k / (h0 * a_amp * g0 * i_lp / c2)


def conditions_20(h0, a_amp, g0, k, i_lp, c2, n_vt, tau, t_dis, v_p, lam, c_e, shift):
    """Sides of the design conditions (20) at twice t_dis, without the rate shift of its second line"""
    h0 = check_positive("h0", h0)
    a_amp = check_positive("a_amp", a_amp)
    g0 = check_positive("g0", g0)
    k = check_positive("k", k)
    i_lp = check_positive("i_lp", i_lp)
    c2 = check_positive("c2", c2)
    n_vt = check_positive("n_vt", n_vt)
    tau = check_positive("tau", tau)
    t_dis = check_positive("t_dis", t_dis)
    v_p = check_positive("v_p", v_p)
    lam = check_positive("lam", lam)
    growth = math.expm1(2.0 * t_dis * k / n_vt)
    return {
        "leak_gain": 1.0 / (a_amp * g0),
        "loop_slew": h0 * a_amp * g0 * i_lp / c2,
        "nl_slew": k,
        "nl_slew_limit": n_vt / tau,
        "undershoot": lam * h0 * g0 * n_vt / k * growth * i_lp / c2,
        "limited_undershoot": limited_undershoot(h0, g0, c_e, c2, shift),
        "noise": v_p,
    }


def condition_22(t_dis, k, n_vt, v_p, a_amp, f, lam):
    """Sides of the corrected (22), e^(2 t_dis K/nV_T) - 1 < V_P*A_AMP*F/(lambda*n*V_T)"""
    t_dis = check_positive("t_dis", t_dis)
    k = check_positive("k", k)
    n_vt = check_positive("n_vt", n_vt)
    v_p = check_positive("v_p", v_p)
    a_amp = check_positive("a_amp", a_amp)
    f = check_positive("f", f)
    lam = check_positive("lam", lam)
    return math.expm1(2.0 * t_dis * k / n_vt), v_p * a_amp * f / (lam * n_vt)
