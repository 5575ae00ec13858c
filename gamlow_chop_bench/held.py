"""A stopped clock in either chopper position, for operating points and sweeps.

The clock cell's divider is bistable, and ngspice's operating point, which
falls back to gmin stepping on the whole reference, lands it in whichever
state the stepping happens to reach. A deck for one position therefore sets
the divider's nodes to that state and finds its operating point by ngspice's
transient method alone (optran with no plain iteration, gmin or source
stepping), which starts from those levels and keeps the state. Every reading
is checked for where the phase lines stand.
"""

from __future__ import annotations

import re
from pathlib import Path

from gamlow_chop_bench.circuit import PHASES, CircuitError
from gamlow_model import powerup

# The divider's nodes at each position, as shares of VDD
DIVIDER = {"straight": {"s1": 0, "s2": 1, "d": 0, "m1": 0, "m2": 1},
           "cross": {"s1": 1, "s2": 0, "d": 1, "m1": 1, "m2": 0}}
# The buffered CHOP and enable and the gated clock with CLK low, set too:
# starting low, either would reset the divider to straight during the
# pseudo-transient
HELD_HIGH = {"chop_on": 1, "chop_b": 0, "g": 1, "ck": 0, "ckb": 1}
ENABLE = {"xdut.on": 1, "xdut.off": 0}
# Operating point by a 20 us pseudo-transient from the levels set, and nothing
# else; with 100 ns steps the divider flipped to straight for some decks
OPTRAN = "optran 0 0 0 20n 20u 0"
WRITE = "set filetype=ascii\nwrite {name} all"


def clock_prefix(netlist: str) -> str:
    """How a deck that places gamlow as xdut names the clock cell's nets:
    xdut.xclock.s1 in the schematic, xdut.xclock_s1 in the flat extraction."""
    body = re.search(r"^\s*\.subckt\s+gamlow\s.*?^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not body:
        raise CircuitError("netlist has no subcircuit gamlow")
    if re.search(r"^\s*xclock\s.*\bgamlow_clock\s*$", body.group(0), re.I | re.M):
        return "xdut.xclock."
    return "xdut.xclock_"


def divider_nodeset(netlist: str, position: str, vdd: float) -> str:
    if position not in DIVIDER:
        raise CircuitError(f"no chopper position {position!r}")
    prefix = clock_prefix(netlist)
    shares = {prefix + net: share for net, share in {**DIVIDER[position], **HELD_HIGH}.items()}
    shares.update(ENABLE)
    levels = " ".join(f"v({node})={share * vdd:g}" for node, share in shares.items())
    return f".nodeset {levels}\n"


def read_rawfile(path: Path) -> dict[str, float]:
    """Node voltages of one operating point from an ASCII rawfile, by node name."""
    try:
        names, numbers = powerup.read_rawfile(path)
        if len(numbers) != len(names) + 1:
            raise CircuitError(f"{path}: {len(numbers) - 1} values for {len(names)} variables; one point expected")
        return powerup.node_voltages(names, numbers[1:], path)
    except powerup.PowerUpError as exc:
        raise CircuitError(str(exc)) from None


def phase_levels(levels: dict[str, float], prefix: str = "xdut.") -> dict[str, float]:
    """The four phase lines of the placed reference."""
    missing = [net for net in PHASES if prefix + net not in levels]
    if missing:
        raise CircuitError(f"the operating point has no phase line {' '.join(missing)}")
    return {net: levels[prefix + net] for net in PHASES}
