"""Reading the trim bench's operating points and sweeps, choosing codes and making its figures."""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from gamlow_measure.common import MeasureError, read_wrdata

TAPS = 64
MIDDLE = 32                # tap of code 000000
LOOP_LIMIT_MV = 1.0        # |na - nb| of a running reference
VREF_ALIVE = 0.5           # V
SWEEP_ENDS = (85.0, -40.0)  # C
PIN_MATCH = 1e-4           # V between the pin and the tap it reads
STEP_GUESS = 1.4e-3        # V a tap, for starting guesses only
# The amplifier's bias and inner nodes at 3.3 V, where every operating point of
# the bench is found: casc, nbias, pbias, the tail, n1 and o1 (the loop bench's
# guesses at 3.3 V, read from the flat extraction's operating point)
AMP_GUESS = (("casc", 1.82), ("nbias", 0.88), ("pbias", 2.27), ("tail", 1.62), ("n1", 0.87), ("o1", 0.87))
PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
CODE_HOLD = 2e-6           # s each code is held in the code sweep, read at its end


class TrimError(Exception):
    """A reading or a result the trim bench must not go on from."""


@dataclass(frozen=True)
class Nodes:
    """The node names of the taps, the string's top, VREF and the amplifier inputs in a bench deck."""

    taps: tuple[str, ...]
    vref: str = "vref"
    na: str = "xdut.na"
    nb: str = "xdut.nb"
    top: str = "xdut.rtop"
    amp: str = "xdut.xamp."


@dataclass(frozen=True)
class Sample:
    """One mismatch sample: its taps at 27 C and 3.3 V, the code chosen, and the trimmed sweep."""

    taps: np.ndarray
    code: int
    confirmed: float
    temps: np.ndarray
    vref: np.ndarray


@dataclass(frozen=True)
class Codes:
    """VREF at every code, -32 to 31, on the die without mismatch.

    tree holds, for each code, the index of the tap whose voltage the pin reads,
    and vref that tap's voltage at the operating point."""

    vref: np.ndarray
    tree: np.ndarray


def tap_nodes(netlist: str) -> Nodes:
    """Tap node names in a deck that places gamlow as xdut, from the netlist it includes.

    The schematic keeps the trim cell as a subcircuit (xdut.xtrim.t12); the flat
    extraction names the same nets xtrim_t12 inside gamlow. Tap 0 is the top's r2,
    and rtop, above the last segment, takes a starting guess."""
    body = subcircuit(netlist, "gamlow")
    if re.search(r"^\s*x\S*\s.*\bgamlow_trim\s*$", body, re.I | re.M):
        trim = subcircuit(netlist, "gamlow_trim")
        tokens = set(trim.lower().split())
        missing = [f"t{i}" for i in range(1, TAPS) if f"t{i}" not in tokens]
        prefix, amp = "xdut.xtrim.t", "xdut.xamp."
    else:
        tokens = set(body.lower().split())
        missing = [f"xtrim_t{i}" for i in range(1, TAPS) if f"xtrim_t{i}" not in tokens]
        prefix, amp = "xdut.xtrim_t", "xdut.xamp_"
    top = set(body.lower().split())
    missing = [net for net in ("r2", "rtop") if net not in top] + missing
    if missing:
        shown = " ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise TrimError(f"netlist has no tap net {shown} ({len(missing)} missing)")
    return Nodes(taps=("xdut.r2",) + tuple(f"{prefix}{i}" for i in range(1, TAPS)), amp=amp)


def subcircuit(netlist: str, name: str) -> str:
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not match:
        raise TrimError(f"netlist has no subcircuit {name}")
    return match.group(0)


def value(table, name: str) -> np.ndarray:
    """One vector of a wrdata table by its name as ngspice writes it, v(node)."""
    wanted = f"v({name})".lower()
    found = [index for index, column in enumerate(table.names) if column.lower() == wanted]
    if len(found) != 1:
        raise TrimError(f"{table.path}: no column {wanted}")
    return table.data[:, found[0]]


def read(path: str):
    try:
        return read_wrdata(path)
    except MeasureError as exc:
        raise TrimError(str(exc)) from None


