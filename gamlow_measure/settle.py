"""Settle time and overshoot of VREF after each event listed by the deck.

EVENTFILE holds one line per event, ``event = T_REF T_END T_CENTRE`` (seconds);
blank lines and lines starting with ``*`` or ``#`` are skipped, anything else
is an error. T_CENTRE, where the settled level is read, lies at or after
T_END, the time by which VREF must be inside the band. For each event:

    c     = V(T_CENTRE)                       (linear interpolation)
    band  : |V - c| <= BAND * |c|
    LO <= c <= HI                             (with --alive; else "not at an operating level")
    t_settle = (last entry into the band in [T_REF, T_CENTRE]) - T_REF
             = 0 exactly when V stays in the band over the whole of [T_REF, T_CENTRE]
    the last entry lies at or before T_END    (else "did not settle by T_END")

    overshoot = max(0, peak - |c|) / |c|, in percent, where the peak is the largest
                sign(c) V from the window start to T_CENTRE

A level still drifting after T_END therefore fails, or gives the late entry
into the band, instead of being judged against a centre that drifted with it.
The window of an event starts at the latest T_CENTRE of the other events that
lies at or before its T_REF, or at the start of the waveform, so a peak during a
supply ramp before T_REF still counts and no peak is counted twice.

With a chopping period (--period, or a line ``period = P`` in EVENTFILE), VREF
is first replaced by its mean over the period centred on each instant, which
takes the chopper's ripple out of both figures. That mean exists from half a
period after the waveform starts to half a period before it ends. T_END and
T_CENTRE in the last half period are read at its end, and a T_REF in the first
half period is an error.

Samples before T_REF are ignored by the settle time. The entry is the linear-interpolated crossing
of the band edge after the last sample outside the band. Event times that fall
outside the waveform by less than 1e-6 of its largest time (rounding of the
printed times) are taken as its end; further out is an error.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from gamlow_measure.common import MeasureError, Parser, as_series, read_wrdata, require_finite, run_cli
from gamlow_measure.periods import check_period, running_mean

TIME_REL_TOL = 1e-6
MIN_POINTS = 3


@dataclass(frozen=True)
class Event:
    t_ref: float
    t_end: float
    t_centre: float
    where: str = ""  # "file:line", for messages


def parse_period_line(line: str, where: str = "") -> float | None:
    """P from 'period = P'; None for any line with another key."""
    key, eq, rest = line.strip().partition("=")
    if key.strip() != "period" or not eq:
        return None
    values = rest.split()
    try:
        (period,) = (float(v) for v in values)
    except ValueError:
        raise MeasureError(f"{where}: expected 'period = P' (s), got {line.strip()!r}") from None
    try:
        return check_period(period)
    except MeasureError as exc:
        raise MeasureError(f"{where}: {exc}") from None


def resolve_period(given: float | None, listed: list[float], where: str) -> float | None:
    """The one period from the command line and the file's period lines, or None."""
    periods = ([check_period(given)] if given is not None else []) + listed
    if not periods:
        return None
    if any(abs(p / periods[0] - 1) > 1e-9 for p in periods):
        raise MeasureError(f"{where}: periods disagree: {' '.join('%.9g' % p for p in periods)} s")
    return periods[0]


def parse_event_line(line: str, where: str = "") -> Event | None:
    """An Event from 'event = T_REF T_END T_CENTRE'; None for a blank or comment line."""
    text = line.strip()
    if not text or text[0] in "*#":
        return None
    key, eq, rest = text.partition("=")
    values = rest.split()
    if key.strip() != "event" or not eq or len(values) != 3:
        raise MeasureError(f"{where}: expected 'event = T_REF T_END T_CENTRE', got {text!r}")
    try:
        t_ref, t_end, t_centre = (float(v) for v in values)
    except ValueError:
        raise MeasureError(f"{where}: cannot read the times in {text!r}") from None
    if not all(math.isfinite(v) for v in (t_ref, t_end, t_centre)):
        raise MeasureError(f"{where}: non-finite time in {text!r}")
    return Event(t_ref, t_end, t_centre, where)


def read_lines(path: str) -> list[str]:
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from None


def read_events_and_period(path: str) -> tuple[list[Event], list[float]]:
    """The events of an event file, and the periods its 'period = P' lines give."""
    events, periods = [], []
    for n, line in enumerate(read_lines(path), start=1):
        period = parse_period_line(line, f"{path}:{n}")
        if period is not None:
            periods.append(period)
        elif (event := parse_event_line(line, f"{path}:{n}")) is not None:
            events.append(event)
    if not events:
        raise MeasureError(f"{path}: no 'event = T_REF T_END T_CENTRE' line")
    return events, periods


