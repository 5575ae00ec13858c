"""Structural checks of the hand-written and generated netlists."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
OWN_CELLS = ["gamlow", "gamlow_core", "gamlow_mirror", "gamlow_amp", "gamlow_startup", "gamlow_enable"]


def cards(path):
    """Netlist cards with continuation lines joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def test_core_matches_its_generator(tmp_path):
    fresh = tmp_path / "gamlow_core.sp"
    subprocess.run([sys.executable, str(CELLS / "gamlow_core.py"), str(fresh)], check=True)
    assert fresh.read_text() == (CELLS / "gamlow_core.sp").read_text()


def test_core_unit_counts():
    text = (CELLS / "gamlow_core.sp").read_text()
    assert len(re.findall(r"^XQ1_\d+ na na vss vss npn13G2 Nx=1\b", text, re.M)) == 4
    assert len(re.findall(r"^XQ2_\d+ n2 n2 vss vss npn13G2 Nx=1\b", text, re.M)) == 32
    assert len(re.findall(r"^XQ3_\d+ n3 b3 vss vss npn13G2 Nx=1\b", text, re.M)) == 4


def test_mirror_ratio_is_four_to_one_to_one():
    lines = cards(CELLS / "gamlow_mirror.sp")
    cascode_drains = [line.split()[1] for line in lines if re.match(r"XC\d", line)]
    assert cascode_drains.count("na") == 4
    assert cascode_drains.count("nb") == 1
    assert cascode_drains.count("vref") == 1


def test_every_mos_has_junction_areas():
    for name in OWN_CELLS:
        for line in cards(CELLS / f"{name}.sp"):
            if "sg13_hv_" in line:
                for key in ("as=", "ad=", "ps=", "pd="):
                    assert key in line, f"{name}: {line}"


def test_no_multiplier_on_own_subcircuits():
    for path in list(CELLS.glob("*.sp")) + list(BENCHES.glob("*.sp")):
        for line in cards(path):
            if line.lower().startswith("x") and re.search(r"\bgamlow\w*\b", line):
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: {line}"


def test_loop_bench_places_the_blocks_as_the_top_does():
    top = [line for line in cards(CELLS / "gamlow.sp")
           if line.split()[0].lower().startswith(("x", "cw_"))]
    loop = cards(BENCHES / "loop.sp")

    def normal(line):
        # the bench's ground is 0 and its pins are lower case
        return " ".join("0" if word == "VSS" else word.lower() for word in line.split())

    expected = {normal(line) for line in top}
    expected.discard(normal("Xamp VDD VSS nb na gate casc nbias on off gamlow_amp"))
    expected.add("xamp vdd 0 nb na aout casc nbias on off gamlow_amp")
    placed = {normal(line) for line in loop if line.split()[0].lower().startswith(("x", "cw_"))}
    placed.discard("xload vref 0 cap_cmim w=57.7u l=57.7u")
    assert placed == expected
