"""The chopped benches' readers: operating points, chopper positions and the divider's levels."""

from pathlib import Path

import pytest

from gamlow_chop_bench import circuit, held
from gamlow_chop_bench.circuit import CircuitError

CASES = Path(__file__).resolve().parent / "cases" / "held"
VDD = 3.3

SCHEMATIC = """.subckt gamlow VDD VSS EN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CHOP CLK
Xclock VDD VSS CLK CHOP on in_straight in_cross out_straight out_cross gamlow_clock
.ends gamlow
"""
FLAT = """.subckt gamlow VDD VSS EN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CHOP CLK
X12 xclock_s1 xclock_ck VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends gamlow
"""


def test_rawfile_gives_node_voltages_only():
    levels = held.read_rawfile(CASES / "straight.raw")
    assert levels["vref"] == pytest.approx(1.1654)
    assert levels["xdut.nb"] - levels["xdut.na"] == pytest.approx(0.3e-3)
    assert "vsup" not in levels and "i(vsup)" not in levels


@pytest.mark.parametrize("name", ["short.raw", "garbled.raw", "missing.raw"])
def test_broken_rawfile_fails(name):
    with pytest.raises(CircuitError):
        held.read_rawfile(CASES / name)


@pytest.mark.parametrize("name, position", [("straight.raw", "straight"), ("cross.raw", "cross")])
def test_each_position_is_recognised_and_the_other_refused(name, position):
    phases = held.phase_levels(held.read_rawfile(CASES / name))
    circuit.phase_check(phases, position, VDD)
    other = "cross" if position == "straight" else "straight"
    with pytest.raises(CircuitError):
        circuit.phase_check(phases, other, VDD)


def test_input_gap_is_neither_position():
    phases = held.phase_levels(held.read_rawfile(CASES / "gap.raw"))
    for position in ("straight", "cross"):
        with pytest.raises(CircuitError):
            circuit.phase_check(phases, position, VDD)


def test_missing_phase_line_fails():
    levels = held.read_rawfile(CASES / "straight.raw")
    del levels["xdut.out_cross"]
    with pytest.raises(CircuitError):
        held.phase_levels(levels)


def test_divider_levels_are_inverse_in_the_two_positions():
    straight = held.divider_nodeset(SCHEMATIC, "straight", VDD)
    cross = held.divider_nodeset(SCHEMATIC, "cross", VDD)
    assert "v(xdut.xclock.s1)=0 " in straight and "v(xdut.xclock.s2)=3.3 " in straight
    assert "v(xdut.xclock.s1)=3.3 " in cross and "v(xdut.xclock.s2)=0 " in cross
    # the reset inputs start high in both, so the divider is never cleared
    for text in (straight, cross):
        assert "v(xdut.xclock.chop_on)=3.3" in text and "v(xdut.on)=3.3" in text


def test_flat_extraction_names_the_divider_with_underscores():
    assert held.clock_prefix(SCHEMATIC) == "xdut.xclock."
    assert held.clock_prefix(FLAT) == "xdut.xclock_"
    assert "v(xdut.xclock_s1)=3.3" in held.divider_nodeset(FLAT, "cross", VDD)


def test_unknown_position_and_netlist_fail():
    with pytest.raises(CircuitError):
        held.divider_nodeset(SCHEMATIC, "diagonal", VDD)
    with pytest.raises(CircuitError):
        held.clock_prefix(".subckt other a b\n.ends other\n")


def test_trim_pins_carry_the_code_bits():
    pins = circuit.trim_pins((0, 1, 0, 0, 0, 1), VDD)
    assert "Vtrim4 trim4_src 0 3.3" in pins and "Vtrim0 trim0_src 0 3.3" in pins
    assert "Vtrim5 trim5_src 0 0" in pins


def test_bench_without_its_environment_or_files_fails(tmp_path, monkeypatch, capsys):
    from gamlow_chop_bench import stuck

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert stuck.main(["--header", "h.spice", "--netlist", "n.spice"]) == 1
    assert "not set: SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stuck.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "n.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_ripple_bench_refuses_more_picked_than_samples(tmp_path, monkeypatch, capsys):
    from gamlow_chop_bench import ripple

    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert ripple.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "n.spice"),
                        "--samples", "2", "--picked", "3"]) == 1
    assert "--picked must lie between 1 and --samples" in capsys.readouterr().err
