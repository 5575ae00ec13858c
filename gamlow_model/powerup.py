"""Starting guesses for an operating point of the whole reference from a power-up.

With the clock cell in the top, ngspice finds no operating point of the whole
reference for some mismatch samples by any of its methods, while a power-up
transient of the same sample runs through. powerup_deck turns an operating-point
deck into that power-up: the supply behind Rsup ramps from 0 over RAMP after
START, the deck's own starting guesses are dropped, and the last time point is
written. with_nodesets puts every node of that point back into the first deck
as a starting guess; nodes inside the kit's compiled models cannot be set and
are left out.
"""

from __future__ import annotations

import re
from pathlib import Path

SUPPLY_LINE = "Rsup sup vdd 10"
START, RAMP, STOP = 1e-6, 10e-6, 40e-6  # s
RAMPED_NODE = "sup_ramped"  # only in the power-up, so never a guess
RAMPED = (f"Rsup {RAMPED_NODE} vdd 10\n"
          f"Bramp {RAMPED_NODE} 0 v=v(sup)*min(max((time-{START:g})/{RAMP:g}, 0), 1)")
PER_LINE = 8


class PowerUpError(Exception):
    """A power-up that cannot be built or read."""


def deck_temperature(control: str) -> str | None:
    """The temperature that the deck's first analysis runs at, if it sets one."""
    for line in control.splitlines():
        match = re.match(r"\s*option\s+temp\s*=\s*(\S+)", line, re.I) or \
            re.match(r"\s*dc\s+temp\s+(\S+)", line, re.I)
        if match:
            return match.group(1)
    return None


def powerup_deck(text: str, rawfile: str) -> str | None:
    """The power-up transient of an operating-point deck; None for a deck that
    has no supply behind Rsup or sets its own transient operating point (a held
    chopper position, which a power-up would reset to straight). The last time
    point goes to rawfile."""
    if SUPPLY_LINE not in text or ".control" not in text or re.search(r"^\s*optran\b", text, re.M):
        return None
    circuit, control = text.split(".control", 1)
    circuit = circuit.replace(SUPPLY_LINE, RAMPED, 1)
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".nodeset"))
    temperature = deck_temperature(control)
    setting = f"option temp={temperature}\n" if temperature is not None else ""
    return (f"{circuit}\n.control\nset filetype=ascii\n{setting}"
            f"tran 20n {STOP:g} {STOP - 0.1e-6:g} 50n\nwrite {rawfile}\n.endc\n.end\n")


def read_rawfile(path: Path) -> tuple[list[tuple[str, str]], list[str]]:
    """The variables (name, kind) and every number after "Values:" of an ASCII
    rawfile; each point's numbers start with its index."""
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as exc:
        raise PowerUpError(f"{path}: cannot read: {exc}") from None
    try:
        start, end = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise PowerUpError(f"{path}: not an ASCII rawfile with Variables and Values") from None
    names = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) != 3:
            raise PowerUpError(f"{path}: cannot read the variable line {line!r}")
        names.append((fields[1], fields[2]))
    return names, " ".join(lines[end + 1:]).split()


def node_voltages(names: list[tuple[str, str]], values: list[str], path: Path) -> dict[str, float]:
    """Every voltage variable of one point, by node name."""
    levels = {}
    for (name, kind), number in zip(names, values):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        try:
            levels[(match.group(1) if match else name).lower()] = float(number)
        except ValueError:
            raise PowerUpError(f"{path}: {name} has no number ({number!r})") from None
    return levels


def last_point(path: Path) -> dict[str, float]:
    """Node voltages of the last point of an ASCII rawfile, by node name, without
    the models' inner nodes and the ramp's own node."""
    names, numbers = read_rawfile(path)
    width = len(names) + 1  # each point starts with its index
    if not names or not numbers or len(numbers) % width:
        raise PowerUpError(f"{path}: {len(numbers)} numbers do not make points of {len(names)} variables")
    levels = {node: level for node, level in node_voltages(names, numbers[-len(names):], path).items()
              if "#" not in node and node != RAMPED_NODE}
    if not levels:
        raise PowerUpError(f"{path}: no node voltages")
    return levels


def with_nodesets(text: str, levels: dict[str, float]) -> str:
    """The deck with its own starting guesses replaced by every node's level."""
    guesses = [f"v({node})={level:.6g}" for node, level in sorted(levels.items())]
    lines = "\n".join(".nodeset " + " ".join(guesses[index:index + PER_LINE])
                      for index in range(0, len(guesses), PER_LINE))
    circuit, control = text.split(".control", 1)
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".nodeset"))
    return f"{circuit}\n* starting guesses from a power-up transient of this deck\n{lines}\n.control{control}"
