"""The whole reference on a steady supply, as the chopped command benches place it."""

from __future__ import annotations

from pathlib import Path

PHASES = ("in_straight", "in_cross", "out_straight", "out_cross")
PHASE_LEVELS = {"straight": (1, 0, 1, 0), "cross": (0, 1, 0, 1)}

CIRCUIT = """\
.include {header}
.include {netlist}
* node shunts and 100 iterations a time point, as in the startup bench
.option rshunt=1e12 gmin=1e-11 itl4=100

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


def held(header: Path, netlist: Path, vdd: float, chop: bool, code_bits=(0,) * 6) -> str:
    """The reference with CLK held low and CHOP high or low."""
    text = HELD.format(level="high" if chop else "low", chop=vdd if chop else 0.0)
    return CIRCUIT.format(header=header, netlist=netlist, vdd=vdd, trim_pins=trim_pins(code_bits, vdd),
                          chop=text)


def running(header: Path, netlist: Path, vdd: float, f_clk: float, code_bits=(0,) * 6) -> str:
    chop = RUNNING.format(f_clk=f_clk, vdd=vdd, half=0.5 / f_clk - 5e-9, period=1 / f_clk)
    return CIRCUIT.format(header=header, netlist=netlist, vdd=vdd, trim_pins=trim_pins(code_bits, vdd),
                          chop=chop)


def phase_check(levels: dict[str, float], position: str, vdd: float) -> None:
    """Every phase line must stand within 10% of the rail that its position gives it."""
    for net, wanted in zip(PHASES, PHASE_LEVELS[position]):
        if net not in levels:
            raise CircuitError(f"no reading of phase line {net}")
        if abs(levels[net] / vdd - wanted) > 0.1:
            raise CircuitError(f"{position} position: {net} at {levels[net]:.3g} V, "
                               f"expected {'VDD' if wanted else 'VSS'}")

