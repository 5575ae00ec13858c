"""Stopped-clock bench: VREF with CHOP high and CLK held, the choppers in either position.

Run by signoff as a command bench with the corner's header and the reference's
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each of 30 mismatch samples
(seeds 1 to 30) runs one operating point in each position
(gamlow_chop_bench.held). Exits 1 on any failure.
"""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gamlow_chop_bench import circuit, command, held
from gamlow_chop_bench.circuit import CircuitError
from gamlow_model.bench import RETRIED, mismatch_header, run_deck_retried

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
        run_deck_retried(where, position, op_deck(seeded, netlist, vdd, position))
        found[position] = reading(where / f"{position}.raw", position, vdd)
    return found


def run(args: argparse.Namespace) -> list[tuple[str, float]]:
    header, netlist, folder, vdd = command.environment(args)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda index: sample(index, header, netlist, vdd, folder),
                                range(1, args.samples + 1)))
    straight = [result["straight"] for result in results]
    cross = [result["cross"] for result in results]
    every = straight + cross
    for line in RETRIED:
        print(f"retried: {line}")
    return [
        ("vref_max", max(v for v, _ in every)),
        ("vref_min", min(v for v, _ in every)),
        ("loop_error_max_mv", 1e3 * max(abs(e) for _, e in every)),
        ("straight_vref_max", max(v for v, _ in straight)),
        ("straight_vref_min", min(v for v, _ in straight)),
        ("cross_vref_max", max(v for v, _ in cross)),
        ("cross_vref_min", min(v for v, _ in cross)),
        ("shift_max_mv", 1e3 * max(abs(c - s) for (s, _), (c, _) in zip(straight, cross))),
        ("retried_decks", float(len(RETRIED))),
    ]


def main(argv: list[str] | None = None) -> int:
    parsed = command.parser("gamlow_chop_bench.stuck", __doc__.splitlines()[0], SAMPLES)
    return command.main("chop_stuck", parsed, run, argv)


if __name__ == "__main__":
    sys.exit(main())
