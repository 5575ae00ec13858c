"""Known-answer tests of the Gamlow model (gamlow_model)."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_measure.noise import integrated_noise, spectrum  # noqa: E402
from gamlow_model import bench, blocks, equations  # noqa: E402
from gamlow_model.blocks import BlockError  # noqa: E402
from gamlow_model.equations import Core, Errors, Gains, NoiseSources  # noqa: E402
from measure_cli import CASES, stale_cases  # noqa: E402

VT27 = equations.thermal_voltage(27.0)
LN32 = math.log(32.0)
FREQ = np.logspace(-1, 4, 101)


def ideal_core(r1=18e3, r2=81e3, vbe3=0.66, eta=1.0):
    """k = 1, no base current, and the unit current that the ln 32 term sets."""
    return Core(temp_c=27.0, iu=eta * VT27 * LN32 / r1, vbe3=vbe3, eta=eta, r1=r1, r2=r2,
                ra=0.0, rb=1e30, beta=1e30)


def flat(value):
    return np.full(FREQ.shape, value)


def silent_sources(**given):
    fields = dict(freq=FREQ, core_vref=flat(0.0), core_pair=flat(0.0), amp=flat(0.0),
                  legs=(flat(0.0), flat(0.0), flat(0.0)), leg_currents=(20e-6, 5e-6, 5e-6))
    fields.update(given)
    return NoiseSources(**fields)


# VREF from its parts

def test_ideal_core_gives_vbe3_plus_ptat():
    core = ideal_core()
    expected = 0.66 + (81e3 / 18e3) * VT27 * LN32
    assert equations.vref(core) == pytest.approx(expected, abs=1e-6)


def test_ptat_term_follows_r2_over_r1_and_eta():
    base = equations.vref(ideal_core(r2=81e3))
    assert equations.vref(ideal_core(r2=2 * 81e3)) - base == pytest.approx(
        4.5 * VT27 * LN32, abs=1e-6)
    # eta scales VBE1 - VBE2 and with it the unit current, so Q3 stays at its bias
    assert equations.vref(ideal_core(eta=1.02)) - base == pytest.approx(
        0.02 * 4.5 * VT27 * LN32, abs=1e-6)


def test_vbe_multiplier_scales_vbe3_by_k():
    core = replace(ideal_core(), ra=100e3, rb=800e3)
    assert core.k == pytest.approx(1.125, rel=1e-12)
    assert equations.vref(core) == pytest.approx(1.125 * 0.66 + 4.5 * VT27 * LN32, abs=1e-6)


def test_error_signs():
    core = ideal_core()
    base = equations.vref(core)
    assert equations.vref(core, Errors(e1=0.01)) > base
    assert equations.vref(core, Errors(e2=0.01)) < base
    assert equations.vref(core, Errors(e3=0.01)) > base
    assert equations.vref(core, Errors(offset=1e-3)) > base


def test_gains_match_closed_forms():
    core = ideal_core()
    gain = equations.gains(core)
    r_ratio = core.r2 / core.r1
    assert gain.e1 == pytest.approx(VT27 * (r_ratio + 1 / LN32), rel=1e-6)
    assert gain.offset == pytest.approx(r_ratio + 1 / LN32, rel=1e-6)
    assert gain.e3 == pytest.approx(core.r2 * core.iu + VT27, rel=1e-6)
    assert gain.e2 == pytest.approx(-(gain.e1 + gain.e3), rel=1e-6)


def test_leg_currents_with_offset():
    core = ideal_core()
    i2, i3 = equations.leg_currents(core, Errors(e3=0.02, offset=1e-3))
    assert i2 == pytest.approx(core.iu + 1e-3 / core.r1, rel=1e-12)
    assert i3 == pytest.approx(1.02 * i2, rel=1e-12)


# Noise: sources add in power, each times its gain

def test_two_white_sources_add_in_power():
    sources = silent_sources(amp=flat(1e-9), legs=(flat(0.0), flat(0.0), flat(1e-9 * 5e-6)))
    gain = Gains(offset=3.0, e1=0.0, e2=0.0, e3=4.0)
    assert np.allclose(equations.vref_noise(sources, gain), 5e-9, rtol=1e-12, atol=0)
    swapped = Gains(offset=4.0, e1=0.0, e2=0.0, e3=3.0)
    assert np.allclose(equations.vref_noise(sources, swapped), 5e-9, rtol=1e-12, atol=0)


def test_each_term_carries_its_own_gain():
    sources = silent_sources(core_vref=flat(1e-9), core_pair=flat(2e-9), amp=flat(3e-9),
                             legs=(flat(20e-6 * 1e-9), flat(5e-6 * 2e-9), flat(5e-6 * 3e-9)))
    gain = Gains(offset=5.0, e1=0.1, e2=-0.5, e3=0.4)
    terms = {name: math.sqrt(power[0]) for name, power in
             equations.noise_terms(sources, gain).items()}
    assert terms == pytest.approx({"core_vref": 1e-9, "core_pair": 1e-8, "amp": 1.5e-8,
                                   "leg1": 1e-10, "leg2": 1e-9, "leg3": 1.2e-9}, rel=1e-12)


def test_one_over_f_integrates_to_closed_form():
    # S(f)^2 = K/f through a gain of 2: band power 4 K ln(150/0.5)
    k = 1e-12
    sources = silent_sources(amp=np.sqrt(k / FREQ))
    gain = Gains(offset=2.0, e1=0.0, e2=0.0, e3=0.0)
    total = integrated_noise(*spectrum(FREQ, equations.vref_noise(sources, gain)), 0.5, 150.0)
    assert total == pytest.approx(math.sqrt(4 * k * math.log(300.0)), rel=1e-9)


def test_spread_is_sample_sigma():
    assert equations.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    with pytest.raises(equations.ModelError):
        equations.spread([1.0])
    with pytest.raises(equations.ModelError):
        equations.spread([1.0, float("nan")])


# Parameters from block results

def test_cases_match_generator():
    assert stale_cases("model_cases") == [], "run tests/cases/make_cases.py"


def test_core_parameters_from_node_voltages():
    (core,) = blocks.read_cores(str(CASES / "model_core.txt"))
    assert core.iu == pytest.approx(5e-6, rel=1e-12)
    assert core.r1 == pytest.approx(18e3, rel=1e-7)
    assert core.r2 == pytest.approx(81e3, rel=1e-7)
    assert core.ra == pytest.approx(100e3, rel=1e-9)
    assert core.rb == pytest.approx(800e3, rel=1e-9)
    assert core.k == pytest.approx(1.125, rel=1e-9)
    assert core.beta == pytest.approx(100.0, rel=1e-5)
    assert core.vbe3 == pytest.approx(0.66, abs=1e-12)
    assert core.eta == pytest.approx(0.09 / (VT27 * LN32), rel=1e-7)
    # With no errors the model gives back the core bench's VREF
    assert equations.vref(core) == pytest.approx(1.15163366, abs=1e-8)


def test_mirror_errors_and_offset_from_loop_result():
    (core,) = blocks.read_cores(str(CASES / "model_core.txt"))
    (loop,) = blocks.read_loops(str(CASES / "model_loop.txt"), [core])
    assert loop.errors.e1 == pytest.approx(0.01, rel=1e-9)
    assert loop.errors.e3 == pytest.approx(0.02, rel=1e-9)
    assert loop.errors.e2 == 0.0
    assert loop.errors.offset == pytest.approx(1e-4, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("model_core_open.txt", "loop is open"),
    ("model_core_missing_column.txt", "no column"),
    ("model_core_garbled.txt", "cannot read"),
    ("model_core_absent.txt", "no such file"),
])
def test_bad_core_result_fails(name, message):
    with pytest.raises(BlockError, match=message):
        blocks.read_cores(str(CASES / name))


@pytest.mark.parametrize("name, message", [
    ("model_loop_stuck.txt", "servo is stuck"),
    ("model_loop_leg2_off.txt", "gate loop is open"),
    ("model_loop_other_temp.txt", "against the core"),
])
def test_bad_loop_result_fails(name, message):
    (core,) = blocks.read_cores(str(CASES / "model_core.txt"))
    with pytest.raises(BlockError, match=message):
        blocks.read_loops(str(CASES / name), [core])


def test_reference_log_needs_both_lines():
    assert blocks.reference_figures("vref_op = 1.2\nloop_error_mv = 0.01\n", "x") == (1.2, 0.01)
    with pytest.raises(BlockError, match="loop_error_mv"):
        blocks.reference_figures("vref_op = 1.2\n", "x")
    with pytest.raises(BlockError, match="cannot read"):
        blocks.reference_figures("vref_op = 1.2V\nloop_error_mv = 0.01\n", "x")


# The bench's own steps

def test_mismatch_header_switches_sections_and_seed(tmp_path):
    kit = CASES / "kit_sections"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/cornerMOShv.lib mos_tt\n.lib {kit}/cornerDIO.lib dio_tt\n"
                      ".option seed=1 method=gear\n")
    text = bench.mismatch_header(header, tmp_path / "sample", seed=7).read_text()
    assert f".lib {kit}/cornerMOShv.lib mos_tt_mismatch" in text
    assert f".lib {kit}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text


def test_mismatch_header_fails_without_section_or_seed(tmp_path):
    kit = CASES / "kit_sections"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/cornerMOShv.lib mos_ss\n.option seed=1\n")
    with pytest.raises(bench.DeckError, match="no section mos_ss_mismatch"):
        bench.mismatch_header(header, tmp_path / "sample", seed=2)
    header.write_text(f".lib {kit}/cornerMOShv.lib mos_tt\n.option method=gear\n")
    with pytest.raises(bench.DeckError, match="seed"):
        bench.mismatch_header(header, tmp_path / "sample", seed=2)


def test_failed_simulation_fails(tmp_path):
    good = "model test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    bench.run_deck(tmp_path / "good", "good", good)
    bad = "model test\nV1 a 0 1\nX1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.DeckError):
        bench.run_deck(tmp_path / "bad", "bad", bad)


def test_bench_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    code = bench.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "x")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


# Trim: what a one-time trim at 27 C leaves over temperature

TEMPS = np.array([-40.0, 27.0, 85.0])
I3 = 5e-6 * (TEMPS + 273.15) / 300.15
VBE3 = 0.7 - 2e-3 * (TEMPS - 27.0)
TARGET = 1.165
RSEG = 278.0
STEP = RSEG * 5e-6


def flat_drift():
    """A nominal reference that is exactly on target at every temperature."""
    return equations.Drift(temps=TEMPS, vref=np.full(3, TARGET), vbe3=VBE3, i3=I3)


def test_code_moves_r2_by_its_segments():
    core = ideal_core()
    _, i3 = equations.leg_currents(core, Errors())
    assert equations.vref_at_code(core, Errors(), 5, RSEG) - equations.vref(core) == pytest.approx(
        5 * RSEG * i3, rel=1e-9)
    assert equations.vref_at_code(core, Errors(), -32, RSEG) < equations.vref(core)


def test_ptat_error_trims_to_its_quantisation():
    nominal = flat_drift()
    # 5.3 steps high at 27 C, all PTAT: code -5, 0.3 of a step left, scaling with I3
    curve = equations.untrimmed(nominal, 27.0, 5.3 * STEP, 0.0, 0.0)
    code, trimmed = equations.trimmed(nominal, curve, RSEG, TARGET)
    assert code == -5
    assert trimmed - TARGET == pytest.approx(0.3 * STEP * I3 / I3[1], rel=1e-9)
    # the same sample seen at a cold corner gives the same curve
    cold = equations.untrimmed(nominal, -40.0, 5.3 * STEP * I3[0] / I3[1], 0.0, 0.0)
    assert cold == pytest.approx(curve, rel=1e-12)


def test_error_below_target_takes_a_positive_code():
    nominal = flat_drift()
    curve = equations.untrimmed(nominal, 27.0, -7.0 * STEP, 0.0, 0.0)
    code, trimmed = equations.trimmed(nominal, curve, RSEG, TARGET)
    assert code == 7
    assert np.max(np.abs(trimmed - TARGET)) == pytest.approx(0.0, abs=1e-12)


def test_vbe_multiplier_error_leaves_its_non_ptat_part():
    nominal = flat_drift()
    # dk VBE3(27 C) is exactly 4 steps, so the code takes all of it at 27 C
    delta_k = 4 * STEP / 0.7
    curve = equations.untrimmed(nominal, 27.0, delta_k * 0.7, delta_k, 0.0)
    code, trimmed = equations.trimmed(nominal, curve, RSEG, TARGET)
    assert code == -4
    assert trimmed - TARGET == pytest.approx(delta_k * (VBE3 - 0.7 * I3 / I3[1]), abs=1e-12)
    assert trimmed[0] > TARGET and trimmed[2] < TARGET


def test_offset_leaves_one_less_the_ptat_share():
    nominal = flat_drift()
    offset_at_vref = 3 * STEP
    curve = equations.untrimmed(nominal, 85.0, offset_at_vref, 0.0, offset_at_vref)
    code, trimmed = equations.trimmed(nominal, curve, RSEG, TARGET)
    assert code == -3
    assert trimmed - TARGET == pytest.approx(offset_at_vref * (1 - I3 / I3[1]), abs=1e-12)
    assert trimmed[0] > TARGET and trimmed[2] < TARGET


def test_code_stops_at_the_range_ends():
    nominal = flat_drift()
    for delta, end in ((50 * STEP, -32), (-50 * STEP, 31)):
        code, _ = equations.trimmed(nominal, equations.untrimmed(nominal, 27.0, delta, 0.0, 0.0),
                                    RSEG, TARGET)
        assert code == end


def test_drift_needs_rising_temperatures_and_covers_the_trim_point():
    core = ideal_core()
    cold, hot = replace(core, temp_c=-40.0), replace(core, temp_c=85.0)
    built = equations.drift([cold, core, hot], [Errors()] * 3)
    assert built.vref[1] == pytest.approx(equations.vref(core), abs=1e-12)
    with pytest.raises(equations.ModelError):
        equations.drift([hot, core, cold], [Errors()] * 3)
    with pytest.raises(equations.ModelError):
        equations.drift([core], [Errors()])
    narrow = equations.Drift(temps=np.array([30.0, 85.0]), vref=np.ones(2), vbe3=np.ones(2),
                             i3=np.ones(2))
    with pytest.raises(equations.ModelError):
        narrow.at(27.0)


def test_trim_segment_from_the_string_ends():
    assert blocks.trim_segment(str(CASES / "model_trim.txt"), 5e-6) == pytest.approx(278.0, rel=1e-6)
    with pytest.raises(BlockError, match="do not rise"):
        blocks.trim_segment(str(CASES / "model_trim_reversed.txt"), 5e-6)
    with pytest.raises(BlockError, match="code 0"):
        blocks.trim_segment(str(CASES / "model_trim_off_middle.txt"), 5e-6)
    with pytest.raises(BlockError, match="no such file"):
        blocks.trim_segment(str(CASES / "model_trim_absent.txt"), 5e-6)


def test_failed_deck_is_run_again_with_each_fallback_then_fails(tmp_path, monkeypatch):
    calls = []

    def failing_first(folder, name, text):
        calls.append((name, text))
        if len(calls) == 1:
            raise bench.DeckError("timestep too small")
        return "ran"

    monkeypatch.setattr(bench, "run_deck", failing_first)
    monkeypatch.setattr(bench, "RETRIED", [])
    deck = "title\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert bench.run_deck_retried(tmp_path, "taps", deck) == "ran"
    assert calls[1][0] == "taps_retry1" and ".control\noptran 1 1 1 100n 40u 10u\nop" in calls[1][1]
    assert len(bench.RETRIED) == 1

    def always_failing(folder, name, text):
        calls.append((name, text))
        raise bench.DeckError(f"{name} failed")

    calls.clear()
    monkeypatch.setattr(bench, "run_deck", always_failing)
    with pytest.raises(bench.DeckError, match="taps failed"):
        bench.run_deck_retried(tmp_path, "taps", deck)
    assert [name for name, _ in calls] == ["taps", "taps_retry1", "taps_retry2", "taps_retry3"]
    assert ".option sparse\n.control" in calls[2][1] and ".option gmin=1e-12\n.control" in calls[3][1]

    # a deck with its own optran is not run again with the ramped one
    calls.clear()
    held = "title\nV1 a 0 1\n.control\noptran 0 0 0 20n 20u 0\nop\n.endc\n.end\n"
    with pytest.raises(bench.DeckError):
        bench.run_deck_retried(tmp_path, "cross", held)
    assert [name for name, _ in calls] == ["cross", "cross_retry2", "cross_retry3"]


def test_failed_deck_with_a_supply_is_run_again_from_power_up_guesses(tmp_path, monkeypatch):
    calls = []
    raw = (CASES / "powerup_two_points.raw").read_text(encoding="utf-8")

    def power_up_runs(folder, name, text):
        calls.append((name, text))
        if name == "taps":
            raise bench.DeckError("timestep too small")
        if name == "taps_powerup":
            (folder / "taps_powerup.raw").write_text(raw, encoding="utf-8")
        return "ran"

    monkeypatch.setattr(bench, "run_deck", power_up_runs)
    monkeypatch.setattr(bench, "RETRIED", [])
    deck = "title\nVsup sup 0 3.3\nRsup sup vdd 10\n.nodeset v(a)=1\n.control\nop\n.endc\n.end\n"
    assert bench.run_deck_retried(tmp_path, "taps", deck) == "ran"
    assert [name for name, _ in calls] == ["taps", "taps_powerup", "taps_retry0"]
    assert ".nodeset v(vdd)=3.29 v(xdut.na)=0.79" in calls[2][1] and "v(a)=1" not in calls[2][1]
    assert bench.RETRIED == [f"{tmp_path / 'taps'} with starting guesses from a power-up"]

    # a power-up that writes no point leaves the other reruns to come
    calls.clear()
    (tmp_path / "taps_powerup.raw").unlink()
    def no_point(folder, name, text):
        calls.append((name, text))
        if name in ("taps", "taps_retry1"):
            raise bench.DeckError("failed")
        return "ran"

    monkeypatch.setattr(bench, "run_deck", no_point)
    assert bench.run_deck_retried(tmp_path, "taps", deck) == "ran"
    assert [name for name, _ in calls] == ["taps", "taps_powerup", "taps_retry1", "taps_retry2"]
