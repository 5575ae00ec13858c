"""The whole reference on a steady supply, as the chopped command benches place it."""

from __future__ import annotations

import re
from pathlib import Path

# Each chopper position is one state of the clock cell's divider: the nets
# given here, as the schematic names them inside gamlow_clock, and the levels
# (share of VDD) that hold it while CLK stands still.
POSITIONS = {"straight": {}, "cross": {}}
PHASES = ("in_straight", "in_cross", "out_straight", "out_cross")
PHASE_LEVELS = {"straight": (1, 0, 1, 0), "cross": (0, 1, 0, 1)}

CIRCUIT = """\
.include {header}
.include {netlist}

Vsup sup 0 {vdd:g}
Rsup sup vdd 10
Ren vdd en 10k
Vtrim trim_src 0 0
{trim_pins}
{chop}
Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 chop clk gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u
"""

HELD = """\
* CHOP {level}, CLK held low, each through 10 kOhm
Vchop chop_src 0 {chop:g}
Rchop chop_src chop 10k
Vclk clk_src 0 0
Rclk clk_src clk 10k"""

RUNNING = """\
* CHOP high through 10 kOhm, CLK at {f_clk:g} Hz, 50% duty, 5 ns edges, through 1 kOhm
Rchop vdd chop 10k
Vclk clk_src 0 pulse(0 {vdd:g} 0 5n 5n {half:g} {period:g})
Rclk clk_src clk 1k"""


class CircuitError(Exception):
    """A netlist the chopped benches cannot place."""


def trim_pins(code_bits: tuple[int, ...] = (0,) * 6, vdd: float = 0.0) -> str:
    if not any(code_bits):
        return "\n".join(f"Rtrim{bit} trim_src trim{bit} 10k" for bit in range(5, -1, -1))
    return "\n".join(f"Vtrim{bit} trim{bit}_src 0 {level * vdd:g}\nRtrim{bit} trim{bit}_src trim{bit} 10k"
                     for bit, level in zip(range(5, -1, -1), code_bits))


def clock_prefix(netlist: str) -> str:
    """How a deck that places gamlow as xdut names the clock cell's inner nets:
    xdut.xclock.q in the schematic, xdut.xclock_q in the flat extraction."""
    body = re.search(r"^\s*\.subckt\s+gamlow\s.*?^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not body:
        raise CircuitError("netlist has no subcircuit gamlow")
    if re.search(r"^\s*xclock\s.*\bgamlow_clock\s*$", body.group(0), re.I | re.M):
        return "xdut.xclock."
    return "xdut.xclock_"


def held(header: Path, netlist: Path, vdd: float, position: str, code_bits=(0,) * 6) -> str:
    """The reference with the choppers held: straight by CHOP low, cross by CHOP
    high with the divider started in its other state."""
    if position not in POSITIONS:
        raise CircuitError(f"no chopper position {position!r}")
    chop = HELD.format(level="low" if position == "straight" else "high",
                       chop=0.0 if position == "straight" else vdd)
    text = CIRCUIT.format(header=header, netlist=netlist, vdd=vdd, trim_pins=trim_pins(code_bits, vdd),
                          chop=chop)
    return text + position_guess(netlist.read_text(encoding="utf-8", errors="replace"), position, vdd)


def running(header: Path, netlist: Path, vdd: float, f_clk: float, code_bits=(0,) * 6) -> str:
    chop = RUNNING.format(f_clk=f_clk, vdd=vdd, half=0.5 / f_clk - 5e-9, period=1 / f_clk)
    return CIRCUIT.format(header=header, netlist=netlist, vdd=vdd, trim_pins=trim_pins(code_bits, vdd),
                          chop=chop)


def position_guess(netlist: str, position: str, vdd: float) -> str:
    if position == "straight":
        return ""
    prefix = clock_prefix(netlist)
    guesses = [f"v({prefix}{net})={level * vdd:g}" for net, level in POSITIONS[position].items()]
    return ".nodeset " + " ".join(guesses) + "\n"


def phase_check(levels: dict[str, float], position: str, vdd: float) -> None:
    """Every phase line must stand within 10% of the rail that its position gives it."""
    for net, wanted in zip(PHASES, PHASE_LEVELS[position]):
        if net not in levels:
            raise CircuitError(f"no reading of phase line {net}")
        if abs(levels[net] / vdd - wanted) > 0.1:
            raise CircuitError(f"{position} position: {net} at {levels[net]:.3g} V, "
                               f"expected {'VDD' if wanted else 'VSS'}")
