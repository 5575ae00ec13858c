"""Box-method temperature coefficient of VREF, from a DC temperature sweep.

    box_ppm_per_c = (Vmax - Vmin) / (|Vnom| * (Tto - Tfrom)) * 1e6

Vmax and Vmin are taken over the sweep points with Tfrom <= T <= Tto; Vnom is
V at the nominal temperature, by linear interpolation. The sweep must reach
both ends of the range (within 1e-6 C). It may come in either order.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from gamlow_measure.common import (MeasureError, Parser, as_series, read_wrdata,
                                   require_finite, run_cli, sort_by_scale)

TEMP_TOL = 1e-6  # C: how close the sweep must come to each end of the range
MIN_POINTS = 3   # sweep points needed inside the range


@dataclass(frozen=True)
class BoxTempco:
    box_ppm_per_c: float
    vref_min: float
    vref_max: float
    t_at_min: float
    t_at_max: float
    vref_nom: float


def box_tempco(temp: Sequence[float], vref: Sequence[float], t_from: float = -40.0,
               t_to: float = 85.0, t_nom: float = 27.0) -> BoxTempco:
    """Box TC of vref(temp) over [t_from, t_to], normalised to vref(t_nom)."""
    require_finite("range and nominal temperature", t_from, t_to, t_nom)
    if not t_from < t_to:
        raise MeasureError(f"range start {t_from:g} C is not below range end {t_to:g} C")
    temp, vref = as_series(temp, vref, "temperature sweep")
    if temp.size < 2:
        raise MeasureError(f"sweep has {temp.size} point; too few")
    temp, vref = sort_by_scale(temp, vref, "temperature")

    if temp[0] > t_from + TEMP_TOL:
        raise MeasureError(f"sweep starts at {temp[0]:.9g} C, above the range start {t_from:g} C")
    if temp[-1] < t_to - TEMP_TOL:
        raise MeasureError(f"sweep ends at {temp[-1]:.9g} C, below the range end {t_to:g} C")
    inside = (temp >= t_from - TEMP_TOL) & (temp <= t_to + TEMP_TOL)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"only {np.count_nonzero(inside)} sweep points in the range; "
                           f"need {MIN_POINTS}")
    t_in, v_in = temp[inside], vref[inside]
    i_min, i_max = int(np.argmin(v_in)), int(np.argmax(v_in))

    if not temp[0] - TEMP_TOL <= t_nom <= temp[-1] + TEMP_TOL:
        raise MeasureError(f"nominal {t_nom:g} C is outside the sweep "
                           f"{temp[0]:.9g} .. {temp[-1]:.9g} C")
    v_nom = float(np.interp(min(max(t_nom, temp[0]), temp[-1]), temp, vref))
    if v_nom == 0.0:
        raise MeasureError(f"VREF at the nominal {t_nom:g} C is 0 V; no relative figure")

    v_max, v_min = float(v_in[i_max]), float(v_in[i_min])
    box = (v_max - v_min) / (abs(v_nom) * (t_to - t_from)) * 1e6
    return BoxTempco(box_ppm_per_c=box, vref_min=v_min, vref_max=v_max,
                     t_at_min=float(t_in[i_min]), t_at_max=float(t_in[i_max]), vref_nom=v_nom)


def measure_file(path: str, column: str | None = None, t_from: float = -40.0,
                 t_to: float = 85.0, t_nom: float = 27.0) -> BoxTempco:
    table = read_wrdata(path)
    name, vref = table.column(column)
    try:
        return box_tempco(table.scale, vref, t_from, t_to, t_nom)
    except MeasureError as exc:
        raise MeasureError(f"{path}: {name}: {exc}") from None


def _parser() -> Parser:
    parser = Parser(prog="python3 -m gamlow_measure.tempco",
                    description="Box-method temperature coefficient from a DC temperature sweep.")
    parser.add_argument("file", help="wrdata file: temperature, then vectors")
    parser.add_argument("--column", default=None, help="vector to use (default: the second column)")
    parser.add_argument("--from", dest="t_from", type=float, default=-40.0, help="range start, C")
    parser.add_argument("--to", dest="t_to", type=float, default=85.0, help="range end, C")
    parser.add_argument("--nominal", dest="t_nom", type=float, default=27.0, help="nominal, C")
    return parser


def _compute(args) -> list[tuple[str, float]]:
    r = measure_file(args.file, args.column, args.t_from, args.t_to, args.t_nom)
    return [("box_ppm_per_c", r.box_ppm_per_c), ("vref_min", r.vref_min),
            ("vref_max", r.vref_max), ("t_at_min", r.t_at_min), ("t_at_max", r.t_at_max)]


def main(argv: Sequence[str] | None = None) -> int:
    return run_cli(_parser(), _compute, argv)


if __name__ == "__main__":
    sys.exit(main())
