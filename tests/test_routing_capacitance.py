"""Known answers of scripts/routing_capacitance.py on a two-block case."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import routing_capacitance  # noqa: E402

CASE = ROOT / "tests" / "cases" / "routing_capacitance"


def rows(folder=CASE, nets=("A", "B")):
    return routing_capacitance.routing(folder / "top.spice", folder / "top.sp", folder / "blocks", nets,
                                       cell="top")


def test_known_answer():
    # A: 40 + 10 fF flat, alpha.p 12 and beta.n 1 in the blocks
    # B: 10 + 25 fF flat, alpha.q 3 and beta.m 6 in the blocks
    (net_a, total_a, own_a, wiring_a), (net_b, total_b, own_b, wiring_b) = rows()
    assert (net_a, net_b) == ("A", "B")
    assert total_a == pytest.approx(50.0, abs=1e-9) and own_a == pytest.approx(13.0, abs=1e-9)
    assert wiring_a == pytest.approx(37.0, abs=1e-9)
    assert total_b == pytest.approx(35.0, abs=1e-9) and own_b == pytest.approx(9.0, abs=1e-9)
    assert wiring_b == pytest.approx(26.0, abs=1e-9)


def test_net_names_ignore_case():
    assert rows(nets=("a",))[0][3] == pytest.approx(37.0, abs=1e-9)


def test_command_line_prints_the_table():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "routing_capacitance.py"),
                             str(CASE / "top.spice"), str(CASE / "top.sp"), str(CASE / "blocks"), "B",
                             "--cell", "top"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].split() == ["B", "35.0", "9.0", "26.0"]


def test_missing_block_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "blocks" / "beta.spice").unlink()
    with pytest.raises(routing_capacitance.InputError, match="beta.spice"):
        rows(tmp_path / "case")


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    top = tmp_path / "case" / "top.spice"
    top.write_text(top.read_text().replace("2.5e-14", "2.5x-14"))
    with pytest.raises(routing_capacitance.InputError, match="cannot read"):
        rows(tmp_path / "case")


def test_unknown_net_fails():
    with pytest.raises(routing_capacitance.InputError, match="no capacitance on net C"):
        rows(nets=("C",))


def test_port_count_mismatch_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    schematic = tmp_path / "case" / "top.sp"
    schematic.write_text(schematic.read_text().replace("Xtwo B A VSS beta", "Xtwo B A beta"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "routing_capacitance.py"),
                             str(tmp_path / "case" / "top.spice"), str(schematic),
                             str(tmp_path / "case" / "blocks"), "A", "--cell", "top"],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "ports" in result.stderr