def read_events(path: str) -> list[Event]:
    return read_events_and_period(path)[0]


def waveform(time: Sequence[float], value: Sequence[float]) -> tuple[np.ndarray, np.ndarray]:
    """Checked transient: at least MIN_POINTS samples, time strictly increasing as written."""
    t, v = as_series(time, value, "waveform")
    if t.size < MIN_POINTS:
        raise MeasureError(f"waveform has {t.size} samples; need {MIN_POINTS}")
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"time is not strictly increasing at sample {i + 2} "
                           f"({t[i]:.9g} s then {t[i + 1]:.9g} s)")
    return t, v


def _on_waveform(t: np.ndarray, instant: float, what: str) -> float:
    tol = TIME_REL_TOL * max(abs(t[0]), abs(t[-1]))
    if instant < t[0] - tol or instant > t[-1] + tol:
        raise MeasureError(f"{what} {instant:.9g} s is outside the waveform "
                           f"{t[0]:.9g} .. {t[-1]:.9g} s")
    return min(max(instant, float(t[0])), float(t[-1]))


def _window(time, value, t_start: float, t_end: float, t_centre: float, start_name: str):
    """The checked waveform from t_start to t_centre, ends interpolated, V(t_centre) and t_end."""
    require_finite("event times", t_start, t_end, t_centre)
    t, v = waveform(time, value)
    t_start = _on_waveform(t, t_start, start_name)
    t_end = _on_waveform(t, t_end, "T_END")
    t_centre = _on_waveform(t, t_centre, "T_CENTRE")
    if not t_start < t_end:
        raise MeasureError(f"{start_name} {t_start:.9g} s is not before T_END {t_end:.9g} s")
    if t_centre < t_end:
        raise MeasureError(f"T_CENTRE {t_centre:.9g} s is before T_END {t_end:.9g} s")
    inner = (t > t_start) & (t < t_centre)
    seg_t = np.concatenate(([t_start], t[inner], [t_centre]))
    seg_v = np.concatenate(([np.interp(t_start, t, v)], v[inner], [np.interp(t_centre, t, v)]))
    return seg_t, seg_v, float(seg_v[-1]), t_end


def settle_time(time, value, t_ref: float, t_end: float, t_centre: float,
                band: float = 0.01, alive: tuple[float, float] | None = None) -> float:
    """Seconds from t_ref to VREF's last entry into the band |V - V(t_centre)| <= band |V(t_centre)|."""
    require_finite("band", band)
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} must lie between 0 and 1")
    seg_t, seg_v, centre, t_end = _window(time, value, t_ref, t_end, t_centre, "T_REF")
    t_ref = float(seg_t[0])

    if alive is not None:
        lo, hi = alive
        require_finite("alive window", lo, hi)
        if not lo < hi:
            raise MeasureError(f"alive window {lo:g} .. {hi:g} V is empty")
        if not lo <= centre <= hi:
            raise MeasureError(f"VREF was not at an operating level: {centre:.6g} V at T_CENTRE "
                               f"{t_centre:.9g} s, outside {lo:g} .. {hi:g} V")
    half_width = band * abs(centre)
    if half_width == 0.0:
        raise MeasureError(f"VREF is 0 V at T_CENTRE {t_centre:.9g} s; the band is empty")

    outside = np.abs(seg_v - centre) > half_width
    if not outside.any():
        return 0.0
    i = int(np.flatnonzero(outside)[-1])  # last sample outside; i + 1 is inside
    edge = centre + half_width if seg_v[i] > centre else centre - half_width
    fraction = (edge - seg_v[i]) / (seg_v[i + 1] - seg_v[i])
    fraction = min(max(fraction, 0.0), 1.0)
    t_in = float(seg_t[i] + fraction * (seg_t[i + 1] - seg_t[i]))
    if t_in > t_end:
        raise MeasureError(f"VREF did not settle by T_END {t_end:.9g} s: {seg_v[i]:.6g} V at "
                           f"{seg_t[i]:.9g} s, band {centre:.6g} V +- {band * 100:g}% "
                           f"from T_CENTRE {seg_t[-1]:.9g} s")
    return t_in - t_ref


