"""The wiring run's limit on extracted well and substrate resistors."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wiring" / "rc.spice"

spec = importlib.util.spec_from_file_location("wiring", ROOT / "scripts" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def resistors(path):
    return {words[0]: float(words[3]) for words in (line.split() for line in path.read_text().splitlines())
            if words and words[0][0] in "rR"}


def test_only_resistors_above_the_ceiling_change(tmp_path):
    netlist = tmp_path / "rc.spice"
    shutil.copy(CASE, netlist)
    assert wiring.limit_resistors(netlist, 1e5) == 2
    assert resistors(netlist) == {"Rw0": 12.5, "Rw1": 1e5, "rw2": 1e5, "Rw3": 1e5}
    text = netlist.read_text()
    assert "X0 A B VSS VSS sg13_hv_nmos w=1u l=1u" in text and "Cw0 A VSS 1e-15" in text


def test_a_lower_ceiling_reaches_wiring(tmp_path):
    netlist = tmp_path / "rc.spice"
    shutil.copy(CASE, netlist)
    assert wiring.limit_resistors(netlist, 10.0) == 4
    assert resistors(netlist)["Rw0"] == 10.0


def test_garbled_value_fails(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(CASE.read_text().replace("182579000", "1.8e8x"))
    with pytest.raises(SystemExit, match="cannot read"):
        wiring.limit_resistors(netlist, 1e5)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring.limit_resistors(tmp_path / "none.spice", 1e5)
