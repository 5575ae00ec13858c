"""The model's parameters, read from the block benches' wrdata files.

Every reader is strict: a missing file, a missing column, a row that is not
all numbers or an operating point that is not the one the bench set up (loop
open, leg 2 off its target, offset out of range) raises BlockError.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from gamlow_measure.common import MeasureError, read_wrdata
from gamlow_model.equations import LN32, Core, Errors, ModelError, thermal_voltage

PROBE_CURRENT = 100e-9      # A into the probe core's VREF, Q3 off
LOOP_TOLERANCE = 1e-3       # V between na and nb in the core bench
LEG_TOLERANCE = 1e-3        # relative, leg 2 against the unit current
OFFSET_LIMIT = 0.1          # V, anything larger is a stuck servo
GRID_TOLERANCE = 1e-9       # relative, between two noise runs' frequencies
TRIM_LINEARITY = 0.05       # relative, code 0's step against the string's mean step
TAP_LEAKAGE = 1e-6          # V, code -32's tap below the string's bottom through off switches

CORE_COLUMNS = ("iu_ua", "na", "nb", "vref", "n2", "n3", "b3", "probe_n3", "probe_b3")
CORE_VECTORS = ("v(xloop.iu)", "v(na)", "v(nb)", "v(vref)", "v(xloop.xcore.n2)",
                "v(xloop.xcore.n3)", "v(xloop.xcore.b3)", "v(xprobe.n3)", "v(xprobe.b3)")
LOOP_COLUMNS = ("offset", "leg1", "leg2", "leg3", "gate", "casc")
LOOP_VECTORS = tuple(f"v(xblocks.{name})" for name in LOOP_COLUMNS)


class BlockError(Exception):
    """A block result that is missing, garbled or not at its operating point."""


def columns(path: str, vectors: tuple[str, ...]) -> tuple[np.ndarray, list[np.ndarray]]:
    """The scale and the named vectors of a wrdata file."""
    try:
        table = read_wrdata(path)
        return table.scale, [table.column(vector)[1] for vector in vectors]
    except MeasureError as exc:
        raise BlockError(str(exc)) from None


def core_at(temp_c: float, iu_ua: float, na: float, nb: float, vref: float, n2: float,
            n3: float, b3: float, probe_n3: float, probe_b3: float) -> Core:
    """Core parameters from the unit current and node voltages at one temperature."""
    where = f"core at {temp_c:g} C"
    iu = iu_ua * 1e-6
    if not iu > 0:
        raise BlockError(f"{where}: unit current {iu_ua:g} uA is not positive")
    if abs(na - nb) > LOOP_TOLERANCE:
        raise BlockError(f"{where}: na - nb is {1e3 * (na - nb):.3g} mV; the ideal loop is open")
    if not 0 < probe_b3 < probe_n3:
        raise BlockError(f"{where}: probe voltages n3 {probe_n3:g} V, b3 {probe_b3:g} V out of order")

    ra = (probe_n3 - probe_b3) / PROBE_CURRENT
    rb = probe_b3 / PROBE_CURRENT
    i_ra = (n3 - b3) / ra
    ic3 = iu - i_ra
    ib3 = i_ra - b3 / rb
    if not (ic3 > 0 and ib3 > 0):
        raise BlockError(f"{where}: Q3 collector {ic3:g} A, base {ib3:g} A; not forward active")
    eta = (na - n2) / (thermal_voltage(temp_c) * LN32)
    r1 = (nb - n2) / iu
    r2 = (vref - n3) / iu
    if not (eta > 0 and r1 > 0 and r2 > 0):
        raise BlockError(f"{where}: eta {eta:g}, R1 {r1:g}, R2 {r2:g} must be positive")
    return Core(temp_c=temp_c, iu=iu, vbe3=b3, eta=eta, r1=r1, r2=r2, ra=ra, rb=rb,
                beta=ic3 / ib3)


def core_nodes(path: str) -> list[dict[str, float]]:
    """Each row of a core bench result: temperature, unit current (uA) and node voltages."""
    temps, values = columns(path, CORE_VECTORS)
    return [{"temp_c": float(t), **{name: float(v[row]) for name, v in zip(CORE_COLUMNS, values)}}
            for row, t in enumerate(temps)]


def read_cores(path: str) -> list[Core]:
    """Cores in rising temperature, whichever way the bench swept."""
    return sorted((core_at(**row) for row in core_nodes(path)), key=lambda core: core.temp_c)


@dataclass(frozen=True)
class Loop:
    """Amplifier and mirror at one temperature (currents in A)."""

    temp_c: float
    offset: float
    legs: tuple[float, float, float]
    gate: float

    @property
    def errors(self) -> Errors:
        leg1, leg2, leg3 = self.legs
        return Errors(e1=leg1 / (4 * leg2) - 1, e3=leg3 / leg2 - 1, offset=self.offset)


def loop_at(temp_c: float, offset: float, leg1_ua: float, leg2_ua: float, leg3_ua: float,
            gate: float, iu_target: float | None = None) -> Loop:
    where = f"amplifier and mirror at {temp_c:g} C"
    if abs(offset) > OFFSET_LIMIT:
        raise BlockError(f"{where}: offset {offset:g} V; the servo is stuck")
    if not min(leg1_ua, leg2_ua, leg3_ua) > 0:
        raise BlockError(f"{where}: leg currents {leg1_ua:g}, {leg2_ua:g}, {leg3_ua:g} uA")
    if iu_target is not None and abs(leg2_ua * 1e-6 / iu_target - 1) > LEG_TOLERANCE:
        raise BlockError(f"{where}: leg 2 carries {leg2_ua:g} uA against "
                         f"{iu_target * 1e6:g} uA; the gate loop is open")
    return Loop(temp_c=temp_c, offset=offset,
                legs=(leg1_ua * 1e-6, leg2_ua * 1e-6, leg3_ua * 1e-6), gate=gate)


def read_loops(path: str, cores: list[Core]) -> list[Loop]:
    """One Loop a row, each checked against the core at the same temperature."""
    temps, values = columns(path, LOOP_VECTORS)
    if len(temps) != len(cores):
        raise BlockError(f"{path}: {len(temps)} rows against {len(cores)} core rows")
    loops = []
    for row, (temp, core) in enumerate(zip(temps, cores)):
        if abs(temp - core.temp_c) > 1e-6:
            raise BlockError(f"{path}: row at {temp:g} C against the core's {core.temp_c:g} C")
        offset, leg1, leg2, leg3, gate, _ = (float(v[row]) for v in values)
        loops.append(loop_at(float(temp), offset, leg1, leg2, leg3, gate, core.iu))
    return loops


def read_spectrum(path: str, vector: str, freq: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray]:
    """A noise density, optionally checked to lie on the grid ``freq``."""
    scale, (density,) = columns(path, (vector,))
    if not np.all(density > 0):
        raise BlockError(f"{path}: noise density not positive everywhere")
    if freq is not None and (scale.shape != freq.shape
                             or np.max(np.abs(scale / freq - 1)) > GRID_TOLERANCE):
        raise BlockError(f"{path}: frequencies differ from the other noise runs")
    return scale, density


def read_spectrum_from(path: str, vector: str, freq: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """A noise density over a sweep that starts on the grid ``freq`` and may run beyond it."""
    scale, (density,) = columns(path, (vector,))
    if not np.all(density > 0):
        raise BlockError(f"{path}: noise density not positive everywhere")
    if scale.size < freq.size or np.max(np.abs(scale[:freq.size] / freq - 1)) > GRID_TOLERANCE:
        raise BlockError(f"{path}: frequencies do not start on the other noise runs' grid")
    return scale, density


def reference_figures(log_text: str, path: str) -> tuple[float, float]:
    """vref_op and loop_error_mv echoed by the whole reference's noise deck."""
    found: dict[str, float] = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in ("vref_op", "loop_error_mv"):
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise BlockError(f"{path}: cannot read {line.strip()!r}") from None
    for name in ("vref_op", "loop_error_mv"):
        if name not in found or not math.isfinite(found[name]):
            raise BlockError(f"{path}: no {name} line")
    return found["vref_op"], found["loop_error_mv"]