def check_running(path: str, vref: np.ndarray, na: np.ndarray, nb: np.ndarray) -> None:
    """Every point must be a running reference with its loop closed."""
    error_mv = 1e3 * np.abs(na - nb)
    if np.max(error_mv) >= LOOP_LIMIT_MV or np.min(vref) <= VREF_ALIVE:
        worst = int(np.argmax(error_mv))
        raise TrimError(f"{path}: reference not running (na - nb {error_mv[worst]:.3g} mV, "
                        f"VREF {vref[worst]:.4g} V at row {worst + 1})")


def read_taps(path: str, nodes: Nodes) -> np.ndarray:
    """Tap voltages from the operating point at 27 C and 3.3 V with code 000000."""
    table = read(path)
    if len(table.data) != 1:
        raise TrimError(f"{path}: {len(table.data)} rows, one operating point expected")
    check_running(path, value(table, nodes.vref), value(table, nodes.na), value(table, nodes.nb))
    taps = np.array([value(table, tap)[0] for tap in nodes.taps])
    middle = value(table, nodes.vref)[0]
    if abs(taps[MIDDLE] - middle) > 1e-4:
        raise TrimError(f"{path}: VREF {middle:.6f} V at code 0 is not tap {MIDDLE} ({taps[MIDDLE]:.6f} V)")
    return taps


def read_confirm(path: str, nodes: Nodes) -> float:
    """VREF at the pin from the second operating point, with the chosen code."""
    table = read(path)
    if len(table.data) != 1:
        raise TrimError(f"{path}: {len(table.data)} rows, one operating point expected")
    vref = value(table, nodes.vref)
    check_running(path, vref, value(table, nodes.na), value(table, nodes.nb))
    return float(vref[0])


