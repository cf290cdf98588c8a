"""Shaper and baseline holder loop transient"""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from kaolin import equations
from kaolin.shaper import peak_time

# Solver settings, fixed so that every run takes the same steps
METHOD = "LSODA"
DURATION_PEAKS = 40
STEP_FRACTION = 0.05
RTOL = 1e-8
ATOL = 1e-11

# Clip the follower exponents so that trial steps of the stiff solver cannot
# overflow. The solution itself stays far below this bound.
EXPONENT_LIMIT = 60.0


@dataclass(frozen=True)
class Loop:
    """Shaper and baseline holder of the paper's Fig. 2, in SI units."""

    h0: float
    tau: float
    order: int
    a_amp: float
    g0: float
    i_nl: float
    c1: float
    i_lp: float
    c2: float
    n_vt: float

    def __post_init__(self):
        peak_time(self.order, self.tau)
        for name in ("h0", "a_amp", "i_nl", "c1", "i_lp", "c2", "n_vt"):
            equations.check_positive(name, getattr(self, name))

        # Allow g0 = 0, which opens the loop
        g0 = self.g0
        if isinstance(g0, bool) or not isinstance(g0, numbers.Real) or not math.isfinite(g0) or g0 < 0:
            raise ValueError(f"g0 must be a finite number of at least 0, got {g0!r}")

    @property
    def k(self):
        """Slew rate K = I_NL/C1 of the NL stage in V/s."""
        return self.i_nl / self.c1


@dataclass(frozen=True)
class Transient:
    """Waveforms of one pulse, as deviations from the rest state."""

    time: np.ndarray
    sense: np.ndarray
    v_amp: np.ndarray
    v_nl: np.ndarray
    v_lp: np.ndarray
    i_fb: np.ndarray
    i_c: np.ndarray


def peak_shape(order):
    """Peak of the response to (1/tau)*e^(-t/tau) through 1/(1 + s*tau)^order, per unit H(0)/tau."""
    return order**order * math.exp(-order) / math.factorial(order)


def pulse_charge(loop, height):
    """Charge Q whose open-loop CR-RC^n pulse peaks at height volts."""
    height = equations.check_positive("height", height)
    return height * loop.tau / (loop.h0 * peak_shape(loop.order))


def simulate(loop, height, duration=None):
    """Transient of the loop from rest for one pulse of the given open-loop height."""
    charge = pulse_charge(loop, height)
    t_peak = peak_time(loop.order, loop.tau)
    if duration is None:
        duration = DURATION_PEAKS * t_peak
    duration = equations.check_positive("duration", duration)
    order = loop.order

    def currents(t, state):
        sense = state[order - 1]
        v_nl = state[order]
        v_lp = state[order + 1]
        v_amp = -loop.a_amp * sense
        signal = charge / loop.tau * np.exp(-t / loop.tau)

        # Feed back more current as V_LP falls, so that it pulls SENSE down
        feedback = -loop.g0 * v_lp
        return sense, v_amp, v_nl, v_lp, signal, feedback

    def slope(t, state):
        sense, v_amp, v_nl, v_lp, signal, feedback = currents(t, state)
        rates = np.empty_like(state)

        # Pass the signal less the feedback through the shaper poles
        rates[0] = (loop.h0 * (signal - feedback) - state[0]) / loop.tau
        rates[1:order] = (state[: order - 1] - state[1:order]) / loop.tau

        # Move the followers
        nl_exponent = np.minimum((v_amp - v_nl) / loop.n_vt, EXPONENT_LIMIT)
        lp_exponent = np.minimum((v_lp - v_nl) / loop.n_vt, EXPONENT_LIMIT)
        rates[order] = loop.i_nl / loop.c1 * np.expm1(nl_exponent)
        rates[order + 1] = -loop.i_lp / loop.c2 * np.expm1(lp_exponent)
        return rates

    solution = solve_ivp(
        slope,
        (0.0, duration),
        np.zeros(order + 2),
        method=METHOD,
        max_step=STEP_FRACTION * loop.tau,
        rtol=RTOL,
        atol=ATOL,
    )
    if not solution.success:
        raise RuntimeError(f"loop transient failed: {solution.message}")

    time = solution.t
    sense, v_amp, v_nl, v_lp, _, feedback = currents(time, solution.y)
    discharge = loop.i_lp * np.expm1((v_lp - v_nl) / loop.n_vt)
    return Transient(time, sense, v_amp, v_nl, v_lp, feedback, discharge)


def deepest_undershoot(time, sense):
    """Depth of the most negative SENSE deviation in volts, 0 if SENSE never falls below rest."""
    lowest = int(np.argmin(sense))
    if sense[lowest] >= 0:
        return 0.0

    # Refuse a window that ends while the undershoot still deepens
    if lowest == len(time) - 1:
        raise RuntimeError(f"the undershoot still deepens at the end of the window, {time[-1]:.6g} s")
    return -float(sense[lowest])


def undershoot(loop, height, duration=None):
    """Depth V_fp of the undershoot after one pulse of the given open-loop height, in volts."""
    transient = simulate(loop, height, duration)
    return deepest_undershoot(transient.time, transient.sense)


def predicted_undershoot(loop, height):
    """V_fp of (14) with I_Cmax of (11) at the t_dis of (16) for a pulse of this height."""
    t_dis = equations.discharge_time(loop.a_amp, height, loop.k, loop.order, loop.tau)
    i_cmax = equations.discharge_current_approx(t_dis, loop.k, loop.i_lp, loop.n_vt)
    return equations.undershoot(loop.h0, loop.g0, loop.c2, loop.k, loop.n_vt, i_cmax)


def shape_factor(loop, height, duration=None):
    """Shape factor lambda of Section IV.A, the simulated V_fp over that of (14)."""
    predicted = predicted_undershoot(loop, height)
    simulated = undershoot(loop, height, duration)
    if simulated <= 0:
        raise RuntimeError("the loop shows no undershoot, so lambda is undefined")
    return simulated / predicted
