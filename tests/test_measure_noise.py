"""Known-answer tests of gamlow_measure.noise (density at 100 Hz, integrated noise)."""

import math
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
from gamlow_measure.noise import (main, measure_file, noise_figures,  # noqa: E402
                                  power_law_integral)

MODULE = "gamlow_measure.noise"


def run(*args):
    return in_process(main, *args)


def run_subprocesses(cases):
    return subprocesses(MODULE, cases)


SUBPROCESS_CASES = {
    "flat": [CASES / "noise_flat.txt"],
    "flat_desc": [CASES / "noise_flat_desc.txt", "--column", "onoise_spectrum", "--at", "100",
                  "--band", "0.5", "150"],
    "from_1hz": [CASES / "noise_from_1hz.txt"],
    "negative": [CASES / "noise_negative.txt"],
}


@pytest.fixture(scope="module")
def procs():
    return run_subprocesses(SUBPROCESS_CASES)


NAMES = ["density_100hz", "integrated_0p5_150hz"]


def test_subprocess_cli(procs):
    flat = figures(procs["flat"])
    assert list(flat) == NAMES
    assert procs["flat"].stdout.splitlines()[0] == "density_100hz = 1"
    assert flat["integrated_0p5_150hz"] == pytest.approx(12.2270193, rel=1e-8)
    assert figures(procs["flat_desc"]) == flat
    assert_fails(procs["from_1hz"], "starts at 1 Hz", "0.5")
    assert_fails(procs["negative"], "not positive")


# S = 1 uV/rtHz flat, 0.1 .. 1000 Hz: density 1.0 uV/rtHz;
# integral = sqrt(1e-12 * (150 - 0.5)) = sqrt(149.5) uV = 12.2270193 uVrms.
# (S^2 summed as S, or V for uV, or 0.5 .. 150 as 0 .. 150, all miss this.)
@pytest.mark.parametrize("case", ["noise_flat.txt", "noise_flat_desc.txt"])
def test_flat(case):
    f = figures(run(CASES / case))
    assert f["density_100hz"] == pytest.approx(1.0, rel=1e-9)
    assert f["integrated_0p5_150hz"] == pytest.approx(12.2270193, rel=1e-8)
    assert f["integrated_0p5_150hz"] == pytest.approx(math.sqrt(149.5), rel=1e-8)


# S^2 = 1e-12 / f (1/f noise): density at 100 Hz = 1e-6 / 10 V = 0.1 uV/rtHz;
# integral = sqrt(1e-12 * ln(150 / 0.5)) = sqrt(ln 300) uV = 2.38825930 uVrms.
# A trapezoid on the 10-per-decade points would be about 0.1% high.
# The file in descending order catches a reader that sorts the frequencies and
# leaves the densities in file order: it reads 1e-6 / sqrt(10) at 100 Hz, 3.2 times high.
@pytest.mark.parametrize("case", ["noise_one_over_f.txt", "noise_one_over_f_desc.txt"])
def test_one_over_f(case):
    r = measure_file(str(CASES / case))
    assert r.density == pytest.approx(0.1e-6, rel=1e-7)
    assert r.integrated == pytest.approx(2.38825930e-6, rel=1e-7)
    assert r.integrated == pytest.approx(1e-6 * math.sqrt(math.log(300)), rel=1e-7)
    f = figures(run(CASES / case))
    assert f["density_100hz"] == pytest.approx(0.1, rel=1e-7)
    assert f["integrated_0p5_150hz"] == pytest.approx(2.38825930, rel=1e-7)


# S^2 = 4e-12 f^-1.15 (S = 2e-6 f^-0.575):
# density at 100 Hz = 2e-6 * 10^-1.15 V = 0.141589157 uV/rtHz;
# integral^2 = 4e-12 / 0.15 * (0.5^-0.15 - 150^-0.15), integral = 4.12457960 uVrms.
@pytest.mark.parametrize("case", ["noise_f115.txt", "noise_f115_desc.txt"])
def test_power_law_f115(case):
    f = figures(run(CASES / case, "--column", "onoise_spectrum"))
    assert f["density_100hz"] == pytest.approx(0.141589157, rel=1e-7)
    assert f["integrated_0p5_150hz"] == pytest.approx(4.12457960, rel=1e-7)
    closed = math.sqrt(4e-12 / 0.15 * (0.5 ** -0.15 - 150 ** -0.15)) * 1e6
    assert f["integrated_0p5_150hz"] == pytest.approx(closed, rel=1e-7)


