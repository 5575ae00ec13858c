"""Chopping ripple and mean of VREF over the whole periods of a window.

EVENTFILE holds one line ``window = T_START T_STOP`` (seconds) and may hold
``period = P``; blank lines and lines starting with ``*`` or ``#`` are skipped.
The window is cut into whole periods from T_START, and what is left before
T_STOP is dropped. Over each period, with the waveform a straight line between
samples and the ends interpolated:

    peak-to-peak = max V - min V
    mean         = integral of V / P

ripple_uvpp is the largest peak-to-peak of any period, so a slow drift over the
window does not count, and vref_mean the mean over all of the periods.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from gamlow_measure.common import MeasureError, Parser, read_wrdata, run_cli
from gamlow_measure.periods import cumulative_integral, integral_at, whole_periods
from gamlow_measure.settle import parse_period_line, read_lines, resolve_period, waveform

TIME_REL_TOL = 1e-9  # a period end this close past the waveform's end is taken as its end


@dataclass(frozen=True)
class Ripple:
    peak_to_peak: float  # V, worst period
    mean: float          # V, over every whole period
    periods: int
    worst_period: int    # 1 for the first


def parse_window_line(line: str, where: str = "") -> tuple[float, float] | None:
    """(T_START, T_STOP) from 'window = T_START T_STOP'; None for blank, comment or period lines."""
    text = line.strip()
    if not text or text[0] in "*#" or parse_period_line(text, where) is not None:
        return None
    key, eq, rest = text.partition("=")
    values = rest.split()
    if key.strip() != "window" or not eq or len(values) != 2:
        raise MeasureError(f"{where}: expected 'window = T_START T_STOP', got {text!r}")
    try:
        t_start, t_stop = (float(v) for v in values)
    except ValueError:
        raise MeasureError(f"{where}: cannot read the times in {text!r}") from None
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError(f"{where}: non-finite time in {text!r}")
    if not t_start < t_stop:
        raise MeasureError(f"{where}: T_START {t_start:.9g} s is not before T_STOP {t_stop:.9g} s")
    return t_start, t_stop


def read_window(path: str) -> tuple[tuple[float, float], list[float]]:
    windows, periods = [], []
    for n, line in enumerate(read_lines(path), start=1):
        where = f"{path}:{n}"
        period = parse_period_line(line, where)
        if period is not None:
            periods.append(period)
        elif (window := parse_window_line(line, where)) is not None:
            windows.append(window)
    if len(windows) != 1:
        raise MeasureError(f"{path}: {len(windows)} 'window = T_START T_STOP' lines; need one")
    return windows[0], periods


def ripple(time, value, t_start: float, t_stop: float, period: float) -> Ripple:
    """Worst peak-to-peak and overall mean over the whole periods of [t_start, t_stop]."""
    t, v = waveform(time, value)
    spans = whole_periods(t_start, t_stop, period)
    tol = TIME_REL_TOL * max(abs(t[0]), abs(t[-1]))
    first, last = spans[0][0], spans[-1][1]
    if first < t[0] - tol or last > t[-1] + tol:
        raise MeasureError(f"periods {first:.9g} .. {last:.9g} s reach outside the waveform "
                           f"{t[0]:.9g} .. {t[-1]:.9g} s")
    cumulative = cumulative_integral(t, v)
    swings = []
    for a, b in spans:
        a, b = max(a, float(t[0])), min(b, float(t[-1]))
        inner = v[(t > a) & (t < b)]
        ends = np.interp([a, b], t, v)
        points = np.concatenate((ends, inner))
        swings.append(float(points.max() - points.min()))
    total = integral_at(t, v, cumulative, [min(last, float(t[-1]))])[0] \
        - integral_at(t, v, cumulative, [max(first, float(t[0]))])[0]
    worst = int(np.argmax(swings))
    return Ripple(peak_to_peak=swings[worst], mean=float(total / (last - first)),
                  periods=len(spans), worst_period=worst + 1)


def measure_files(wave_path: str, window_path: str, column: str | None = None,
                  period: float | None = None) -> Ripple:
    table = read_wrdata(wave_path)
    name, v = table.column(column)
    (t_start, t_stop), listed = read_window(window_path)
    period = resolve_period(period, listed, window_path)
    if period is None:
        raise MeasureError(f"{window_path}: no period; give --period or a 'period = P' line")
    try:
        return ripple(table.scale, v, t_start, t_stop, period)
    except MeasureError as exc:
        raise MeasureError(f"{wave_path}: {name}: {exc}") from None


def _parser() -> Parser:
    parser = Parser(prog="python3 -m gamlow_measure.ripple",
                    description="Ripple and mean of VREF over whole chopping periods.")
    parser.add_argument("wavefile", help="wrdata transient: time, then vectors")
    parser.add_argument("eventfile", help="a line 'window = T_START T_STOP' (s)")
    parser.add_argument("--column", default=None, help="vector to use (default: the second column)")
    parser.add_argument("--period", type=float, default=None, help="chopping period (s)")
    return parser


def _compute(args) -> list[tuple[str, float]]:
    r = measure_files(args.wavefile, args.eventfile, args.column, args.period)
    return [("ripple_uvpp", r.peak_to_peak * 1e6), ("vref_mean", r.mean),
            ("ripple_periods", float(r.periods)), ("ripple_worst_period", float(r.worst_period))]


def main(argv: Sequence[str] | None = None) -> int:
    return run_cli(_parser(), _compute, argv)


if __name__ == "__main__":
    sys.exit(main())