def read_sweep(paths: list[str], nodes: Nodes, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """The trimmed VREF over temperature at the corner's supply, from sweeps
    that must run throughout and together reach both ends of the range. Points
    where the supply still ramps towards the corner's are left out."""
    temps, vref = [], []
    for path in paths:
        table = read(path)
        values = value(table, nodes.vref)
        check_running(path, values, value(table, nodes.na), value(table, nodes.nb))
        at_corner = np.abs(value(table, "sup") - vdd) < 1e-6
        temps.append(table.scale[at_corner])
        vref.append(values[at_corner])
    temps, vref = np.concatenate(temps), np.concatenate(vref)
    if not len(temps) or max(temps) < SWEEP_ENDS[0] - 1e-6 or min(temps) > SWEEP_ENDS[1] + 1e-6:
        shown = f"{min(temps):g} to {max(temps):g} C" if len(temps) else "nothing"
        raise TrimError(f"{' and '.join(paths)}: sweeps cover {shown} at {vdd:g} V")
    # both sweeps start at 25 C, and at a corner of 3.3 V their ramp points
    # count too: each temperature once, the mean where both reach it
    grid = np.round(temps, 6)
    unique, where = np.unique(grid, return_inverse=True)
    return unique, np.bincount(where, weights=vref) / np.bincount(where)


def read_codes(path: str, nodes: Nodes, vdd: float) -> Codes:
    """The tap that each code reaches at the pin, from the code sweep.

    The sweep holds code -32 from the start and each later code for CODE_HOLD,
    and is read at the end of each hold. Every reading must come from a running
    reference with its loop closed and carry its code's bits on the pins, and the
    pin must read one of the string's taps at that instant. A code's VREF is its
    tap's voltage at the operating point the sweep starts from, so the string's
    kicks at each code change leave it out."""
    table = read(path)
    times = table.scale
    if len(times) != TAPS + 1 or np.max(np.abs(times - CODE_HOLD * np.arange(TAPS + 1))) > 1e-3 * CODE_HOLD:
        raise TrimError(f"{path}: {len(times)} readings to {times[-1]:.3g} s, "
                        f"{TAPS + 1} every {CODE_HOLD:g} s expected")
    codes = np.arange(-MIDDLE, MIDDLE)
    vref = value(table, nodes.vref)[1:]
    check_running(path, vref, value(table, nodes.na)[1:], value(table, nodes.nb)[1:])

    levels = np.column_stack([value(table, pin)[1:] for pin in PINS]) / vdd
    wanted = np.array([bits(int(code)) for code in codes])
    wrong = np.abs(levels - wanted) > 0.1
    if np.any(wrong):
        row = int(np.argmax(np.any(wrong, axis=1)))
        raise TrimError(f"{path}: pins at code {codes[row]} read {np.round(levels[row], 2).tolist()} of VDD")

    taps = np.column_stack([value(table, tap)[1:] for tap in nodes.taps])
    tree = np.argmin(np.abs(taps - vref[:, None]), axis=1)
    miss = np.abs(taps[np.arange(TAPS), tree] - vref)
    if np.max(miss) > PIN_MATCH:
        row = int(np.argmax(miss))
        raise TrimError(f"{path}: VREF {vref[row]:.6f} V at code {codes[row]} is no tap's voltage")
    if tree[MIDDLE] != MIDDLE:
        raise TrimError(f"{path}: code 0 reads tap {tree[MIDDLE]}, not tap {MIDDLE}")
    settled = np.array([value(table, tap)[0] for tap in nodes.taps])
    return Codes(vref=settled[tree], tree=tree)


def nearest_code(taps: np.ndarray, vtrim: float, tree: np.ndarray | None = None) -> int:
    """The code whose VREF lies nearest vtrim, each code reading its tap through tree."""
    reached = taps if tree is None else taps[tree]
    return int(np.argmin(np.abs(reached - vtrim))) - MIDDLE


def confirm(taps: np.ndarray, code: int, vref: float, tree: np.ndarray | None = None,
            tolerance: float = PIN_MATCH) -> None:
    """The pin must read the tap that the code selects."""
    tap = code + MIDDLE if tree is None else int(tree[code + MIDDLE])
    expected = taps[tap]
    if abs(vref - expected) > tolerance:
        raise TrimError(f"code {code}: VREF {vref:.6f} V at the pin, but its tap read {expected:.6f} V")


def bits(code: int) -> list[int]:
    """TRIM5..TRIM0 of a code, two's complement."""
    if not -MIDDLE <= code < MIDDLE:
        raise TrimError(f"code {code} is outside -32 to 31")
    word = code % TAPS
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


def nominal_taps(vtrim: float) -> np.ndarray:
    return vtrim + STEP_GUESS * (np.arange(TAPS) - MIDDLE)


def start_guess(nodes: Nodes, taps: np.ndarray, code: int) -> list[tuple[str, float]]:
    """Node voltages to start an operating point from: both ends of the string, VREF at the code's tap,
    and the amplifier's bias and inner nodes."""
    amp = [(f"xdut.{name}" if name in ("casc", "nbias") else nodes.amp + name, volts) for name, volts in AMP_GUESS]
    return [(nodes.taps[0], taps[0]), (nodes.top, 2 * taps[-1] - taps[-2]), (nodes.vref, taps[code + MIDDLE])] + amp


def summary(samples: list[Sample], codes: Codes, vtrim: float) -> list[tuple[str, float]]:
    """Figures over all samples, each worst case taken over the samples.

    Steps are those of every sample's string and those at the pin of the die
    without mismatch, code after code."""
    if not samples:
        raise TrimError("no samples")
    steps = [np.diff(sample.taps) for sample in samples] + [np.diff(codes.vref)]
    middle = [sample.taps[MIDDLE] for sample in samples]
    low = [100 * (sample.taps[0] / m - 1) for sample, m in zip(samples, middle)]
    high = [100 * (sample.taps[-1] / m - 1) for sample, m in zip(samples, middle)]
    errors = [100 * np.max(np.abs(sample.vref - vtrim)) / vtrim for sample in samples]
    chosen = [sample.code for sample in samples]
    return [
        ("trimmed_error_pct", max(errors)),
        ("step_max_pct", 100 * max(np.max(np.abs(step)) for step in steps) / vtrim),
        ("range_low_pct", max(low)),
        ("range_down_pct", -max(low)),
        ("range_high_pct", min(high)),
        ("nonmonotonic_steps", float(sum(int(np.sum(step <= 0)) for step in steps))),
        ("vtrim", vtrim),
        ("code_min", float(min(chosen))),
        ("code_max", float(max(chosen))),
        ("vref_code0_mean", float(np.mean(middle))),
        ("vref_code0_nominal", float(codes.vref[MIDDLE])),
    ]


def read_chopped(path: str, nodes: Nodes, start: float, stop: float, period: float) -> float:
    """Mean VREF at the pin over the whole chopping periods from start to stop."""
    # imported here: the measure module is shared with the chopped ripple bench
    from gamlow_measure.ripple import ripple as ripple_over_periods

    table = read(path)
    try:
        return ripple_over_periods(table.scale, value(table, nodes.vref), start, stop, period).mean
    except MeasureError as exc:
        raise TrimError(f"{path}: {exc}") from None
