"""Structural checks of the hand-written and generated netlists."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
OWN_CELLS = ["gamlow", "gamlow_core", "gamlow_mirror", "gamlow_amp", "gamlow_startup", "gamlow_enable",
             "gamlow_clock"]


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


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    assert match, f"cannot read {text!r} as a number"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def mos_cards(name):
    """(instance, drain, gate, source, bulk, parameters) of every MOS in a cell."""
    devices = []
    for line in cards(CELLS / f"{name}.sp"):
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv_"):
            params = dict(word.lower().split("=", 1) for word in words[6:])
            devices.append((words[0], *words[1:5], params))
    return devices


def subckt_ports(name):
    line = next(line for line in cards(CELLS / f"{name}.sp") if line.lower().startswith(".subckt"))
    return line.split()[2:]


def resistor_cards(name):
    """(instance, end, end, bulk, parameters) of every rppd in a cell."""
    resistors = []
    for line in cards(CELLS / f"{name}.sp"):
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            resistors.append((words[0], *words[1:4], dict(word.lower().split("=", 1) for word in words[5:])))
    return resistors


def test_mirror_units_have_one_source_resistor_each():
    # each unit's source reaches vdd through exactly one rppd of its own, all
    # of one size, and each dummy resistor has one end on vdd and the other open
    vdd, gate = subckt_ports("gamlow_mirror")[:2]
    units = [d for d in mos_cards("gamlow_mirror") if d[2] == gate]
    resistors = resistor_cards("gamlow_mirror")
    assert len(units) == 6
    for unit in units:
        source = unit[3]
        feeding = [r for r in resistors if source in r[1:3]]
        assert len(feeding) == 1, f"{unit[0]}: {len(feeding)} resistors on its source"
        assert set(feeding[0][1:3]) == {vdd, source}, f"{unit[0]}: {feeding[0][0]} is not from vdd"
        assert feeding[0][3] == vdd
    assert len({(r[4]["w"], r[4]["l"], r[4].get("b")) for r in resistors}) == 1
    ends = [net for r in resistors for net in r[1:3]] + [net for d in mos_cards("gamlow_mirror") for net in d[1:5]]
    dummies = [r for r in resistors if r[1] == vdd and ends.count(r[2]) == 1]
    assert len(resistors) == 6 + len(dummies) and dummies


def test_mirror_ratio_is_four_to_one_to_one():
    # every unit with its gate on the mirror gate and its source on vdd or on
    # its own source resistor, traced through the one cascode whose source is
    # its drain to a leg output
    vdd, gate, casc, leg1, leg2, leg3 = subckt_ports("gamlow_mirror")[:6]
    devices = mos_cards("gamlow_mirror")
    degenerated = {r[2] for r in resistor_cards("gamlow_mirror") if r[1] == vdd and r[2] != vdd}
    units = [d for d in devices if d[2] == gate and (d[3] == vdd or d[3] in degenerated)]
    outputs = []
    for unit in units:
        cascodes = [d for d in devices if d[3] == unit[1] and d[2] == casc]
        assert len(cascodes) == 1, f"{unit[0]} feeds {len(cascodes)} cascodes"
        assert all(d[3] != unit[1] for d in devices if d not in cascodes and d is not unit)
        outputs.append(cascodes[0][1])
    assert [outputs.count(net) for net in (leg1, leg2, leg3)] == [4, 1, 1]
    assert len(outputs) == 6
    assert len({(d[5]["w"], d[5]["l"]) for d in units}) == 1
    # dummies are the only other devices, with every terminal on vdd
    traced = {d[0] for d in units} | {d[0] for d in devices if d[2] == casc}
    others = [d for d in devices if d[0] not in traced]
    assert others and all(set(d[1:5]) == {vdd} for d in others)


def test_every_mos_has_junction_areas():
    # single-finger devices as drawn: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um)
    count = 0
    for name in OWN_CELLS:
        for instance, *_, params in mos_cards(name):
            where = f"{name} {instance}"
            assert params.get("ng") == "1", f"{where}: ng={params.get('ng')}"
            width = number(params["w"])
            for key in ("as", "ad"):
                assert number(params[key]) == pytest.approx(width * 0.34e-6, rel=1e-9, abs=0), where
            for key in ("ps", "pd"):
                assert number(params[key]) == pytest.approx(2 * (width + 0.34e-6), rel=1e-9, abs=0), where
            count += 1
    assert count > 50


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
    expected.discard(normal("Xamp VDD VSS nb na gate casc nbias on off in_straight in_cross out_straight out_cross gamlow_amp"))
    expected.add("xamp vdd 0 nb na aout casc nbias on off in_straight in_cross out_straight out_cross gamlow_amp")
    placed = {normal(line) for line in loop if line.split()[0].lower().startswith(("x", "cw_"))}
    placed.discard("xload vref 0 cap_cmim w=57.7u l=57.7u")
    assert placed == expected
