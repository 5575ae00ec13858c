#!/usr/bin/env python3
"""Latch-up tie distance (LU.b), wide-line space and NoFill over matched devices on a drawn GDS."""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# name, layer, line wider than (um), parallel run above (um), minimum space (um)
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

NEEDED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# NoFill: every layer that the chip's filler draws, and the matched groups that it
# must stay off. A group is a block cell and the device cells placed in it, by the
# names that the layout scripts give them; a group with no device found fails.
NOFILL_LAYERS = {
    "Activ.nofill": (1, 23), "GatPoly.nofill": (5, 23), "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23), "Metal3.nofill": (30, 23), "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23), "TopMetal1.nofill": (126, 23),
}
MATCHED_GROUPS = [
    ("core", "gamlow_core", r"gamlow_core_(npn13G2|rppd_.*)"),
    ("mirror", "gamlow_mirror", r"gamlow_mirror_(unit|cascode)"),
    ("input pair", "gamlow_amp", r"gamlow_amp_pmosHV_w20_l7"),
    ("load", "gamlow_amp", r"gamlow_amp_nmosHV_w12_l40"),
]
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path, cell_name=None):
    """Flat regions of every rule layer in the chosen cell, and the database unit."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"no cells in {path}")
        if len(tops) > 1:
            names = " ".join(sorted(top.name for top in tops))
            raise InputError(f"several top cells in {path} ({names}), choose one with --cell")
        cell = tops[0]

    cell.flatten(-1, True)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(cell.shapes(index)) if index is not None else db.Region()
        regions[name].merge()

    if all(regions[name].is_empty() for name in NEEDED):
        raise InputError(f"cell {cell.name} in {path} has no shapes on "
                         + ", ".join(NEEDED))
    return regions, layout.dbu


def to_dbu(value, dbu):
    return int(round(value / dbu))


def lu_b(regions, dbu):
    """Uncovered pieces of N+ outside NWell, beyond TIE_REACH of every substrate tie."""
    activ, nwell = regions["Activ"], regions["NWell"]
    nplus = ((activ & regions["nSD"]) + (activ - regions["pSD"])).merged() - nwell

    # A tie is substrate p+ with at least one contact; p+ under nSD counts as N+ above.
    pplus = (activ & regions["pSD"]) - regions["nSD"] - nwell
    ties = pplus.interacting(regions["Cont"])

    # Vertices on the circle, so the reach falls short of 20 um by under 2 nm rather than over.
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    reach.merge()

    # Every part of an N+ area is measured, not the area as a whole, so a long
    # diffusion tied at one end only is still caught at the other.
    uncovered = nplus - reach
    violations = []
    for piece in uncovered.each():
        box = piece.bbox()
        violations.append(("LU.b", box.center().x * dbu, box.center().y * dbu,
                           f"N+ {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                           f"beyond {TIE_REACH:g} um of a substrate tie"))
    detail = f"{nplus.count()} N+ areas, {ties.count()} substrate ties"
    return violations, detail


def wide_line_space(metal, width, run, space, dbu):
    """Edge pairs closer than space between a wide part of a line and any metal.

    A line is wide where a square wider than the limit fits inside it: shrinking by
    half the limit and growing back keeps exactly those parts. The run is the
    length over which the two facing edges project onto each other, so a jog or a
    short neighbour only counts along its own length.
    """
    half = to_dbu(width, dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    options = dict(metrics=db.Metrics.Projection, min_projection=to_dbu(run, dbu) + 1,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # KLayout skips a two-layer check between overlapping shapes, so the narrow
    # rest of each line is measured against the wide parts on its own, and the
    # wide parts against each other (notches included).
    narrow = metal - wide
    pairs = list(wide.space_check(to_dbu(space, dbu), **options).each())
    pairs += list(narrow.separation_check(wide, to_dbu(space, dbu), **options).each())

    places = {}
    for pair in pairs:
        box = pair.bbox()
        places.setdefault((box.left, box.bottom, box.right, box.top), pair)
    return list(places.values())


def placed(cell, trans, pattern):
    """(name, box in the top's coordinates) of every instance below cell whose cell name
    matches pattern."""
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        for member in instance.cell_inst.each_cplx_trans():
            whole = trans * member
            if re.fullmatch(pattern, child.name):
                found.append((child.name, child.bbox().transformed(whole)))
            else:
                found += placed(child, whole, pattern)
    return found


def blocks(cell, trans, name):
    """Transformation of every placement of the block cell name, the cell itself included."""
    if cell.name == name:
        return [trans]
    found = []
    for instance in cell.each_inst():
        for member in instance.cell_inst.each_cplx_trans():
            found += blocks(instance.cell, trans * member, name)
    return found


def nofill(path, cell_name=None):
    """Matched devices not wholly inside one NoFill shape on every NoFill layer.

    The shapes are taken with their holes filled, because Activ.nofill leaves out
    the devices themselves (Magic reads it as an obstruction that erases them)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name) if cell_name else layout.top_cells()[0]
    dbu = layout.dbu

    areas = {}
    for name, (number, datatype) in NOFILL_LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        areas[name] = db.Region([db.Polygon(list(part.each_point_hull()))
                                 for part in shapes.merged().each()]).merged()

    violations = []
    devices = 0
    for group, block, pattern in MATCHED_GROUPS:
        members = []
        for trans in blocks(top, db.ICplxTrans(), block):
            members += placed(layout.cell(block), trans, pattern)
        if not members:
            violations.append(("NOFILL", 0.0, 0.0, f"group {group}: no device {pattern} in a cell {block}"))
            continue
        devices += len(members)
        for name, box in members:
            outside = [layer for layer, area in areas.items() if not (db.Region(box) - area).is_empty()]
            if outside:
                violations.append(("NOFILL", box.center().x * dbu, box.center().y * dbu,
                                   f"{group} device {name} not inside a NoFill shape on "
                                   + ", ".join(outside)))
    return violations, f"{devices} devices in {len(MATCHED_GROUPS)} matched groups"


def check(path, cell_name=None, matched=False):
    """Every violation as (rule, x, y, text) and one summary line per rule."""
    regions, dbu = load(path, cell_name)
    violations, detail = lu_b(regions, dbu)
    summary = [f"LU.b    {'FAIL' if violations else 'pass'}  {len(violations)} violations ({detail})"]

    for name, layer, width, run, space in WIDE_LINE_RULES:
        found = wide_line_space(regions[layer], width, run, space, dbu)
        for pair in found:
            center = pair.bbox().center()
            violations.append((name, center.x * dbu, center.y * dbu,
                               f"{layer} space {pair.distance() * dbu:.3f} um < {space:g} um "
                               f"beside a line wider than {width:g} um"))
        summary.append(f"{name:7} {'FAIL' if found else 'pass'}  {len(found)} violations "
                       f"({layer} wider than {width:g} um, run above {run:g} um, space {space:g} um)")

    if matched:
        found, detail = nofill(path, cell_name)
        violations += found
        summary.append(f"NOFILL  {'FAIL' if found else 'pass'}  {len(found)} violations ({detail})")
    return violations, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--nofill", action="store_true",
                        help="also check that every matched device lies inside NoFill")
    args = parser.parse_args(argv)

    try:
        violations, summary = check(args.gds, args.cell, args.nofill)
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for rule, x, y, text in violations:
        print(f"{rule} at ({x:.3f}, {y:.3f}): {text}")
    for line in summary:
        print(line)
    print(f"{len(violations)} violations" if violations else "rules pass")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
