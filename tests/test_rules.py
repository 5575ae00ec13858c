"""Small layouts that break and keep each rule of layout/rules.py."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pya
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "Other": (63, 0),
}


def draw(tmp_path, shapes, name="case"):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


def places(result, rule):
    found = re.findall(rf"^{re.escape(rule)} at \(([-\d.]+), ([-\d.]+)\)", result.stdout, re.M)
    return [(float(x), float(y)) for x, y in found]


def flagged(result):
    return sorted(set(re.findall(r"^(\S+) at \(", result.stdout, re.M)))


def beside(layer, width, space, run_length, neighbour=0.2):
    """A wide line along x with a narrow neighbour above it, and the expected error place."""
    shapes = [
        (layer, 0, 0, run_length + 4, width),
        (layer, 2, width + space, 2 + run_length, width + space + neighbour),
    ]
    return shapes, (2 + run_length / 2, width + space / 2)


# Wide-line space: breaks and keeps

BREAK_KEEP = [
    # rule, layer, width, run, breaking space, keeping space
    ("M1.e", "Metal1", 0.5, 2, 0.21, 0.22),
    ("M2.e", "Metal2", 0.5, 2, 0.23, 0.24),
    ("M3.e", "Metal3", 0.5, 2, 0.23, 0.24),
    ("M4.e", "Metal4", 0.5, 2, 0.23, 0.24),
    ("M5.e", "Metal5", 0.5, 2, 0.23, 0.24),
    ("M1.f", "Metal1", 10.5, 12, 0.59, 0.6),
    ("M3.f", "Metal3", 10.5, 12, 0.59, 0.6),
    ("TM2.bR", "TopMetal2", 6, 60, 4.99, 5.0),
]


@pytest.mark.parametrize("rule, layer, width, run_length, space, kept", BREAK_KEEP)
def test_wide_line_space_broken(tmp_path, rule, layer, width, run_length, space, kept):
    shapes, place = beside(layer, width, space, run_length, 2 if layer == "TopMetal2" else 0.2)
    result = run(draw(tmp_path, shapes))
    assert result.returncode == 1, result.stdout + result.stderr
    assert flagged(result) == [rule]
    assert places(result, rule) == [pytest.approx(place, abs=0.002)]


@pytest.mark.parametrize("rule, layer, width, run_length, space, kept", BREAK_KEEP)
def test_wide_line_space_kept(tmp_path, rule, layer, width, run_length, space, kept):
    shapes, _ = beside(layer, width, kept, run_length, 2 if layer == "TopMetal2" else 0.2)
    result = run(draw(tmp_path, shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rules pass" in result.stdout


def test_notch_in_one_line_is_measured(tmp_path):
    shapes = [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.5, 0.2, 1.0), ("Metal1", 0, 0.71, 4, 0.91)]
    result = run(draw(tmp_path, shapes))
    assert flagged(result) == ["M1.e"]
    assert places(result, "M1.e") == [pytest.approx((2.1, 0.605), abs=0.002)]


# Wide-line space: not flagged, each next to the smallest case that is

@pytest.mark.parametrize("layer, width, space, expected", [
    ("Metal1", 0.3, 0.18, []),
    ("Metal1", 0.31, 0.18, ["M1.e"]),
    ("Metal2", 0.39, 0.21, []),
    ("Metal2", 0.4, 0.21, ["M2.e"]),
    ("Metal1", 10.0, 0.5, []),
    ("Metal1", 10.01, 0.5, ["M1.f"]),
    ("TopMetal2", 5.0, 2.0, []),
    ("TopMetal2", 5.01, 2.0, ["TM2.bR"]),
])
def test_width_limit(tmp_path, layer, width, space, expected):
    run_length = 60 if layer == "TopMetal2" else 12
    shapes, _ = beside(layer, width, space, run_length)
    assert flagged(run(draw(tmp_path, shapes))) == expected


@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    ("Metal1", 0.5, 0.18, 1.0, []),
    ("Metal1", 0.5, 0.18, 1.01, ["M1.e"]),
    ("Metal4", 0.5, 0.21, 1.0, []),
    ("Metal1", 10.5, 0.5, 10.0, []),
    ("Metal1", 10.5, 0.5, 10.01, ["M1.f"]),
    ("TopMetal2", 6, 2.0, 50.0, []),
    ("TopMetal2", 6, 2.0, 50.01, ["TM2.bR"]),
])
def test_run_limit(tmp_path, layer, width, space, run_length, expected):
    shapes, _ = beside(layer, width, space, run_length)
    assert flagged(run(draw(tmp_path, shapes))) == expected


# LU.b

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Cont", 0.42, 0.42, 0.58, 0.58)]


def nplus(gap, length=0.5):
    return ("Activ", 1 + gap, 0.25, 1 + gap + length, 0.75)


@pytest.mark.parametrize("gap, code", [(19, 0), (19.4, 0), (19.6, 1), (21, 1)])
def test_lu_b_distance(tmp_path, gap, code):
    result = run(draw(tmp_path, TIE + [nplus(gap)]))
    assert result.returncode == code, result.stdout + result.stderr
    assert flagged(result) == (["LU.b"] if code else [])


def test_lu_b_place(tmp_path):
    result = run(draw(tmp_path, TIE + [nplus(21)]))
    assert places(result, "LU.b") == [pytest.approx((22.25, 0.5), abs=0.01)]


def test_lu_b_far_end_of_large_area(tmp_path):
    result = run(draw(tmp_path, TIE + [("Activ", 3, 0, 33, 1)]))
    assert result.returncode == 1
    assert places(result, "LU.b") == [pytest.approx((27.0, 0.5), abs=0.01)]


def test_lu_b_nplus_in_nwell_not_counted(tmp_path):
    well = [("NWell", 29, -2, 34, 3), ("Activ", 31, 0, 32, 1), ("nSD", 30.8, -0.2, 32.2, 1.2)]
    result = run(draw(tmp_path, TIE + well))
    assert result.returncode == 0, result.stdout


def test_lu_b_nsd_area_counted(tmp_path):
    result = run(draw(tmp_path, TIE + [("Activ", 31, 0, 32, 1), ("nSD", 30.8, -0.2, 32.2, 1.2)]))
    assert places(result, "LU.b") == [pytest.approx((31.5, 0.5), abs=0.01)]


def test_lu_b_tie_needs_contact(tmp_path):
    result = run(draw(tmp_path, TIE[:2] + [nplus(5)]))
    assert flagged(result) == ["LU.b"]


def test_lu_b_tie_in_nwell_not_counted(tmp_path):
    result = run(draw(tmp_path, TIE + [("NWell", -1, -1, 2, 2), nplus(5)]))
    assert flagged(result) == ["LU.b"]


# Inputs that must fail

def test_missing_file(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_not_gds(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_truncated_gds(tmp_path):
    path = draw(tmp_path, TIE)
    path.write_bytes(path.read_bytes()[:40])
    assert run(path).returncode == 2


def test_gds_without_rule_layers(tmp_path):
    result = run(draw(tmp_path, [("Other", 0, 0, 5, 5)]))
    assert result.returncode == 2
    assert "no shapes" in result.stderr


def test_gds_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    pya.Layout().write(str(path))
    assert run(path).returncode == 2


def test_missing_cell(tmp_path):
    result = run(draw(tmp_path, TIE), "--cell", "nothing")
    assert result.returncode == 2
    assert "no cell nothing" in result.stderr


# Flattening and import

def test_shapes_in_subcells_are_flattened(tmp_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    line = layout.create_cell("LINE")
    line.shapes(layout.layer(10, 0)).insert(pya.DBox(0, 0, 6, 0.5))
    top.insert(pya.DCellInstArray(line.cell_index(), pya.DTrans(pya.DVector(10, 20))))
    top.shapes(layout.layer(10, 0)).insert(pya.DBox(12, 20.73, 14, 20.93))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    result = run(path)
    assert places(result, "M2.e") == [pytest.approx((13.0, 20.615), abs=0.002)]
    assert run(path, "--cell", "LINE").returncode == 0


def test_import(tmp_path):
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rules)
    shapes, place = beside("Metal1", 0.5, 0.21, 2)
    violations, summary = rules.check(draw(tmp_path, shapes))
    assert [(rule, round(x, 3), round(y, 3)) for rule, x, y, _ in violations] == [("M1.e", *place)]
    assert len(summary) == 1 + len(rules.WIDE_LINE_RULES)
    with pytest.raises(rules.InputError):
        rules.check(tmp_path / "none.gds")


# NoFill over matched devices

NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23)]

# block, its origin, and its devices: cell name and lower left corner (5 x 5 um each)
BLOCKS = {
    "gamlow_core": ((0, 0), [("gamlow_core_npn13G2", (0, 0)), ("gamlow_core_rppd_w2_l34p07", (10, 0))]),
    "gamlow_mirror": ((100, 0), [("gamlow_mirror_unit", (0, 0)), ("gamlow_mirror_cascode", (0, 10))]),
    "gamlow_amp": ((200, 0), [("gamlow_amp_pmosHV_w20_l7", (0, 0)), ("gamlow_amp_nmosHV_w12_l40", (10, 0)),
                              ("gamlow_amp_pmosHV_w4_l10", (60, 0))]),
}


def draw_blocks(tmp_path, cover=None, skip=(), drop_layer=None, hole=False):
    """The three blocks, each with NoFill on every layer over the area cover gives it
    (in block coordinates; default: its first two devices with 3 um of margin).
    skip leaves a block out; drop_layer leaves one NoFill layer out of the core."""
    cover = cover or {}
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for block, ((bx, by), devices) in BLOCKS.items():
        if block in skip:
            continue
        cell = layout.create_cell(block)
        for name, (x, y) in devices:
            device = layout.cell(name) or layout.create_cell(name)
            if device.bbox().empty():
                device.shapes(layout.layer(1, 0)).insert(pya.DBox(0, 0, 5, 5))
                device.shapes(layout.layer(14, 0)).insert(pya.DBox(0, 0, 5, 5))
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
        area = cover.get(block, (-3, -3, 18, 18))
        for number, datatype in NOFILL:
            if block == "gamlow_core" and (number, datatype) == drop_layer:
                continue
            region = pya.Region(pya.DBox(*area).to_itype(0.001))
            if hole and number == 1:
                region -= pya.Region(pya.DBox(-0.3, -0.3, 5.3, 5.3).to_itype(0.001))
            cell.shapes(layout.layer(number, datatype)).insert(region)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(bx, by))))
    path = tmp_path / "blocks.gds"
    layout.write(str(path))
    return path


def test_nofill_over_every_group(tmp_path):
    result = run(draw_blocks(tmp_path), "--nofill")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "NOFILL  pass  0 violations (6 devices in 4 matched groups)" in result.stdout


def test_nofill_not_checked_without_the_option(tmp_path):
    result = run(draw_blocks(tmp_path, skip=("gamlow_amp",)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "NOFILL" not in result.stdout


def test_nofill_device_outside(tmp_path):
    # the mirror's cascode at (100, 10) to (105, 15) sticks out above an area ending at y = 12
    result = run(draw_blocks(tmp_path, cover={"gamlow_mirror": (-3, -3, 8, 12)}), "--nofill")
    assert result.returncode == 1
    assert flagged(result) == ["NOFILL"]
    assert places(result, "NOFILL") == [pytest.approx((102.5, 12.5), abs=0.002)]
    assert "mirror device gamlow_mirror_cascode" in result.stdout


def test_nofill_one_layer_missing(tmp_path):
    result = run(draw_blocks(tmp_path, drop_layer=(30, 23)), "--nofill")
    assert result.returncode == 1
    assert places(result, "NOFILL") == [(2.5, 2.5), (12.5, 2.5)]
    assert "on Metal3.nofill" in result.stdout
    assert "Activ.nofill" not in result.stdout


def test_nofill_hole_over_the_device_counts_as_covered(tmp_path):
    result = run(draw_blocks(tmp_path, hole=True), "--nofill")
    assert result.returncode == 0, result.stdout + result.stderr


def test_nofill_unmatched_device_left_alone(tmp_path):
    # gamlow_amp_pmosHV_w4_l10 at (260, 0) lies outside the amplifier's area
    result = run(draw_blocks(tmp_path), "--nofill")
    assert "gamlow_amp_pmosHV_w4_l10" not in result.stdout


def test_nofill_group_without_devices_fails(tmp_path):
    result = run(draw_blocks(tmp_path, skip=("gamlow_amp",)), "--nofill")
    assert result.returncode == 1
    assert "group input pair: no device" in result.stdout
    assert "group load: no device" in result.stdout
