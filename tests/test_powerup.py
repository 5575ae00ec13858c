"""Starting guesses from a power-up: the deck it builds and the point it reads."""

from pathlib import Path

import pytest

from gamlow_model import powerup
from gamlow_model.powerup import PowerUpError

CASES = Path(__file__).parent / "cases"

DECK = """Gamlow trim: every tap
.include header.spice
Vsup sup 0 3.3
Rsup sup vdd 10
Ren vdd en 10k
Xdut vdd 0 en vref gamlow
.nodeset v(xdut.na)=0.75 v(xdut.nb)=0.75
.control
set wr_singlescale
dc temp 27 27 1
wrdata taps.dat v(vref)
.endc
.end
"""


def test_powerup_ramps_the_supply_behind_rsup_and_drops_the_guesses():
    deck = powerup.powerup_deck(DECK, "taps_powerup.raw")
    assert "Rsup sup vdd 10" not in deck and "Rsup sup_ramped vdd 10" in deck
    assert "Bramp sup_ramped 0 v=v(sup)*min(max((time-1e-06)/1e-05, 0), 1)" in deck
    assert ".nodeset" not in deck
    control = deck.split(".control", 1)[1]
    assert "option temp=27\n" in control and "tran 20n 4e-05 3.99e-05 50n" in control
    assert "write taps_powerup.raw" in control and "wrdata" not in control


def test_powerup_takes_the_temperature_of_an_option_line_first():
    deck = DECK.replace("dc temp 27 27 1", "option temp=-40\ntran 1u 2u")
    assert "option temp=-40\n" in powerup.powerup_deck(deck, "x.raw")
    assert "option temp" not in powerup.powerup_deck(DECK.replace("dc temp 27 27 1", "op"), "x.raw")


def test_no_powerup_without_rsup_or_for_a_held_position():
    assert powerup.powerup_deck(DECK.replace("Rsup sup vdd 10", "Rsup sup vdd 1"), "x.raw") is None
    assert powerup.powerup_deck(DECK.replace("set wr_singlescale", "optran 0 0 0 20n 20u 0"), "x.raw") is None
    assert powerup.powerup_deck(DECK.split(".control")[0], "x.raw") is None


def test_last_point_reads_the_last_time_point_of_the_nodes():
    levels = powerup.last_point(CASES / "powerup_two_points.raw")
    # the model's inner node, the ramp's own node and the current are left out
    assert levels == {"vdd": 3.29, "xdut.na": 0.79}


def test_a_cut_or_missing_rawfile_fails():
    with pytest.raises(PowerUpError, match="do not make points"):
        powerup.last_point(CASES / "powerup_cut.raw")
    with pytest.raises(PowerUpError, match="cannot read"):
        powerup.last_point(CASES / "powerup_absent.raw")
    with pytest.raises(PowerUpError, match="not an ASCII rawfile"):
        powerup.last_point(CASES / "noise_flat.txt")


def test_nodesets_replace_the_decks_own_guesses():
    deck = powerup.with_nodesets(DECK, {"xdut.na": 0.79, "vdd": 3.29})
    assert "v(xdut.na)=0.75" not in deck
    assert ".nodeset v(vdd)=3.29 v(xdut.na)=0.79\n.control" in deck
    assert deck.split(".control", 1)[1] == DECK.split(".control", 1)[1]
    many = powerup.with_nodesets(DECK, {f"n{index}": 1.0 for index in range(17)})
    assert many.count(".nodeset ") == 3
