#!/usr/bin/env python3
"""Wiring capacitance of top-level nets: the flat extraction against the blocks' own."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class InputError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise InputError(f"{where}: cannot read the value {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    return path.read_text().splitlines()


def capacitance(path):
    """Ports of the netlist's subcircuit and the capacitance on each net (F), each
    capacitor counted once on each of its two nets."""
    ports, total = None, defaultdict(float)
    for number, line in enumerate(read(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise InputError(f"{path}:{number}: capacitor without two nets and a value")
            farads = value(words[3], f"{path}:{number}")
            for net in {words[1].lower(), words[2].lower()}:
                total[net] += farads
    if ports is None:
        raise InputError(f"{path}: no .subckt line")
    return ports, total


def instances(path, cell):
    """(block, nets) of every subcircuit instance inside cell's .subckt in a schematic."""
    found, inside = [], False
    for line in read(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found.append((words[-1], [word.lower() for word in words[1:-1]]))
    if not found:
        raise InputError(f"{path}: no instance in a subcircuit {cell}")
    return found


def routing(top_netlist, schematic, block_dir, nets, cell="gamlow"):
    """Rows of (net, flat total, blocks' share, routing) in fF."""
    _, top = capacitance(top_netlist)
    blocks = defaultdict(float)
    for block, connections in instances(schematic, cell):
        ports, own = capacitance(Path(block_dir) / f"{block}.spice")
        if len(ports) != len(connections):
            raise InputError(f"{block}: {len(ports)} ports in the extraction, {len(connections)} in {schematic}")
        for port, net in zip(ports, connections):
            blocks[net] += own.get(port, 0.0)

    rows = []
    for net in nets:
        key = net.lower()
        if key not in top:
            raise InputError(f"{top_netlist}: no capacitance on net {net}")
        rows.append((net, top[key] * 1e15, blocks[key] * 1e15, (top[key] - blocks[key]) * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="flat extraction of the top cell")
    parser.add_argument("schematic", help="the top's schematic, for the blocks' connections")
    parser.add_argument("blocks", help="folder of the blocks' own extractions, CELL.spice")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", default="gamlow")
    args = parser.parse_args(argv)
    try:
        rows = routing(args.top, args.schematic, args.blocks, args.nets, args.cell)
    except InputError as error:
        print(f"routing_capacitance.py: {error}", file=sys.stderr)
        return 2
    print(f"{'net':10}{'flat (fF)':>11}{'blocks (fF)':>13}{'routing (fF)':>14}")
    for net, total, own, wiring in rows:
        print(f"{net:10}{total:11.1f}{own:13.1f}{wiring:14.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
