"""Stopped-clock bench: VREF with CHOP high and CLK held, the choppers in either position.

Run by signoff as a command bench with the corner's header and the reference's
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each of 30 mismatch samples
(seeds 1 to 30) runs one operating point in each position
(gamlow_chop_bench.held). Exits 1 on any failure.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gamlow_chop_bench import circuit, held
from gamlow_chop_bench.circuit import CircuitError
from gamlow_model.bench import DeckError, mismatch_header, run_deck

SAMPLES = 30
POSITIONS = ("straight", "cross")
WORKERS = 2


def op_deck(header: Path, netlist: Path, vdd: float, position: str) -> str:
    guess = held.divider_nodeset(netlist.read_text(encoding="utf-8", errors="replace"), position, vdd)
    return f"""Gamlow with a stopped clock, choppers {position}
{circuit.held(header, netlist, vdd, chop=True)}
{guess}
.control
{held.OPTRAN}
op
{held.WRITE.format(name=position + ".raw")}
.endc
.end
"""


def reading(path: Path, position: str, vdd: float) -> tuple[float, float]:
    """VREF and nb - na, with the choppers checked in place. A reference that does not
    run still gives its VREF, which the rows judge."""
    levels = held.read_rawfile(path)
    circuit.phase_check(held.phase_levels(levels), position, vdd)
    try:
        vref, na, nb = levels["vref"], levels["xdut.na"], levels["xdut.nb"]
    except KeyError as exc:
        raise CircuitError(f"{path}: no node {exc}") from None
    return vref, nb - na


def sample(index: int, header: Path, netlist: Path, vdd: float, folder: Path) -> dict[str, tuple[float, float]]:
    """(VREF, nb - na) in each position."""
    where = folder / f"sample_{index}"
    seeded = mismatch_header(header, where, seed=index)
    found = {}
    for position in POSITIONS:
        run_deck(where, position, op_deck(seeded, netlist, vdd, position))
        found[position] = reading(where / f"{position}.raw", position, vdd)
    return found


def environment(args: argparse.Namespace) -> tuple[Path, Path, Path, float]:
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise CircuitError(f"not set: {name}")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise CircuitError(f"{path}: no such file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise CircuitError(f"corner supply: {exc}") from None
    return Path(args.header).resolve(), Path(args.netlist).resolve(), Path(os.environ["SIGNOFF_DIR"]), vdd


def run(args: argparse.Namespace) -> list[tuple[str, float]]:
    header, netlist, folder, vdd = environment(args)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda index: sample(index, header, netlist, vdd, folder),
                                range(1, args.samples + 1)))
    straight = [result["straight"] for result in results]
    cross = [result["cross"] for result in results]
    every = straight + cross
    return [
        ("vref_max", max(v for v, _ in every)),
        ("vref_min", min(v for v, _ in every)),
        ("loop_error_max_mv", 1e3 * max(abs(e) for _, e in every)),
        ("straight_vref_max", max(v for v, _ in straight)),
        ("straight_vref_min", min(v for v, _ in straight)),
        ("cross_vref_max", max(v for v, _ in cross)),
        ("cross_vref_min", min(v for v, _ in cross)),
        ("shift_max_mv", 1e3 * max(abs(c - s) for (s, _), (c, _) in zip(straight, cross))),
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gamlow_chop_bench.stuck", description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="the corner's model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="the reference's netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1 to N")
    args = parser.parse_args(argv)
    try:
        if args.samples < 1:
            raise CircuitError("--samples must be at least 1")
        figures = run(args)
        for name, number in figures:
            if not math.isfinite(number):
                raise CircuitError(f"figure {name} is not finite")
    except (DeckError, CircuitError, OSError) as exc:
        print(f"chop_stuck: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
