"""The frame of a chopped command bench: its arguments, environment and printed figures."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path
from typing import Callable

from gamlow_chop_bench.circuit import CircuitError
from gamlow_model.bench import DeckError

Figures = list[tuple[str, float]]


def parser(prog: str, description: str, samples: int) -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--header", required=True, help="the corner's model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="the reference's netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--samples", type=int, default=samples, help="mismatch samples, seeds 1 to N")
    return parser


def environment(args: argparse.Namespace) -> tuple[Path, Path, Path, float]:
    """Header, netlist, run folder and the corner's supply."""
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


def main(name: str, parsed: argparse.ArgumentParser, run: Callable[[argparse.Namespace], Figures],
         argv: list[str] | None = None) -> int:
    """Run a bench and print its figures as 'name = value', or its error; exit 1 on any failure."""
    args = parsed.parse_args(argv)
    try:
        if args.samples < 1:
            raise CircuitError("--samples must be at least 1")
        figures = run(args)
        for figure, number in figures:
            if not math.isfinite(number):
                raise CircuitError(f"figure {figure} is not finite")
    except (DeckError, CircuitError, OSError) as exc:
        print(f"{name}: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    for figure, number in figures:
        print(f"{figure} = {number:.6g}")
    return 0