def test_default_column_is_second():
    # noise_f115.txt has inoise_spectrum (flat 3 uV/rtHz) second: 3 and 3 sqrt(149.5)
    f = figures(run(CASES / "noise_f115.txt"))
    assert f["density_100hz"] == pytest.approx(3.0, rel=1e-9)
    assert f["integrated_0p5_150hz"] == pytest.approx(36.6810578, rel=1e-8)


def test_names_follow_options():
    # flat 1 uV/rtHz from 1 to 100 Hz: sqrt(99) = 9.94987437 uVrms
    proc = run(CASES / "noise_flat.txt", "--at", "10", "--band", "1", "100")
    assert figures(proc) == pytest.approx({"density_10hz": 1.0, "integrated_1_100hz": 9.94987437})


def test_power_law_integral_cases():
    # k = 0 (flat): pa (fb - fa);  k = 1: pa fa (r^2 - 1) / 2;  k = -1: pa fa ln r;  k = -2: pa fa (1 - 1/r)
    assert power_law_integral(2.0, 8.0, 3.0, 3.0) == pytest.approx(18.0, rel=1e-12)
    assert power_law_integral(2.0, 8.0, 3.0, 12.0) == pytest.approx(3.0 * 2.0 * 15 / 2, rel=1e-12)
    assert power_law_integral(2.0, 8.0, 3.0, 0.75) == pytest.approx(3.0 * 2.0 * math.log(4), rel=1e-12)
    assert power_law_integral(2.0, 8.0, 3.0, 3.0 / 16) == pytest.approx(3.0 * 2.0 * 0.75, rel=1e-12)
    # next to k = -1 the result moves smoothly
    near = power_law_integral(2.0, 8.0, 3.0, 0.75 * (1 + 1e-10))
    assert near == pytest.approx(3.0 * 2.0 * math.log(4), rel=1e-9)


def test_band_edge_within_tolerance():
    freq = np.array([0.5000002, 1.0, 10.0, 100.0, 149.99999])
    r = noise_figures(freq, np.full(5, 1e-6))
    assert r.integrated == pytest.approx(math.sqrt(1e-12 * (149.99999 - 0.5000002)), rel=1e-12)


@pytest.mark.parametrize("args, words", [
    (["noise_from_1hz.txt"], ["starts at 1 Hz", "band start 0.5"]),
    (["noise_flat.txt", "--band", "0.5", "2000"], ["ends at 1000", "2000"]),
    (["noise_to_90hz.txt", "--band", "0.5", "80"], ["ends at 90", "100"]),
    (["noise_negative.txt"], ["not positive"]),
    (["noise_zero.txt"], ["not positive"]),
    (["noise_garbled.txt"], ["noise_garbled.txt:16", "1.0e-06V"]),
    (["tempco_nan.txt"], ["not finite"]),
    (["tempco_empty.txt"], ["empty file"]),
    (["no_such_file.txt"], ["no such file"]),
    (["noise_flat.txt", "--band", "150", "0.5"], ["not below"]),
    (["noise_flat.txt", "--column", "inoise_spectrum"], ["inoise_spectrum"]),
    (["noise_flat.txt", "--band", "0.5"], ["--band"]),
])
def test_cli_failures(args, words):
    assert_fails(run(CASES / args[0], *args[1:]), *words)


def test_api_failures():
    f = np.logspace(-1, 3, 41)
    with pytest.raises(MeasureError):
        noise_figures(f, np.where(f > 10, np.nan, 1e-6))
    with pytest.raises(MeasureError):
        noise_figures(np.concatenate(([0.0], f)), np.full(42, 1e-6))  # f = 0
    with pytest.raises(MeasureError):
        noise_figures(np.concatenate((f, [1.0])), np.full(42, 1e-6))  # repeated f
    with pytest.raises(MeasureError):
        noise_figures([0.4, 200.0], [1e-6, 1e-6])  # two points: too few


def test_cases_match_generator():
    assert stale_cases("noise_cases") == [], "run tests/cases/make_cases.py"
