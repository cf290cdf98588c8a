"""Shaper response"""

import numbers

import numpy as np


def _check(order, tau):
    """Raise ValueError unless order is a positive integer and tau a positive time."""
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 1:
        raise ValueError(f"order must be a positive integer, got {order!r}")
    if isinstance(tau, bool) or not isinstance(tau, numbers.Real) or not np.isfinite(tau) or tau <= 0:
        raise ValueError(f"tau must be a positive finite time, got {tau!r}")


def response(t, order=3, tau=1.0):
    """Normalised CR-RC^n response h(t), peak 1 at t = order*tau and 0 before t = 0."""
    _check(order, tau)
    times = np.asarray(t, dtype=float)
    if not np.isfinite(times).all():
        raise ValueError("time must be finite")

    # Clamp negative times to zero before the power, then zero them
    ratio = np.maximum(times, 0.0) / tau
    shape = (ratio / order) ** order * np.exp(order - ratio)
    values = np.where(times >= 0.0, shape, 0.0)
    return float(values) if values.ndim == 0 else values


def peak_time(order, tau):
    """Peaking time t_p = order*tau of the CR-RC^n shaper."""
    _check(order, tau)
    return order * tau
