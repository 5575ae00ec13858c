"""Known-answer tests of gamlow_measure.tempco (box-method temperature coefficient)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_measure.common import MeasureError  # noqa: E402
from measure_cli import (CASES, assert_fails, figures, in_process, stale_cases,  # noqa: E402
                         subprocesses)
from gamlow_measure.tempco import box_tempco, main, measure_file  # noqa: E402

MODULE = "gamlow_measure.tempco"


def run(*args):
    return in_process(main, *args)


def run_subprocesses(cases):
    return subprocesses(MODULE, cases)


SUBPROCESS_CASES = {
    "asc": [CASES / "tempco_parabola_asc.txt"],
    "desc": [CASES / "tempco_parabola_desc.txt", "--column", "v(vref)"],
    "neg": [CASES / "tempco_linear_neg.txt", "--from", "-40", "--to", "85", "--nominal", "27"],
    "stops_80": [CASES / "tempco_stops_80.txt"],
    "missing": [CASES / "no_such_file.txt"],
    "bad_option": [CASES / "tempco_linear_pos.txt", "--from", "abc"],
}


@pytest.fixture(scope="module")
def procs():
    return run_subprocesses(SUBPROCESS_CASES)


def test_subprocess_cli(procs):
    up, down, neg = figures(procs["asc"]), figures(procs["desc"]), figures(procs["neg"])
    assert procs["asc"].stdout.splitlines()[0] == "box_ppm_per_c = 35.912"
    assert list(up) == ["box_ppm_per_c", "vref_min", "vref_max", "t_at_min", "t_at_max"]
    assert up == down
    assert neg["box_ppm_per_c"] == pytest.approx(83.3333333, rel=1e-7)
    assert neg["t_at_min"] == 85 and neg["t_at_max"] == -40
    assert_fails(procs["stops_80"], "ends at 80", "85")
    assert_fails(procs["missing"], "no such file")
    assert_fails(procs["bad_option"], "--from")


# V = 1.2 (1 - 1e-6 (T - 27)^2), swept -50 .. 100 C by 1 C, box over -40 .. 85 C:
# Vmax = V(27) = 1.2, Vmin = V(-40) = 1.2 (1 - 1e-6 * 67^2) = 1.1946132 (67 > 58),
# Vnom = 1.2, box = 1e-6 * 4489 / 125 * 1e6 = 35.912 ppm/C.
# (Were -50 .. 100 C not cut away, Vmin would be V(-50) and box 47.432.)
def test_parabola_known_box():
    r = measure_file(str(CASES / "tempco_parabola_asc.txt"))
    assert r.box_ppm_per_c == pytest.approx(35.912, rel=1e-6)
    assert r.vref_min == pytest.approx(1.1946132, rel=1e-8)
    assert r.vref_max == pytest.approx(1.2, rel=1e-8)
    assert r.t_at_min == -40
    assert r.t_at_max == 27


def test_parabola_cli_and_order():
    up = figures(run(CASES / "tempco_parabola_asc.txt"))
    down = figures(run(CASES / "tempco_parabola_desc.txt", "--column", "v(vref)"))
    assert list(up) == ["box_ppm_per_c", "vref_min", "vref_max", "t_at_min", "t_at_max"]
    assert up == down
    assert up["box_ppm_per_c"] == pytest.approx(35.912, rel=1e-6)
    assert up["t_at_min"] == -40 and up["t_at_max"] == 27


# Narrower range 0 .. 50 C: Vmax = V(27) = 1.2, Vmin = V(0) = 1.2 (1 - 729e-6),
# box = 729e-6 / 50 * 1e6 = 14.58 ppm/C.
def test_parabola_custom_range():
    f = figures(run(CASES / "tempco_parabola_asc.txt", "--from", "0", "--to", "50"))
    assert f["box_ppm_per_c"] == pytest.approx(14.58, rel=1e-6)
    assert f["t_at_min"] == 0 and f["t_at_max"] == 27


# V = 1.2 +- 1e-4 (T - 27), -40 .. 85 C by 5 C (27 C between points, interpolated exactly):
# box = 1e-4 * 125 / (1.2 * 125) * 1e6 = 83.3333333 ppm/C for either sign.
# Vnom from the nearest point (25 or 30 C) instead would be off by 1.7e-4 relative.
@pytest.mark.parametrize("case, t_min, t_max, v_min, v_max", [
    ("tempco_linear_pos.txt", -40, 85, 1.1933, 1.2058),
    ("tempco_linear_neg.txt", 85, -40, 1.1942, 1.2067),
])
def test_linear_either_slope(case, t_min, t_max, v_min, v_max):
    f = figures(run(CASES / case))
    assert f["box_ppm_per_c"] == pytest.approx(83.3333333, rel=1e-7)
    assert f["t_at_min"] == t_min and f["t_at_max"] == t_max
    assert f["vref_min"] == pytest.approx(v_min, rel=1e-8)
    assert f["vref_max"] == pytest.approx(v_max, rel=1e-8)


def test_nominal_option():
    # Vnom = V(85) = 1.2058: box = 0.0125 / (1.2058 * 125) * 1e6 = 82.9324929 ppm/C
    f = figures(run(CASES / "tempco_linear_pos.txt", "--nominal", "85"))
    assert f["box_ppm_per_c"] == pytest.approx(82.9324929, rel=1e-7)


def test_other_column():
    # v(vbe) = 0.7 - 2e-3 (T - 27): box = 2e-3 / 0.7 * 1e6 = 2857.14286 ppm/C
    f = figures(run(CASES / "tempco_linear_pos.txt", "--column", "v(vbe)"))
    assert f["box_ppm_per_c"] == pytest.approx(2857.14286, rel=1e-7)
    assert f["t_at_min"] == 85 and f["t_at_max"] == -40


def test_range_end_within_tolerance():
    t = np.array([-40.0000005, 0.0, 27.0, 60.0, 84.9999995])
    r = box_tempco(t, 1.2 + 1e-4 * (t - 27))
    assert r.box_ppm_per_c == pytest.approx(1e-4 * (84.9999995 + 40.0000005) / (1.2 * 125) * 1e6)


@pytest.mark.parametrize("args, words", [
    (["tempco_stops_80.txt"], ["ends at 80", "85"]),
    (["tempco_linear_pos.txt", "--from", "-45"], ["starts at -40", "-45"]),
    (["tempco_garbled.txt"], ["tempco_garbled.txt:15", "1.2O000000e+00"]),
    (["tempco_short_row.txt"], ["tempco_short_row.txt:15"]),
    (["tempco_nan.txt"], ["tempco_nan.txt:15", "not finite"]),
    (["tempco_duplicate.txt"], ["more than once"]),
    (["tempco_no_header.txt"], ["header"]),
    (["tempco_header_only.txt"], ["no data rows"]),
    (["tempco_empty.txt"], ["empty file"]),
    (["no_such_file.txt"], ["no such file"]),
    (["tempco_linear_pos.txt", "--column", "v(nope)"], ["v(nope)"]),
    (["tempco_linear_pos.txt", "--column", "temp-sweep"], ["scale"]),
    (["tempco_linear_pos.txt", "--from", "85", "--to", "-40"], ["not below"]),
    (["tempco_linear_pos.txt", "--nominal", "120"], ["nominal"]),
    (["tempco_linear_pos.txt", "--from", "abc"], ["--from"]),
    ([], ["file"]),
])
def test_cli_failures(args, words):
    args = [str(CASES / args[0]), *args[1:]] if args else []
    assert_fails(run(*args), *words)


def test_api_failures():
    t = np.linspace(-40, 85, 26)
    with pytest.raises(MeasureError):
        box_tempco(t, np.where(t == 25, np.nan, 1.2))
    with pytest.raises(MeasureError):
        box_tempco([-40.0, 85.0], [1.2, 1.21])  # two points: too few
    with pytest.raises(MeasureError):
        box_tempco(t, np.zeros_like(t))  # Vnom = 0


def test_cases_match_generator():
    assert stale_cases("tempco_cases") == [], "run tests/cases/make_cases.py"
