"""Trim bench: each mismatch sample trimmed at 27 C and 3.3 V, then swept over temperature.

Run by signoff as a command bench with the corner's header and the reference's
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each sample runs two decks in
its own folder under $SIGNOFF_DIR: the taps at code 000000, then the chosen
code's confirmation and temperature sweeps. One more deck, in nominal/, steps
the code through its range at the pin of the die without mismatch. Exits 1 on
any failure.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gamlow_chop_bench import circuit as chopper
from gamlow_chop_bench import held as held_position
from gamlow_model.bench import RETRIED, DeckError, mismatch_header, run_deck_retried
from gamlow_trim_bench.figures import (CODE_HOLD, MIDDLE, PINS, TAPS, Codes, Nodes, Sample, TrimError, bits, check_running,
                                       confirm, nearest_code, nominal_taps, read_codes, read_confirm, read_sweep,
                                       read_chopped, read_taps, start_guess, summary, tap_nodes)

# Trim target. At tt the curves of codes -2 and -1, at 1.1625 and 1.1640 V at
# 27 C, vary least over -40 to 85 C of the codes -4 to 4, and of the targets
# 1.1630, 1.1635 and 1.1645 V this one gave the smallest worst trimmed error
# over tt, slow and fast (design notes).
VTRIM = 1.1635

SAMPLES = 30
WORKERS = 2
TRIM_TEMP = 27.0
TRIM_VDD = 3.3

# Chopped trim: both held positions, then one chopped transient at CLK 4 MHz
# on the first sample, whose mean over whole chopping periods after
# CHOP_SETTLE is read against the mean of the two positions
CHOP_CONFIRMED = 1
CROSS_TEMPS = (-40.0, 25.0, 85.0)  # C, on the straight sweeps' grid
CHOP_CLK = 4e6
CHOP_SETTLE = 10e-6
CHOP_WINDOW = 5e-6

CIRCUIT = """\
.include {header}
.include {netlist}
* node shunts and 100 iterations a time point, as in the startup bench
.option rshunt=1e12 gmin=1e-11 itl4=100