def core_sample(core: Core, path: str) -> Core:
    """One mismatch sample of the core, fed the nominal leg currents.

    Its own VBE1 - VBE2, R1 and R2 replace the nominal ones. Q3's base gives
    its VBE, and the VBE multiplier's voltage (n3) gives its own Ra/Rb, with
    Rb's current and Q3's base current taken as nominal.
    """
    names = ("na", "nb", "vref", "n2", "n3", "b3")
    _, values = columns(path, ("v(na)", "v(nb)", "v(vref)", "v(xcore.n2)", "v(xcore.n3)",
                               "v(xcore.b3)"))
    if len(values[0]) != 1:
        raise BlockError(f"{path}: {len(values[0])} rows; expected one operating point")
    node = {name: float(v[0]) for name, v in zip(names, values)}
    eta = (node["na"] - node["n2"]) / (core.vt * LN32)
    r1 = (node["nb"] - node["n2"]) / core.iu
    r2 = (node["vref"] - node["n3"]) / core.iu
    if not (eta > 0 and r1 > 0 and r2 > 0):
        raise BlockError(f"{path}: eta {eta:g}, R1 {r1:g}, R2 {r2:g} must be positive")
    ratio = (node["n3"] - node["b3"]) / (node["b3"] + core.rb * core.ic3 / core.beta)
    if not ratio > 0:
        raise BlockError(f"{path}: n3 {node['n3']:g} V is not above b3 {node['b3']:g} V")
    return replace(core, eta=eta, r1=r1, r2=r2, ra=ratio * core.rb, vbe3=node["b3"])


def string_ends(path: str, rows: int) -> tuple[np.ndarray, np.ndarray]:
    """The trim string's top (leg 3's drain) and bottom (R2's head) over a core
    bench's rows."""
    _, (top, bottom) = columns(path, ("v(top)", "v(xloop.r2)"))
    if len(top) != rows:
        raise BlockError(f"{path}: {len(top)} rows against the core's {rows}")
    if not np.all(top > bottom):
        raise BlockError(f"{path}: the string's top is not above its bottom")
    return top, bottom


def trim_segment(path: str, iu: float) -> float:
    """Resistance of one code step, from the string at codes -32, 0 and +31.

    The taps must rise with the code, and code 0 must lie near the middle, or
    the tree does not select what its code says."""
    _, values = columns(path, ("v(tap_low)", "v(tap_mid)", "v(tap_high)", "v(bottom)"))
    if len(values[0]) != 1:
        raise BlockError(f"{path}: {len(values[0])} rows; expected one operating point")
    low, mid, high, bottom = (float(v[0]) for v in values)
    if not bottom - TAP_LEAKAGE <= low < mid < high:
        raise BlockError(f"{path}: taps {low:g}, {mid:g}, {high:g} V over {bottom:g} V "
                         "do not rise with the code")
    rseg = (high - low) / (63 * iu)
    middle = (mid - low) / (32 * iu)
    if abs(middle / rseg - 1) > TRIM_LINEARITY:
        raise BlockError(f"{path}: code 0 lies {middle / rseg:.4f} steps a code from code -32")
    return rseg