def overshoot(time, value, t_from: float, t_end: float, t_centre: float) -> float:
    """Peak of VREF over V(t_centre) between t_from and t_centre, as a fraction; 0 if it never rises above."""
    _, window, centre, _ = _window(time, value, t_from, t_end, t_centre, "window start")
    if centre == 0.0:
        raise MeasureError(f"VREF is 0 V at T_CENTRE {t_centre:.9g} s; no overshoot can be read")
    sign = math.copysign(1.0, centre)
    peak = float(np.max(sign * window))
    return max(0.0, peak - abs(centre)) / abs(centre)


def window_start(events: Sequence[Event], index: int, t_first: float) -> float:
    """Start of event index's peak window: the latest other T_CENTRE at or before its T_REF."""
    own = events[index]
    earlier = [e.t_centre for n, e in enumerate(events) if n != index and e.t_centre <= own.t_ref]
    return max(earlier, default=t_first)


def averaged(time, value, events: list[Event], period: float):
    """VREF's running mean over one period, and the events moved onto its span."""
    t, v = waveform(time, value)
    mean_t, mean_v = running_mean(t, v, period)
    start, stop = float(mean_t[0]), float(mean_t[-1])
    moved = []
    for event in events:
        if event.t_ref < start:
            raise MeasureError(f"{event.where}: T_REF {event.t_ref:.9g} s lies within half a "
                               f"period of the waveform's start; the mean starts at {start:.9g} s")
        ends = [_on_waveform(t, instant, what) for instant, what in
                ((event.t_end, "T_END"), (event.t_centre, "T_CENTRE"))]
        t_end, t_centre = (min(instant, stop) for instant in ends)
        moved.append(Event(event.t_ref, t_end, t_centre, event.where))
    return mean_t, mean_v, moved


def measure_files(wave_path: str, event_path: str, column: str | None = None,
                  band: float = 0.01, alive: tuple[float, float] | None = None,
                  period: float | None = None) -> list[tuple[float, float]]:
    """(settle time in seconds, overshoot as a fraction) of each event in event_path, in file order."""
    table = read_wrdata(wave_path)
    name, v = table.column(column)
    events, listed = read_events_and_period(event_path)
    period = resolve_period(period, listed, event_path)
    t = table.scale
    if period is not None:
        try:
            t, v, events = averaged(t, v, events, period)
        except MeasureError as exc:
            raise MeasureError(f"{wave_path}: {name}: {exc}") from None
    results = []
    for n, event in enumerate(events, start=1):
        try:
            settle = settle_time(t, v, event.t_ref, event.t_end, event.t_centre, band, alive)
            start = window_start(events, n - 1, float(t[0]))
            peak = overshoot(t, v, start, event.t_end, event.t_centre)
        except MeasureError as exc:
            raise MeasureError(f"{wave_path}: {name}: event {n} ({event.where}): {exc}") from None
        results.append((settle, peak))
    return results


def _parser() -> Parser:
    parser = Parser(prog="python3 -m gamlow_measure.settle",
                    description="Settle time of VREF after each event in EVENTFILE.")
    parser.add_argument("wavefile", help="wrdata transient: time, then vectors")
    parser.add_argument("eventfile", help="lines 'event = T_REF T_END T_CENTRE' (s)")
    parser.add_argument("--column", default=None, help="vector to use (default: the second column)")
    parser.add_argument("--band", type=float, default=0.01, help="relative half-width of the band")
    parser.add_argument("--alive", nargs=2, type=float, default=None, metavar=("LO", "HI"),
                        help="the band centre must lie in LO..HI volts")
    parser.add_argument("--period", type=float, default=None,
                        help="chopping period (s): measure the mean over each period")
    return parser


def _compute(args) -> list[tuple[str, float]]:
    alive = tuple(args.alive) if args.alive is not None else None
    results = measure_files(args.wavefile, args.eventfile, args.column, args.band, alive,
                            args.period)
    times = [settle for settle, _ in results]
    peaks = [peak for _, peak in results]
    figures = [("settle_time", max(times) * 1e6)]
    figures += [(f"settle_time_{n}", t * 1e6) for n, t in enumerate(times, start=1)]
    figures += [("overshoot_pct", max(peaks) * 100)]
    figures += [(f"overshoot_pct_{n}", p * 100) for n, p in enumerate(peaks, start=1)]
    return figures


def main(argv: Sequence[str] | None = None) -> int:
    return run_cli(_parser(), _compute, argv)


if __name__ == "__main__":
    sys.exit(main())