{supply}
Rsup sup vdd 10
Ren vdd en 10k
{pins}
{chop}
Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 chop clk gamlow
{fixed}
{guess}
{position}* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u
"""

FIXED_GUESS = ".nodeset v(xdut.on)={vdd} v(xdut.off)=0 v(xdut.gate)={gate} v(xdut.na)=0.75 v(xdut.nb)=0.75"

HELD_PINS = "\n".join(f"V{pin} {pin}_src 0 0\nR{pin} {pin}_src {pin} 10k" for pin in PINS)

# The temperature sweeps run out from 25 C to each end at the corner's supply,
# each point from the last. A sweep that had to find its first point at the
# corner's supply failed for some samples at slow on the extraction, from
# 85 C and from 25 C alike, while every start at 3.3 V has held. So each sweep
# starts 7.5 C inside 25 C at 3.3 V and takes the supply to the corner's in its
# first three steps, through temper. ramp picks the side that ramps, and its
# 1000 holds 3.3 V for the operating point at 27 C.
RAMP = 7.5
RAMPED_SUPPLY = """\
Vramp ramp 0 1000
Bsup sup 0 v={vdd:g}+({rise:g})*min(max(v(ramp)*(temper-25)/{ramp:g}, 0), 1)"""



def swept_pins(vdd: float) -> str:
    """TRIM pins through the codes -32 to 31, each held for CODE_HOLD with 10 ns edges."""
    lines = []
    for index, pin in enumerate(PINS):
        points = [(0.0, bits(-MIDDLE)[index])]
        for step in range(1, TAPS):
            before, after = bits(step - MIDDLE - 1)[index], bits(step - MIDDLE)[index]
            if before != after:
                edge = (step + 0.2) * CODE_HOLD
                points += [(edge, before), (edge + 10e-9, after)]
        pwl = " ".join(f"{time:.6g} {vdd * level:g}" for time, level in points)
        lines.append(f"V{pin} {pin}_src 0 pwl({pwl})\nR{pin} {pin}_src {pin} 10k")
    return "\n".join(lines)


def mode_pins(position: str) -> str:
    """CHOP and CLK, each through 10 kOhm: the straight position by CHOP low, the
    cross one by CHOP high with CLK held low and the divider in its other state."""
    level = 0 if position == "straight" else 1
    return (f"* CHOP {'low' if position == 'straight' else 'high'}, CLK held low\n"
            f"Bchop chop_src 0 v=v(sup)*{level}\nRchop chop_src chop 10k\n"
            "Vclk clk_src 0 0\nRclk clk_src clk 10k")


def hold(position: str) -> str:
    """The operating point method that keeps a stopped divider where it was set."""
    return held_position.OPTRAN if position == "cross" else ""


def circuit(header: Path, netlist: Path, pins: str, guess: list[tuple[str, float]],
            supply: str = f"Vsup sup 0 {TRIM_VDD:g}", position: str = "straight") -> str:
    # Without guesses for the string's ends gmin stepping often met a singular
    # matrix, and with KLU one sample at tt found no operating point at the
    # start of its cold sweep until the amplifier's nodes were guessed too.
    line = ".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in guess) if guess else ""
    held = "" if position == "straight" else held_position.divider_nodeset(
        netlist.read_text(encoding="utf-8", errors="replace"), position, TRIM_VDD)
    return CIRCUIT.format(header=header, netlist=netlist, supply=supply, vdd=TRIM_VDD, gate=TRIM_VDD - 1.3,
                          pins=pins, guess=line, chop=mode_pins(position), position=held,
                          fixed=FIXED_GUESS.format(vdd=TRIM_VDD, gate=TRIM_VDD - 1.3))


def saved(nodes: Nodes, taps: bool, pins: bool = False) -> str:
    names = [nodes.vref, nodes.na, nodes.nb] + (list(PINS) if pins else []) + (list(nodes.taps) if taps else [])
    return " ".join(f"v({name})" for name in names)


def taps_deck(header: Path, netlist: Path, nodes: Nodes) -> str:
    guess = start_guess(nodes, nominal_taps(VTRIM), 0)
    return f"""Gamlow trim: every tap at code 000000, 27 C and 3.3 V
{circuit(header, netlist, HELD_PINS, guess)}
.control
set wr_singlescale
set wr_vecnames
dc temp {TRIM_TEMP:g} {TRIM_TEMP:g} 1
wrdata taps.dat {saved(nodes, True)}
.endc
.end
"""


def codes_deck(header: Path, netlist: Path, nodes: Nodes) -> str:
    # A transient, because a DC sweep of the code needed gmin stepping at most
    # codes at fast on the extraction and found no operating point at one
    guess = start_guess(nodes, nominal_taps(VTRIM), -MIDDLE)
    vectors = saved(nodes, True, pins=True)
    return f"""Gamlow trim: VREF at the pin at every code, 27 C and 3.3 V
{circuit(header, netlist, swept_pins(TRIM_VDD), guess)}
.control
set wr_singlescale
set wr_vecnames
option temp={TRIM_TEMP:g}
save {vectors}
tran {CODE_HOLD:g} {TAPS * CODE_HOLD:g} 0 50n
linearize {vectors}
wrdata codes.dat {vectors}
.endc
.end
"""


def code_pins(code: int) -> str:
    return "\n".join(f"B{pin} {pin}_src 0 v=v(sup)*{level}\nR{pin} {pin}_src {pin} 10k"
                     for pin, level in zip(PINS, bits(code)))


def trim_deck(header: Path, netlist: Path, nodes: Nodes, code: int, vdd: float, taps: np.ndarray) -> str:
    supply = RAMPED_SUPPLY.format(vdd=vdd, rise=TRIM_VDD - vdd, ramp=RAMP)
    guess = start_guess(nodes, taps, code)
    sweep = saved(nodes, False) + " v(sup)"
    return f"""Gamlow trim: code {code} at the pin, then over temperature
{circuit(header, netlist, code_pins(code), guess, supply)}
.control
set wr_singlescale
set wr_vecnames
dc temp {TRIM_TEMP:g} {TRIM_TEMP:g} 1
wrdata confirm.dat {saved(nodes, False)}

