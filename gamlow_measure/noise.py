"""Output noise density at one frequency and noise integrated over a band.

Input: an output noise spectral density S(f) in V/rtHz against f in Hz
(ngspice onoise_spectrum, log spaced), in either order.

    density  = S(f_at), by log-log interpolation
    integral = sqrt( integral from f1 to f2 of S(f)^2 df )

Between two points the power density S^2 is a power law, S^2 = Pa (f/fa)^k,
integrated exactly:

    integral fa..fb = Pa fa (r^(k+1) - 1) / (k+1),  r = fb/fa
                    = Pa fa ln(r)                    when k = -1

Band edges are interpolated on the same power law. The spectrum must cover the
band and f_at (to a relative 1e-6); every value must be positive and finite.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from gamlow_measure.common import (MeasureError, Parser, as_series, read_wrdata,
                                   require_finite, run_cli, sort_by_scale)

FREQ_REL_TOL = 1e-6  # a frequency this close outside the sweep is taken as its end
MIN_POINTS = 3


def spectrum(freq: Sequence[float], density: Sequence[float]) -> tuple[np.ndarray, np.ndarray]:
    """Checked spectrum, sorted by frequency: f > 0, S > 0, no repeated f."""
    f, s = as_series(freq, density, "noise spectrum")
    if f.size < MIN_POINTS:
        raise MeasureError(f"spectrum has {f.size} points; need {MIN_POINTS}")
    f, s = sort_by_scale(f, s, "frequency")
    if f[0] <= 0:
        raise MeasureError(f"frequency {f[0]:.9g} Hz is not positive")
    bad = np.flatnonzero(s <= 0)
    if bad.size:
        raise MeasureError(f"noise density {s[bad[0]]:.9g} at {f[bad[0]]:.9g} Hz is not positive")
    return f, s


def _covered(f: np.ndarray, f0: float, what: str) -> float:
    """f0, pulled onto the sweep end if within FREQ_REL_TOL of it; else MeasureError."""
    require_finite(what, f0)
    if f0 <= 0:
        raise MeasureError(f"{what} {f0:g} Hz is not positive")
    if f0 < f[0]:
        if f0 < f[0] * (1 - FREQ_REL_TOL):
            raise MeasureError(f"spectrum starts at {f[0]:.9g} Hz, above the {what} {f0:g} Hz")
        return float(f[0])
    if f0 > f[-1]:
        if f0 > f[-1] * (1 + FREQ_REL_TOL):
            raise MeasureError(f"spectrum ends at {f[-1]:.9g} Hz, below the {what} {f0:g} Hz")
        return float(f[-1])
    return float(f0)


def loglog_interp(f: np.ndarray, s: np.ndarray, f0):
    """S(f0) on the straight line between neighbours in log S against log f."""
    return np.exp(np.interp(np.log(f0), np.log(f), np.log(s)))


def power_law_integral(fa, fb, pa, pb):
    """Exact integral over [fa, fb] of the power law through (fa, pa) and (fb, pb).

    With L = ln(fb/fa), k = ln(pb/pa)/L and x = (k+1) L:
        integral = pa fa (e^x - 1)/(k+1) = pa fa L (e^x - 1)/x,
    and (e^x - 1)/x -> 1 as x -> 0 (the k = -1 case, pa fa ln(fb/fa)).
    """
    fa, fb, pa, pb = (np.asarray(a, dtype=float) for a in (fa, fb, pa, pb))
    log_r = np.log(fb / fa)
    k = np.log(pb / pa) / log_r
    x = (k + 1.0) * log_r
    small = np.abs(x) < 1e-8
    x_safe = np.where(small, 1.0, x)
    expm1_over_x = np.where(small, 1.0 + x / 2.0, np.expm1(x_safe) / x_safe)
    return pa * fa * log_r * expm1_over_x


def band_power(f: np.ndarray, s: np.ndarray, f1: float, f2: float) -> float:
    """Integral from f1 to f2 of S(f)^2 df, in V^2 (f, s from spectrum())."""
    if not f1 < f2:
        raise MeasureError(f"band start {f1:g} Hz is not below band end {f2:g} Hz")
    f1 = _covered(f, f1, "band start")
    f2 = _covered(f, f2, "band end")
    inner = (f > f1) & (f < f2)
    knots_f = np.concatenate(([f1], f[inner], [f2]))
    knots_s = np.concatenate(([loglog_interp(f, s, f1)], s[inner], [loglog_interp(f, s, f2)]))
    p = knots_s ** 2
    return float(np.sum(power_law_integral(knots_f[:-1], knots_f[1:], p[:-1], p[1:])))


def density_at(f: np.ndarray, s: np.ndarray, f0: float) -> float:
    """S(f0) in V/rtHz (f, s from spectrum())."""
    return float(loglog_interp(f, s, _covered(f, f0, "frequency")))


def integrated_noise(f: np.ndarray, s: np.ndarray, f1: float, f2: float) -> float:
    """sqrt(integral from f1 to f2 of S(f)^2 df), in Vrms (f, s from spectrum())."""
    return math.sqrt(band_power(f, s, f1, f2))


@dataclass(frozen=True)
class NoiseFigures:
    density: float     # V/rtHz at f_at
    integrated: float  # Vrms over the band


def noise_figures(freq, density, f_at: float = 100.0,
                  band: tuple[float, float] = (0.5, 150.0)) -> NoiseFigures:
    f, s = spectrum(freq, density)
    return NoiseFigures(density=density_at(f, s, f_at),
                        integrated=integrated_noise(f, s, band[0], band[1]))


def measure_file(path: str, column: str | None = None, f_at: float = 100.0,
                 band: tuple[float, float] = (0.5, 150.0)) -> NoiseFigures:
    table = read_wrdata(path)
    name, s = table.column(column)
    try:
        return noise_figures(table.scale, s, f_at, band)
    except MeasureError as exc:
        raise MeasureError(f"{path}: {name}: {exc}") from None


def tag(value: float) -> str:
    """A number for a figure name: 100 -> '100', 0.5 -> '0p5'."""
    return ("%g" % value).replace(".", "p").replace("-", "m").replace("+", "")


def _parser() -> Parser:
    parser = Parser(prog="python3 -m gamlow_measure.noise",
                    description="Noise density at one frequency and integrated over a band.")
    parser.add_argument("file", help="wrdata file: frequency, then vectors (V/rtHz)")
    parser.add_argument("--column", default=None, help="vector to use (default: the second column)")
    parser.add_argument("--at", dest="f_at", type=float, default=100.0, help="density frequency, Hz")
    parser.add_argument("--band", nargs=2, type=float, default=[0.5, 150.0],
                        metavar=("F1", "F2"), help="integration band, Hz")
    return parser


def _compute(args) -> list[tuple[str, float]]:
    r = measure_file(args.file, args.column, args.f_at, tuple(args.band))
    f1, f2 = args.band
    return [(f"density_{tag(args.f_at)}hz", r.density * 1e6),
            (f"integrated_{tag(f1)}_{tag(f2)}hz", r.integrated * 1e6)]


def main(argv: Sequence[str] | None = None) -> int:
    return run_cli(_parser(), _compute, argv)


if __name__ == "__main__":
    sys.exit(main())
