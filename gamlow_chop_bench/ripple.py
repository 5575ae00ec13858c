"""Ripple bench: VREF's ripple at the pin, chopped, on the samples with the largest amplifier offset.

Run by signoff as a command bench with the corner's header and the reference's
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each of 30 mismatch samples
(seeds 1 to 30) first gives its offset from one operating point with the
choppers held straight: with the loop closed, nb - na is the amplifier's
offset. The three with the largest offset then run chopped from a settled
operating point at each clock frequency. Exits 1 on any failure.
"""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gamlow_chop_bench import circuit, command
from gamlow_chop_bench.circuit import CircuitError
from gamlow_measure.common import MeasureError, read_wrdata
from gamlow_measure.ripple import ripple as ripple_over_periods
from gamlow_model.bench import RETRIED, mismatch_header, run_deck_retried

SAMPLES = 30
PICKED = 3
CLOCKS = (2e6, 4e6)   # Hz at CLK; the choppers run at half
SETTLE = 10e-6        # s of chopping before the window
WINDOW = 5e-6         # s, a whole number of chopping periods at both clocks
WORKERS = 2
# nb - na is the offset here, up to about 0.8 mV over 30 samples at tt; a
# false operating point has shown 1.4 mV and more, and VREF far off
LOOP_LIMIT_MV = 2.0
VREF_ALIVE = 0.5


def offset_deck(header: Path, netlist: Path, vdd: float) -> str:
    return f"""Gamlow chopped ripple: the amplifier's offset, choppers held straight
{circuit.held(header, netlist, vdd, chop=False)}
* The noise bench's starting guesses: without them some samples at slow found
* no operating point by any of ngspice's methods
.nodeset v(xdut.on)={vdd:g} v(xdut.off)=0 v(xdut.gate)={vdd - 1.3:g} v(xdut.na)=0.75 v(xdut.nb)=0.75
+ v(vref)=1.17 v(xdut.rtop)=1.21 v(xdut.r2)=1.13
.control
set wr_singlescale
set wr_vecnames
op
wrdata offset.dat v(vref) v(xdut.na) v(xdut.nb)
.endc
.end
"""


def ripple_deck(header: Path, netlist: Path, vdd: float, f_clk: float) -> str:
    stop = SETTLE + WINDOW
    return f"""Gamlow chopped ripple at CLK {f_clk / 1e6:g} MHz
{circuit.running(header, netlist, vdd, f_clk)}
* solver and tolerances as in the chopped transient decks
.option sparse reltol=1e-3 rshunt=1e12 gmin=1e-11 itl4=100
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.gate) v(xdut.na) v(xdut.nb)
tran 2n {stop:g} 0 5n
linearize v(vref) v(xdut.gate) v(xdut.na) v(xdut.nb)
wrdata ripple.dat v(vref) v(xdut.gate) v(xdut.na) v(xdut.nb)
.endc
.end
"""


def read_offset(path: Path) -> tuple[float, float]:
    """(VREF, nb - na) of a running reference at its operating point."""
    try:
        table = read_wrdata(str(path))
    except MeasureError as exc:
        raise CircuitError(str(exc)) from None
    if len(table.data) != 1:
        raise CircuitError(f"{path}: {len(table.data)} rows, one operating point expected")
    vref, na, nb = (float(table.column(name)[1][0]) for name in ("v(vref)", "v(xdut.na)", "v(xdut.nb)"))
    if vref <= VREF_ALIVE or 1e3 * abs(nb - na) >= LOOP_LIMIT_MV:
        raise CircuitError(f"{path}: reference not running (VREF {vref:.4g} V, nb - na {1e3 * (nb - na):.3g} mV)")
    return vref, nb - na


def measure_offset(index: int, header: Path, netlist: Path, vdd: float, folder: Path):
    sample = folder / f"sample_{index}"
    seeded = mismatch_header(header, sample, seed=index)
    run_deck_retried(sample, "offset", offset_deck(seeded, netlist, vdd))
    return seeded, read_offset(sample / "offset.dat")


def measure_ripple(index: int, seeded: Path, netlist: Path, vdd: float, f_clk: float, folder: Path):
    run_folder = folder / f"sample_{index}" / f"clk_{f_clk / 1e6:g}mhz"
    run_deck_retried(run_folder, "ripple", ripple_deck(seeded, netlist, vdd, f_clk))
    try:
        table = read_wrdata(str(run_folder / "ripple.dat"))
        time = table.scale
        start = SETTLE
        period = 2 / f_clk
        pin = ripple_over_periods(time, table.column("v(vref)")[1], start, SETTLE + WINDOW, period)
        gate = ripple_over_periods(time, table.column("v(xdut.gate)")[1], start, SETTLE + WINDOW, period)
    except MeasureError as exc:
        raise CircuitError(f"{run_folder}: {exc}") from None
    return pin, gate


def run(args: argparse.Namespace) -> list[tuple[str, float]]:
    if not 1 <= args.picked <= args.samples:
        raise CircuitError("--picked must lie between 1 and --samples")
    header, netlist, folder, vdd = command.environment(args)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda index: measure_offset(index, header, netlist, vdd, folder),
                              range(1, args.samples + 1)))
        offsets = np.array([offset for _, (_, offset) in found])
        picked = [int(index) for index in np.argsort(-np.abs(offsets))[:args.picked]]
        clocks = tuple(args.clock) if args.clock else CLOCKS
        jobs = {(index, f_clk): pool.submit(measure_ripple, index + 1, found[index][0], netlist, vdd, f_clk,
                                            folder)
                for index in picked for f_clk in clocks}
        results = {key: job.result() for key, job in jobs.items()}

    figures = []
    for (index, f_clk), (pin, gate) in results.items():
        tag = f"seed{index + 1}_{f_clk / 1e6:g}mhz"
        figures += [(f"ripple_uvpp_{tag}", 1e6 * pin.peak_to_peak), (f"vref_mean_{tag}", pin.mean),
                    (f"gate_ripple_uvpp_{tag}", 1e6 * gate.peak_to_peak)]
    for f_clk in clocks:
        worst = max(results[(index, f_clk)][0].peak_to_peak for index in picked)
        figures.append((f"ripple_uvpp_{f_clk / 1e6:g}mhz", 1e6 * worst))
        means = [results[(index, f_clk)][0].mean for index in picked]
        figures += [(f"vref_mean_max_{f_clk / 1e6:g}mhz", max(means)), (f"vref_mean_min_{f_clk / 1e6:g}mhz", min(means))]
    figures.insert(0, ("ripple_uvpp", max(value for name, value in figures if name.startswith("ripple_uvpp_"))))
    figures += [(f"offset_uv_seed{index + 1}", 1e6 * offsets[index]) for index in picked]
    figures.append(("offset_sigma_uv", 1e6 * float(np.std(offsets, ddof=1))))
    figures.append(("retried_decks", float(len(RETRIED))))
    for line in RETRIED:
        print(f"retried: {line}")
    return figures


def main(argv: list[str] | None = None) -> int:
    parsed = command.parser("gamlow_chop_bench.ripple", __doc__.splitlines()[0], SAMPLES)
    parsed.add_argument("--picked", type=int, default=PICKED,
                        help="samples run chopped, those with the largest offset")
    parsed.add_argument("--clock", type=float, action="append", help="CLK in Hz (default 2 and 4 MHz)")
    return command.main("chop_ripple", parsed, run, argv)


if __name__ == "__main__":
    sys.exit(main())