alter vramp dc=-1
dc temp {25 - RAMP:g} 85 2.5
wrdata hot.dat {sweep}
alter vramp dc=1
dc temp {25 + RAMP:g} -40 -2.5
wrdata cold.dat {sweep}
.endc
.end
"""


def run_codes(header: Path, netlist: Path, nodes: Nodes, folder: Path) -> Codes:
    run_deck_retried(folder, "codes", codes_deck(header, netlist, nodes))
    return read_codes(str(folder / "codes.dat"), nodes, TRIM_VDD)


def run_taps(index: int, header: Path, netlist: Path, nodes: Nodes, folder: Path) -> tuple[Path, np.ndarray]:
    sample = folder / f"sample_{index}"
    seeded = mismatch_header(header, sample, seed=index)
    run_deck_retried(sample, "taps", taps_deck(seeded, netlist, nodes))
    return seeded, read_taps(str(sample / "taps.dat"), nodes)


def run_trim(index: int, seeded: Path, taps: np.ndarray, codes: Codes, netlist: Path, nodes: Nodes,
             folder: Path, vdd: float) -> Sample:
    sample = folder / f"sample_{index}"
    code = nearest_code(taps, VTRIM, codes.tree)
    run_deck_retried(sample, "trim", trim_deck(seeded, netlist, nodes, code, vdd, taps))
    confirmed = read_confirm(str(sample / "confirm.dat"), nodes)
    confirm(taps, code, confirmed, codes.tree)
    temps, vref = read_sweep([str(sample / "hot.dat"), str(sample / "cold.dat")], nodes, vdd)
    return Sample(taps=taps, code=code, confirmed=confirmed, temps=temps, vref=vref)


def chopped_deck(header: Path, netlist: Path, nodes: Nodes, code: int, taps: np.ndarray) -> str:
    """The trimmed part chopped at 27 C and 3.3 V from its operating point."""
    pins = code_pins(code)
    running = chopper.RUNNING.format(f_clk=CHOP_CLK, vdd=TRIM_VDD, half=0.5 / CHOP_CLK - 5e-9,
                                     period=1 / CHOP_CLK)
    text = circuit(header, netlist, pins, start_guess(nodes, taps, code), position="straight")
    text = text.replace(mode_pins("straight"), running, 1)
    stop = CHOP_SETTLE + CHOP_WINDOW
    return f"""Gamlow trim: code {code} chopped at 27 C and 3.3 V
{text}
* solver and tolerances as in the chopped transient decks
.option sparse reltol=1e-3 rshunt=1e12 gmin=1e-11 itl4=100
.control
set wr_singlescale
set wr_vecnames
option temp={TRIM_TEMP:g}
save v({nodes.vref}) v(sup)
tran 2n {stop:g} 0 5n
linearize v({nodes.vref})
wrdata chopped.dat v({nodes.vref})
.endc
.end
"""


def cross_deck(header: Path, netlist: Path, code: int, temp: float, vdd: float) -> str:
    """One operating point with the clock stopped in the cross position."""
    supply = f"Vsup sup 0 {vdd:g}"
    # no starting guesses but the divider's: the transient operating point starts
    # from them, and the analog ones, which leave the pair's inner nodes out,
    # made it stop (timestep too small)
    text = circuit(header, netlist, code_pins(code), [], supply, position="cross")
    text = text.replace(FIXED_GUESS.format(vdd=TRIM_VDD, gate=TRIM_VDD - 1.3) + "\n", "", 1)
    return f"""Gamlow trim: code {code} at {temp:g} C and {vdd:g} V, choppers cross
{text}
* node shunts, as in the chopped transient decks
.option rshunt=1e12 gmin=1e-11
.control
option temp={temp:g}
{hold("cross")}
op
{held_position.WRITE.format(name="cross.raw")}
.endc
.end
"""


def read_cross(folder: Path, nodes: Nodes, vdd: float) -> dict[str, float]:
    """An operating point of the cross position: every node, checked for a running
    reference with its choppers in place."""
    levels = held_position.read_rawfile(folder / "cross.raw")
    try:
        chopper.phase_check(held_position.phase_levels(levels), "cross", vdd)
    except chopper.CircuitError as exc:
        raise TrimError(f"{folder}: {exc}") from None
    wanted = [nodes.vref, nodes.na, nodes.nb] + list(nodes.taps)
    missing = [node for node in wanted if node.lower() not in levels]
    if missing:
        raise TrimError(f"{folder}: no node {' '.join(missing[:4])} in the operating point")
    check_running(str(folder), np.array([levels[nodes.vref]]), np.array([levels[nodes.na]]),
                  np.array([levels[nodes.nb]]))
    return levels


def run_cross(seeded: Path, netlist: Path, nodes: Nodes, folder: Path, code: int, temp: float,
              vdd: float) -> dict[str, float]:
    run_deck_retried(folder, "cross", cross_deck(seeded, netlist, code, temp, vdd))
    return read_cross(folder, nodes, vdd)


def run_taps_chopped(index: int, header: Path, netlist: Path, nodes: Nodes,
                     folder: Path) -> tuple[Path, dict[str, np.ndarray]]:
    """Every tap at code 000000, 27 C and 3.3 V, with the choppers held in each position:
    straight by CHOP low, cross by a stopped clock."""
    sample = folder / f"sample_{index}"
    seeded = mismatch_header(header, sample, seed=index)
    run_deck_retried(sample / "straight", "taps", taps_deck(seeded, netlist, nodes))
    levels = run_cross(seeded, netlist, nodes, sample / "cross" / "taps", 0, TRIM_TEMP, TRIM_VDD)
    taps = {"straight": read_taps(str(sample / "straight" / "taps.dat"), nodes),
            "cross": np.array([levels[tap.lower()] for tap in nodes.taps])}
    return seeded, taps


def run_trim_chopped(index: int, seeded: Path, taps: dict[str, np.ndarray], codes: Codes, netlist: Path,
                     nodes: Nodes, folder: Path, vdd: float) -> tuple[Sample, float | None]:
    """A part trimmed in the mode it runs in. The code comes from the mean of the
    two held positions at 27 C and 3.3 V. The straight position is swept over
    temperature as in the continuous mode; the cross position, whose stopped
    divider a DC sweep does not keep, is read at CROSS_TEMPS, and its difference
    from the straight position, twice the offset's share, is fitted by a
    parabola over temperature. The chopped VREF is the mean of the two
    positions, and one chopped transient at the trim point checks it."""
    sample = folder / f"sample_{index}"
    mean_taps = (taps["straight"] + taps["cross"]) / 2
    code = nearest_code(mean_taps, VTRIM, codes.tree)

    run_deck_retried(sample / "straight", "trim", trim_deck(seeded, netlist, nodes, code, vdd, taps["straight"]))
    straight_pin = read_confirm(str(sample / "straight" / "confirm.dat"), nodes)
    confirm(taps["straight"], code, straight_pin, codes.tree)
    temps, straight = read_sweep([str(sample / "straight" / "hot.dat"), str(sample / "straight" / "cold.dat")],
                                 nodes, vdd)

    cross_pin = run_cross(seeded, netlist, nodes, sample / "cross" / "confirm", code, TRIM_TEMP, TRIM_VDD)
    confirm(taps["cross"], code, cross_pin[nodes.vref], codes.tree)
    differences = []
    for temp in CROSS_TEMPS:
        levels = run_cross(seeded, netlist, nodes, sample / "cross" / f"temp_{temp:g}", code, temp, vdd)
        at = np.flatnonzero(np.abs(temps - temp) < 1e-6)
        if at.size != 1:
            raise TrimError(f"sample {index}: the straight sweep has no point at {temp:g} C")
        differences.append(straight[at[0]] - levels[nodes.vref])
    difference = np.polyval(np.polyfit(CROSS_TEMPS, differences, 2), temps)

    held_mean = (straight_pin + cross_pin[nodes.vref]) / 2
    shift = None
    if index == CHOP_CONFIRMED:
        run_deck_retried(sample / "chopped", "chopped", chopped_deck(seeded, netlist, nodes, code, mean_taps))
        chopped = read_chopped(str(sample / "chopped" / "chopped.dat"), nodes, CHOP_SETTLE,
                               CHOP_SETTLE + CHOP_WINDOW, 2 / CHOP_CLK)
        shift = chopped - held_mean
    return Sample(taps=mean_taps, code=code, confirmed=held_mean, temps=temps,
                  vref=straight - difference / 2), shift


def environment(args: argparse.Namespace) -> tuple[Path, Path, Path, float]:
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise TrimError(f"not set: {name}")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise TrimError(f"{path}: no such file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise TrimError(f"corner supply: {exc}") from None
    return Path(args.header).resolve(), Path(args.netlist).resolve(), Path(os.environ["SIGNOFF_DIR"]), vdd


def run(args: argparse.Namespace) -> list[tuple[str, float]]:
    header, netlist, folder, vdd = environment(args)
    nodes = tap_nodes(netlist.read_text(encoding="utf-8", errors="replace"))
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # The code sweep is the longest deck, so it goes first
        nominal = pool.submit(run_codes, header, netlist, nodes, folder / "nominal")
        taps_job, trim_job = (run_taps_chopped, run_trim_chopped) if args.mode == "chopped" else (run_taps, run_trim)
        tapped = [pool.submit(taps_job, index, header, netlist, nodes, folder)
                  for index in range(1, args.samples + 1)]
        codes = nominal.result()
        trims = [pool.submit(trim_job, index, *job.result(), codes, netlist, nodes, folder, vdd)
                 for index, job in enumerate(tapped, start=1)]
        results = [job.result() for job in trims]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    samples = [result[0] for result in results] if args.mode == "chopped" else results

    out_of_order = [code for code, tap in zip(range(-32, 32), codes.tree) if tap != code + 32]
    lines = [f"sample {index}: code {s.code:+d}, VREF {s.confirmed:.6f} V at 27 C, "
             f"{s.vref.min():.6f} to {s.vref.max():.6f} V over temperature"
             for index, s in enumerate(samples, start=1)]
    lines.append(f"no mismatch: VREF {codes.vref[32]:.6f} V at code 0, {codes.vref[0]:.6f} V at -32, "
                 f"{codes.vref[-1]:.6f} V at 31; codes not reading tap code + 32: "
                 + (" ".join(f"{code:+d}" for code in out_of_order) or "none"))
    (folder / "codes.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    print("codes by sample: " + " ".join(f"{s.code:+d}" for s in samples))
    figures = summary(samples, codes, VTRIM)
    figures.append(("retried_decks", float(len(RETRIED))))
    for line in RETRIED:
        print(f"retried: {line}")
    if args.mode == "chopped":
        shift = results[CHOP_CONFIRMED - 1][1]
        figures.append(("chopped_against_held_mv", 1e3 * shift))
        figures.append(("chopped_error_pct", 100 * abs(samples[CHOP_CONFIRMED - 1].confirmed + shift - VTRIM) / VTRIM))
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gamlow_trim_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="the corner's model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="the reference's netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--mode", choices=("continuous", "chopped"), default="continuous",
                        help="trim with CHOP low, or chopped from the mean of both chopper positions")
    args = parser.parse_args(argv)
    try:
        if args.samples < 1:
            raise TrimError("--samples must be at least 1")
        figures = run(args)
        for name, number in figures:
            if not math.isfinite(number):
                raise TrimError(f"figure {name} is not finite")
    except (DeckError, TrimError, OSError) as exc:
        print(f"trim: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0
