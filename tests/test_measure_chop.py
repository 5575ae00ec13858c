"""Known-answer tests of the chopped measures: settle over whole periods, ripple and mean."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_measure import ripple, settle  # noqa: E402
from gamlow_measure.common import MeasureError  # noqa: E402
from gamlow_measure.periods import running_mean, whole_periods  # noqa: E402
from measure_cli import CASES, assert_fails, figures, in_process, stale_cases, subprocesses  # noqa: E402

US = 1e-6


def run_settle(*args):
    return in_process(settle.main, *args)


def run_ripple(*args):
    return in_process(ripple.main, *args)


def chop(name, events="events"):
    return CASES / f"settle_chop{name}.txt", CASES / f"settle_chop{name}.{events}"


# Running mean over one period

def test_mean_of_a_ramp_is_the_ramp_on_any_grid():
    # steps of 0.13 and 0.29 us, a period of 1 us: not a whole number of samples
    t = np.cumsum(np.tile([0.13, 0.29], 40)) * US
    v = 0.5 + 2e4 * t
    mean_t, mean_v = running_mean(t, v, 1 * US)
    assert mean_t[0] == pytest.approx(t[0] + 0.5 * US, abs=1e-15)
    assert mean_t[-1] == pytest.approx(t[-1] - 0.5 * US, abs=1e-15)
    assert np.max(np.abs(mean_v - (0.5 + 2e4 * mean_t))) < 1e-12


def test_mean_of_a_square_wave_is_flat():
    # 1 V peak-to-peak square at 1 MHz on 2 V, its edges sampled, the rest every 0.07 us
    edges = [n * 0.5 + d for n in range(11) for d in (-0.001, 0.001)]
    t = np.unique(np.concatenate((np.arange(0.0, 5.0, 0.07), edges)))
    t = t[(t >= 0) & (t <= 5.0)] * US
    phase = (t / US) % 1.0
    v = 2.0 + np.interp(phase, [0, 0.001, 0.499, 0.501, 0.999, 1.0], [0, 0.5, 0.5, -0.5, -0.5, 0])
    _, mean_v = running_mean(t, v, 1 * US)
    assert np.max(np.abs(mean_v - 2.0)) < 1e-9


def test_mean_needs_more_than_one_period():
    t = np.linspace(0, 1 * US, 11)
    with pytest.raises(MeasureError, match="not longer than one period"):
        running_mean(t, np.ones(11), 1 * US)
    with pytest.raises(MeasureError, match="positive"):
        running_mean(t, np.ones(11), 0.0)
    with pytest.raises(MeasureError, match="positive"):
        running_mean(t, np.ones(11), -1 * US)
    with pytest.raises(MeasureError, match="finite"):
        running_mean(t, np.ones(11), math.nan)


def test_whole_periods_drop_the_rest():
    spans = whole_periods(0.3 * US, 3.2 * US, 1 * US)
    assert [a / US for a, _ in spans] == pytest.approx([0.3, 1.3])
    assert spans[-1][1] / US == pytest.approx(2.3, abs=1e-12)
    assert len(whole_periods(0.0, 3 * US, 1 * US)) == 3  # an exact fit keeps its last period
    with pytest.raises(MeasureError, match="no whole period"):
        whole_periods(0.0, 0.9 * US, 1 * US)


# Settle and overshoot over whole periods

def test_settle_with_period_gives_the_exponential():
    # tau 2 us from 2 us with a 0.7% triangle at 1 MHz. The mean over a centred
    # period scales the exponential by sinh(x)/x, x = P/(2 tau), so it enters
    # the 1% band at tau ln(100 sinh(x)/x) = 9.23113 us after T_REF
    x = 0.25
    expected = 2 * math.log(100 * math.sinh(x) / x)
    f = figures(run_settle(*chop(""), "--period", "1e-6"))
    assert f["settle_time"] == pytest.approx(expected, abs=1e-3)
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_settle_period_from_the_event_file():
    f = figures(run_settle(CASES / "settle_chop.txt", CASES / "settle_chop_period.events"))
    assert f["settle_time"] == pytest.approx(9.23113, abs=1e-3)


def test_settle_without_period_sees_the_ripple():
    # the ripple's crests leave the band until the exponential is within about 0.6%
    f = figures(run_settle(*chop("")))
    assert f["settle_time"] > 9.23 + 1.5


def test_overshoot_with_period_reads_the_plateau():
    # plateau of 1.26 V on 1.2 V (5%) under a 0.7% square; the fall crosses 1.212 V
    # at 15.2 us, 13.2 us after T_REF
    f = figures(run_settle(*chop("_bump"), "--period", "1e-6"))
    assert f["overshoot_pct"] == pytest.approx(5.0, abs=1e-6)
    assert f["settle_time"] == pytest.approx(13.2, abs=1e-6)
    without = figures(run_settle(*chop("_bump")))
    assert without["overshoot_pct"] > 5.3
    assert without["settle_time"] > 13.4


@pytest.mark.parametrize("args, words", [
    ([*chop("_short"), "--period", "1e-6"], ["not longer than one period"]),
    ([*chop(""), "--period", "0"], ["period 0", "positive"]),
    ([*chop(""), "--period=-1e-6"], ["positive"]),
    ([*chop(""), "--period", "nan"], ["finite"]),
    ([*chop(""), "--period", "x"], ["--period"]),
    ([CASES / "settle_chop.txt", CASES / "settle_chop_two_periods.events"], ["periods disagree"]),
    ([CASES / "settle_chop.txt", CASES / "settle_chop_period.events", "--period", "2e-6"],
     ["periods disagree"]),
    ([CASES / "settle_chop.txt", CASES / "settle_chop_early.events", "--period", "1e-6"],
     ["half a period"]),
    ([CASES / "no_such.txt", CASES / "settle_chop.events", "--period", "1e-6"], ["no such file"]),
    ([CASES / "tempco_garbled.txt", CASES / "settle_chop.events", "--period", "1e-6"],
     ["tempco_garbled.txt:15"]),
])
def test_settle_period_failures(args, words):
    assert_fails(run_settle(*args), *words)


def test_period_line_parsing():
    assert settle.parse_period_line("period = 5e-07") == 5e-07
    assert settle.parse_period_line("event = 1 2 3") is None
    for bad in ["period = ", "period = 1e-6 2e-6", "period = x", "period = 0", "period = -1e-6"]:
        with pytest.raises(MeasureError):
            settle.parse_period_line(bad)


# Ripple and mean

def test_square_wave_ripple_and_mean():
    # 500 uV peak-to-peak on 1.2 V; the window starts 0.3 us after an edge
    f = figures(run_ripple(CASES / "ripple_square.txt", CASES / "ripple_square.window",
                           "--period", "1e-6"))
    assert f["ripple_uvpp"] == pytest.approx(500.0, abs=1e-3)
    assert f["vref_mean"] == pytest.approx(1.2, abs=1e-9)
    assert f["ripple_periods"] == 9


def test_triangle_ripple_and_mean():
    # 300 uV peak-to-peak on 1.17 V at 2 MHz, window 5.1 to 9 us: seven periods
    f = figures(run_ripple(CASES / "ripple_triangle.txt", CASES / "ripple_triangle.window",
                           "--period", "5e-7"))
    assert f["ripple_uvpp"] == pytest.approx(300.0, abs=1e-3)
    assert f["vref_mean"] == pytest.approx(1.17, abs=1e-9)
    assert f["ripple_periods"] == 7


def test_period_from_the_window_file():
    f = figures(run_ripple(CASES / "ripple_square.txt", CASES / "ripple_square_period.window"))
    assert f["ripple_uvpp"] == pytest.approx(500.0, abs=1e-3)


@pytest.mark.parametrize("wave, worst", [("ab", 9), ("ba", 1)])
def test_worst_period_is_reported_in_either_order(wave, worst):
    # 400 uV then 700 uV, or the reverse, each over 8 of the 16 periods
    f = figures(run_ripple(CASES / f"ripple_unequal_{wave}.txt", CASES / "ripple_unequal.window",
                           "--period", "1e-6"))
    assert f["ripple_uvpp"] == pytest.approx(700.0, abs=1e-3)
    assert f["ripple_worst_period"] == worst
    assert f["vref_mean"] == pytest.approx(1.2, abs=3e-6)


def test_ripple_api_known_answer():
    # a ramp adds nothing within a period beyond its own rise: 1 mV a period
    t = np.linspace(0, 10 * US, 1001)
    r = ripple.ripple(t, 1.2 + 1e3 * t, 1 * US, 9 * US, 1 * US)
    assert r.peak_to_peak == pytest.approx(1e-3, rel=1e-9)
    assert r.mean == pytest.approx(1.2 + 1e3 * 5 * US, rel=1e-12)
    assert r.periods == 8


@pytest.mark.parametrize("args, words", [
    ([CASES / "ripple_square.txt", CASES / "ripple_square.window"], ["no period"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_short.window", "--period", "1e-6"],
     ["no whole period"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_outside.window", "--period", "1e-6"],
     ["outside the waveform"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_two.window", "--period", "1e-6"], ["need one"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_none.window", "--period", "1e-6"], ["need one"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_garbled.window", "--period", "1e-6"],
     ["ripple_garbled.window:3"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_square_period.window", "--period", "5e-7"],
     ["periods disagree"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_square.window", "--period", "0"], ["positive"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_square.window", "--period=-1e-6"], ["positive"]),
    ([CASES / "ripple_square.txt", CASES / "no_such.window", "--period", "1e-6"], ["no such file"]),
    ([CASES / "no_such.txt", CASES / "ripple_square.window", "--period", "1e-6"], ["no such file"]),
    ([CASES / "tempco_garbled.txt", CASES / "ripple_square.window", "--period", "1e-6"],
     ["tempco_garbled.txt:15"]),
    ([CASES / "ripple_square.txt", CASES / "ripple_square.window", "--period", "1e-6",
      "--column", "v(nope)"], ["v(nope)"]),
])
def test_ripple_failures(args, words):
    assert_fails(run_ripple(*args), *words)


def test_window_line_parsing():
    assert ripple.parse_window_line("window = 1e-06 2e-06") == (1e-06, 2e-06)
    assert ripple.parse_window_line("* comment") is None
    assert ripple.parse_window_line("period = 1e-06") is None
    for bad in ["window = 1e-06", "window = 2e-06 1e-06", "window = 1e-06 x", "windo = 1 2",
                "window = 1 inf", "event = 1 2 3"]:
        with pytest.raises(MeasureError):
            ripple.parse_window_line(bad)


def test_command_lines_as_subprocesses():
    results = subprocesses("gamlow_measure.ripple", {
        "square": [CASES / "ripple_square.txt", CASES / "ripple_square.window", "--period", "1e-6"],
        "short": [CASES / "ripple_square.txt", CASES / "ripple_short.window", "--period", "1e-6"],
    })
    assert figures(results["square"])["ripple_uvpp"] == pytest.approx(500.0, abs=1e-3)
    assert_fails(results["short"], "no whole period")


def test_cases_match_generator():
    assert stale_cases("chop_cases") == [], "run tests/cases/make_cases.py"
