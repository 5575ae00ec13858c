"""Known-answer tests of gamlow_measure.settle (settle time after each event)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_measure.common import MeasureError, read_wrdata  # noqa: E402
from measure_cli import (CASES, assert_fails, figures, in_process, stale_cases,  # noqa: E402
                         subprocesses)
from gamlow_measure.settle import main, measure_files, overshoot, parse_event_line, settle_time  # noqa: E402

MODULE = "gamlow_measure.settle"
US = 1e-6


def case(name):
    return CASES / f"settle_{name}.txt", CASES / f"settle_{name}.events"


def run(*args):
    return in_process(main, *args)


def run_subprocesses(cases):
    return subprocesses(MODULE, cases)


SUBPROCESS_CASES = {
    "exp": [*case("exp"), "--column", "v(vref)", "--band", "0.01", "--alive", "1.0", "1.35"],
    "two_ba": [CASES / "settle_two.txt", CASES / "settle_two_ba.events"],
    "dead": [*case("dead"), "--alive", "1.0", "1.35"],
    "unsettled": list(case("unsettled")),
}


@pytest.fixture(scope="module")
def procs():
    return run_subprocesses(SUBPROCESS_CASES)


def test_subprocess_cli(procs):
    exp = figures(procs["exp"])
    assert list(exp) == ["settle_time", "settle_time_1", "overshoot_pct", "overshoot_pct_1"]
    assert exp["settle_time"] == pytest.approx(5.10517019, abs=5e-4)
    assert figures(procs["two_ba"]) == {"settle_time": 7.0, "settle_time_1": 7.0, "settle_time_2": 3.0,
                                        "overshoot_pct": 0.0, "overshoot_pct_1": 0.0, "overshoot_pct_2": 0.0}
    assert_fails(procs["dead"], "not at an operating level")
    assert_fails(procs["unsettled"], "did not settle by T_END")


# v = 1.2 (1 - exp(-(t - 2 us) / 1 us)) from t0 = 2 us, T_REF = 1.5 us, final value at 27 us:
# |v - 1.2| <= 0.012 from t0 + tau ln(100); settle = 2 + 4.60517019 - 1.5 = 5.10517019 us.
# (Linear interpolation between samples 50 ns apart is good to about 1e-4 us.)
def test_exponential_approach():
    f = figures(run(*case("exp")))
    assert f["settle_time"] == pytest.approx(5.10517019, abs=5e-4)
    assert f["settle_time"] == pytest.approx(0.5 + math.log(100), abs=5e-4)
    assert f["settle_time_1"] == f["settle_time"]


def test_exponential_wider_band():
    # 5% band: t0 + tau ln(20) - T_REF = 0.5 + 2.99573227 = 3.49573227 us
    f = figures(run(*case("exp"), "--band", "0.05"))
    assert f["settle_time"] == pytest.approx(3.49573227, abs=5e-4)


def test_settled_before_t_ref_is_exactly_zero():
    # a glitch at 3 us lies before T_REF = 10 us and is ignored
    proc = run(*case("before"))
    assert proc.stdout.startswith("settle_time = 0\nsettle_time_1 = 0\n")
    # its overshoot is the largest ripple, 1.2 + 0.001 sin(33), over 1.2 + 0.001 sin(40)
    centre = 1.2 + 0.001 * math.sin(40)
    expected = (1.2 + 0.001 * math.sin(33) - centre) / centre * 100
    assert figures(proc)["overshoot_pct"] == pytest.approx(expected, abs=1e-5)  # 9 printed digits
    assert measure_files(*map(str, case("before")))[0][0] == 0.0


def test_settles_five_us_after_t_ref():
    # 1.176 V at 14 us to 1.2 V at 16 us crosses 1.188 V at 15 us; T_REF = 10 us
    f = figures(run(*case("5us")))
    assert f["settle_time"] == pytest.approx(5.0, abs=1e-9)


def test_ringing_gives_last_entry():
    # in at 12 us, out above 1.212 V at 14 us, in again at 17 us; T_REF = 10 us: 7 us, not 2 us
    f = figures(run(*case("ring")))
    assert f["settle_time"] == pytest.approx(7.0, abs=1e-9)


def test_supply_ramp_behind_resistance():
    # the pin v(vdd) stops at 2.6 V; T_REF = source at 2.7 V = 2.7/3.3 * 10 us = 8.18181818 us;
    # VREF enters the band at 11.9 us: 3.71818182 us
    f = figures(run(*case("ramp_resistive"), "--alive", "1.0", "1.35"))
    assert f["settle_time"] == pytest.approx(3.71818182, abs=1e-7)


def test_dead_reference_fails():
    proc = run(*case("dead"), "--alive", "1.0", "1.35")
    assert_fails(proc, "not at an operating level", "0.002")
    assert "settle_time" not in proc.stdout


def test_not_settled_at_t_end_fails():
    # tau = 20 us: 0.472 V at T_END = 10 us, far from the 1.19 V centre sampled at 100 us
    assert_fails(run(*case("unsettled")), "did not settle by T_END", "event 1")


# Drift of 0.3 mV/us from 1.2 V at 12 us to 1.26 V at 212 us, where the centre is read.
# The band's lower edge 0.99 * 1.26 = 1.2474 V is passed at 12 + 47.4/0.3 = 170 us.
def test_slow_drift_fails_by_an_early_t_end():
    assert_fails(run(CASES / "settle_drift.txt", CASES / "settle_drift_early.events"),
                 "did not settle by T_END", "event 1")


def test_slow_drift_gives_the_late_entry():
    f = figures(run(CASES / "settle_drift.txt", CASES / "settle_drift_late.events"))
    assert f["settle_time"] == pytest.approx(160.0, abs=1e-6)
    assert f["overshoot_pct"] == 0.0


def test_centre_at_t_end_hides_the_drift():
    # the old decks read the centre at T_END: 1.2084 V at 40 us, entered at 11.99 us
    table = read_wrdata(str(CASES / "settle_drift.txt"))
    _, v = table.column()
    early = settle_time(table.scale, v, 10 * US, 40 * US, 40 * US)
    assert early / US == pytest.approx(1.2084 * 0.99 / 0.6, abs=1e-6)


def test_excursion_after_t_end_fails():
    # in the band from 14 us, out above 1.212 V from 92.4 us to 115.2 us; T_END = 40 us
    assert_fails(run(*case("excursion")), "did not settle by T_END")


def test_excursion_overshoot():
    table = read_wrdata(str(CASES / "settle_excursion.txt"))
    _, v = table.column()
    peak = overshoot(table.scale, v, 0.0, 40 * US, 200 * US)
    assert peak == pytest.approx(0.05 / 1.2, abs=1e-12)


@pytest.mark.parametrize("events, first, second", [
    ("settle_two_ab.events", 3.0, 7.0),
    ("settle_two_ba.events", 7.0, 3.0),
])
def test_two_events_worst_is_reported(events, first, second):
    # power-up: in band at 13 us, T_REF 10 us: 3 us; enable: in band at 47 us, T_REF 40 us: 7 us
    f = figures(run(CASES / "settle_two.txt", CASES / events))
    assert list(f)[:3] == ["settle_time", "settle_time_1", "settle_time_2"]
    assert f["settle_time"] == pytest.approx(7.0, abs=1e-9)
    assert f["settle_time_1"] == pytest.approx(first, abs=1e-9)
    assert f["settle_time_2"] == pytest.approx(second, abs=1e-9)


def test_monotonic_approach_has_no_overshoot():
    # the exponential never passes its final value: exactly 0, never negative
    f = figures(run(*case("exp")))
    assert f["overshoot_pct"] == 0.0
    assert f["overshoot_pct_1"] == 0.0


def test_ringing_overshoot():
    # peak 1.236 V over a centre of 1.2 V
    f = figures(run(*case("ring")))
    assert f["overshoot_pct"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("events, first, second", [
    ("settle_peaks_ab.events", 5.0, 10.0),
    ("settle_peaks_ba.events", 10.0, 5.0),
])
def test_two_overshoots_worst_is_reported(events, first, second):
    # 1.26 V at 8 us lies before T_REF = 10 us but inside the power-up window, so it
    # counts (5%); the enable peak of 1.32 V gives 10%; neither is counted twice
    f = figures(run(CASES / "settle_peaks.txt", CASES / events))
    assert f["overshoot_pct"] == pytest.approx(10.0, abs=1e-9)
    assert f["overshoot_pct_1"] == pytest.approx(first, abs=1e-9)
    assert f["overshoot_pct_2"] == pytest.approx(second, abs=1e-9)
    # power-up already in band at T_REF; enable leaves 1.212 V at 42 + 3 * 0.108 / 0.12 us
    settle = sorted([f["settle_time_1"], f["settle_time_2"]])
    assert settle == pytest.approx([0.0, 4.7], abs=1e-9)


def test_overshoot_api():
    t = np.linspace(0, 10 * US, 101)
    dip = 1.2 - 0.1 * np.exp(-((t - 5 * US) / US) ** 2)  # only below the centre
    assert overshoot(t, dip, 0.0, t[-1], t[-1]) == 0.0
    bump = 1.2 + 0.12 * np.exp(-((t - 5 * US) / US) ** 2)  # 1.32 V at 5 us: 10%
    assert overshoot(t, bump, 0.0, t[-1], t[-1]) == pytest.approx(0.1, abs=1e-9)
    assert overshoot(t, -bump, 0.0, t[-1], t[-1]) == pytest.approx(0.1, abs=1e-9)
    assert overshoot(t, bump, 6 * US, t[-1], t[-1]) == pytest.approx(0.1 * math.exp(-1), abs=1e-9)
    with pytest.raises(MeasureError, match="0 V"):
        overshoot(t, np.zeros(101), 0.0, t[-1], t[-1])
    with pytest.raises(MeasureError, match="not before"):
        overshoot(t, bump, 6 * US, 6 * US, t[-1])


def test_from_above_and_negative_reference():
    t = np.linspace(0, 20 * US, 4001)
    tau = 1 * US
    above = 1.2 * (1 + np.exp(-t / tau))  # from 2.4 V down to 1.2 V
    assert settle_time(t, above, 0.0, t[-1], t[-1]) / US == pytest.approx(math.log(100), abs=1e-4)
    assert settle_time(t, -above, 0.0, t[-1], t[-1]) / US == pytest.approx(math.log(100), abs=1e-4)


def test_event_line_parsing():
    assert parse_event_line("   ") is None
    assert parse_event_line("* comment") is None
    assert parse_event_line("  # comment") is None
    e = parse_event_line("event = 1e-05 2e-05 3e-05")
    assert (e.t_ref, e.t_end, e.t_centre) == (1e-05, 2e-05, 3e-05)
    for bad in ["event = 1e-05 2e-05", "event = 1e-05 2e-05 3e-05 4e-05", "evnt = 1 2 3",
                "event 1 2 3", "event = 1 x 3", "event = 1 nan 3", "settle_time = 5"]:
        with pytest.raises(MeasureError):
            parse_event_line(bad)


@pytest.mark.parametrize("args, words", [
    ([CASES / "settle_two.txt", CASES / "settle_garbled.events"], ["settle_garbled.events:4"]),
    ([CASES / "settle_two.txt", CASES / "settle_none.events"], ["no 'event"]),
    ([CASES / "settle_two.txt", CASES / "no_such.events"], ["no such file"]),
    ([CASES / "no_such.txt", CASES / "settle_two_ab.events"], ["no such file"]),
    ([CASES / "tempco_garbled.txt", CASES / "settle_two_ab.events"], ["tempco_garbled.txt:15"]),
    ([CASES / "tempco_empty.txt", CASES / "settle_two_ab.events"], ["empty file"]),
    ([*case("5us"), "--column", "v(nope)"], ["v(nope)"]),
    ([*case("5us"), "--band", "0"], ["band"]),
    ([*case("5us"), "--alive", "1.35", "1.0"], ["alive"]),
    ([*case("5us"), "--alive", "1.0"], ["--alive"]),
    ([CASES / "settle_5us.txt", CASES / "settle_two_ab.events"], ["outside the waveform"]),
    ([CASES / "settle_5us.txt"], ["eventfile"]),
])
def test_cli_failures(args, words):
    assert_fails(run(*args), *words)


def test_api_failures():
    t = np.linspace(0, 10 * US, 11)
    v = np.full(11, 1.2)
    with pytest.raises(MeasureError, match="not before"):
        settle_time(t, v, 5 * US, 5 * US, 10 * US)
    with pytest.raises(MeasureError, match="not before"):
        settle_time(t, v, 6 * US, 5 * US, 10 * US)
    with pytest.raises(MeasureError, match="T_CENTRE .* is before T_END"):
        settle_time(t, v, 0.0, 8 * US, 6 * US)
    with pytest.raises(MeasureError, match="band is empty"):
        settle_time(t, np.zeros(11), 0.0, 10 * US, 10 * US)
    with pytest.raises(MeasureError, match="strictly increasing"):
        settle_time(t[::-1], v, 0.0, 10 * US, 10 * US)
    with pytest.raises(MeasureError, match="strictly increasing"):
        settle_time(np.concatenate((t, [10 * US])), np.full(12, 1.2), 0.0, 10 * US, 10 * US)
    with pytest.raises(MeasureError):
        settle_time(t, np.where(t > 5 * US, np.nan, 1.2), 0.0, 10 * US, 10 * US)


def test_cases_match_generator():
    assert stale_cases("settle_cases") == [], "run tests/cases/make_cases.py"
