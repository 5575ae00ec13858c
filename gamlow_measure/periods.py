"""Whole chopping periods of a transient, on ngspice's uneven time grid.

Between samples the waveform is taken as the straight line ngspice draws, so
its integral is exact piecewise quadratic and a mean over one period of a
periodic waveform has no ripple left, whatever the grid.
"""

from __future__ import annotations

import math

import numpy as np

from gamlow_measure.common import MeasureError, require_finite


def check_period(period: float) -> float:
    require_finite("period", period)
    if not period > 0:
        raise MeasureError(f"period {period:g} s must be positive")
    return float(period)


def integral_at(t: np.ndarray, v: np.ndarray, cumulative: np.ndarray, instants) -> np.ndarray:
    """Integral of the piecewise-linear waveform from t[0] to each instant (within t)."""
    instants = np.asarray(instants, dtype=float)
    k = np.clip(np.searchsorted(t, instants, side="right") - 1, 0, t.size - 2)
    h = t[k + 1] - t[k]
    s = instants - t[k]
    return cumulative[k] + v[k] * s + (v[k + 1] - v[k]) * s * s / (2 * h)


def cumulative_integral(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    return np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))


def running_mean(t: np.ndarray, v: np.ndarray, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean over the period centred on each instant, from t[0] + P/2 to t[-1] - P/2.

    The mean is piecewise quadratic with knots at every sample and at every
    sample shifted by half a period, so it is returned on all of those, and a
    straight line between them follows it closely. t must be strictly rising."""
    period = check_period(period)
    half = period / 2
    start, stop = t[0] + half, t[-1] - half
    if not stop > start:
        raise MeasureError(f"waveform of {t[-1] - t[0]:.9g} s is not longer than one "
                           f"period of {period:.9g} s")
    knots = np.concatenate((t, t + half, t - half, [start, stop]))
    knots = np.unique(knots[(knots >= start) & (knots <= stop)])
    cumulative = cumulative_integral(t, v)
    upper = integral_at(t, v, cumulative, np.minimum(knots + half, t[-1]))
    lower = integral_at(t, v, cumulative, np.maximum(knots - half, t[0]))
    return knots, (upper - lower) / period


def whole_periods(t_start: float, t_stop: float, period: float) -> list[tuple[float, float]]:
    """Consecutive whole periods from t_start that end at or before t_stop."""
    period = check_period(period)
    require_finite("window", t_start, t_stop)
    count = math.floor((t_stop - t_start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(f"window {t_start:.9g} .. {t_stop:.9g} s holds no whole period "
                           f"of {period:.9g} s")
    return [(t_start + n * period, t_start + (n + 1) * period) for n in range(count)]
