"""Known-answer and failure tests of the trim bench, with its decks replaced by case files."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_trim_bench import bench  # noqa: E402
from gamlow_trim_bench.figures import (Codes, Nodes, Sample, TrimError, bits, confirm,  # noqa: E402
                                       nearest_code, read_codes, read_sweep, read_taps, start_guess,
                                       summary, tap_nodes)
from measure_cli import CASES, in_process  # noqa: E402

VTRIM = 1.1645
FLAT = Nodes(taps=("xdut.r2",) + tuple(f"xdut.xtrim_t{i}" for i in range(1, 64)), amp="xdut.xamp_")


def taps(first, step):
    return first + step * np.arange(64)


def flat_netlist(ports="VDD VSS EN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0"):
    return (f".subckt gamlow {ports}\nR64 rtop xtrim_t63 1k\n"
            + "".join(f"R{i} xtrim_t{i} r2 1k\n" for i in range(1, 64)) + ".ends gamlow\n")


def fake_bench(monkeypatch, tmp_path, samples, codes="trim_codes_a.txt"):
    """Run bench.main with each sample's decks, and the code sweep, answered by the named case files."""
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    netlist = tmp_path / "gamlow.spice"
    netlist.write_text(flat_netlist())

    def run_deck(folder, name, text):
        if name == "codes":
            assert folder.name == "nominal"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / codes, folder / "codes.dat")
            return ""
        index = int(folder.name.split("_")[1])
        files = samples[index - 1]
        if name == "taps":
            shutil.copy(CASES / files[0], folder / "taps.dat")
        else:
            assert f"code {files[3]} " in text, text.splitlines()[0]
            shutil.copy(CASES / files[1], folder / "confirm.dat")
            shutil.copy(CASES / files[2][0], folder / "hot.dat")
            shutil.copy(CASES / files[2][1], folder / "cold.dat")
        return ""

    def mismatch_header(path, folder, seed):
        folder.mkdir(parents=True, exist_ok=True)
        return path

    monkeypatch.setattr(bench, "run_deck_retried", run_deck)
    monkeypatch.setattr(bench, "mismatch_header", mismatch_header)
    monkeypatch.setattr(bench, "VTRIM", VTRIM)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    return in_process(bench.main, "--header", header, "--netlist", netlist, "--samples", len(samples))


def printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


SAMPLE_A = ("trim_taps_a.txt", "trim_confirm_a.txt", ("trim_hot_a.txt", "trim_cold_a.txt"), 0)
SAMPLE_B = ("trim_taps_b.txt", "trim_confirm_b.txt", ("trim_hot_b.txt", "trim_cold_b.txt"), 4)


def test_case_files_match_their_generator(tmp_path):
    copy = tmp_path / "make_trim_cases.py"
    shutil.copy(CASES / "make_trim_cases.py", copy)
    subprocess.run([sys.executable, str(copy)], check=True)
    for path in sorted(tmp_path.glob("trim_*.txt")):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


@pytest.mark.parametrize("order", [(SAMPLE_A, SAMPLE_B), (SAMPLE_B, SAMPLE_A)])
def test_known_figures_in_both_orders(monkeypatch, tmp_path, order):
    result = fake_bench(monkeypatch, tmp_path, list(order))
    assert result.returncode == 0, result.stderr
    got = printed(result.stdout)

    # b's sweep is 2 mV below VTRIM at -40 C; a's is at most 1 mV above it
    assert got["trimmed_error_pct"] == pytest.approx(100 * 2e-3 / VTRIM, rel=1e-4)
    # b's swapped taps make a 3 mV step and one falling step
    assert got["step_max_pct"] == pytest.approx(100 * 3e-3 / VTRIM, rel=1e-4)
    assert got["nonmonotonic_steps"] == 1
    # a covers less downwards and less upwards than b
    assert got["range_low_pct"] == pytest.approx(100 * (1.12 / (1.12 + 32 * 1.4e-3) - 1), rel=1e-4)
    assert got["range_down_pct"] == pytest.approx(-got["range_low_pct"])
    assert got["range_high_pct"] == pytest.approx(100 * ((1.12 + 63 * 1.4e-3) / (1.12 + 32 * 1.4e-3) - 1),
                                                  rel=1e-4)
    assert (got["code_min"], got["code_max"]) == (0, 4)
    assert got["vtrim"] == VTRIM
    # VREF at code 000000: a reads 1.1648 V and b 1.164 V; the die without mismatch is a
    assert got["vref_code0_mean"] == pytest.approx((1.12 + 32 * 1.4e-3 + 1.11 + 32 * 1.5e-3) / 2, rel=1e-6)
    assert got["vref_code0_nominal"] == pytest.approx(1.12 + 32 * 1.4e-3, rel=1e-6)


# The crossed tree reads tap 36 at code 2, so b is trimmed to code 2
CROSSED_B = SAMPLE_B[:3] + (2,)


@pytest.mark.parametrize("order", [(SAMPLE_A, CROSSED_B), (CROSSED_B, SAMPLE_A)])
def test_crossed_bit_lines_are_counted_at_the_pin(monkeypatch, tmp_path, order):
    result = fake_bench(monkeypatch, tmp_path, list(order), codes="trim_codes_crossed.txt")
    assert result.returncode == 0, result.stderr
    got = printed(result.stdout)

    # eight groups of eight codes read taps 0 1 4 5 2 3 6 7, one step back in
    # each, and b's own string adds one
    assert got["nonmonotonic_steps"] == 9
    # from 5 to 2 the pin falls by three of a's 1.4 mV steps
    assert got["step_max_pct"] == pytest.approx(100 * 3 * 1.4e-3 / VTRIM, rel=1e-4)
    assert got["trimmed_error_pct"] == pytest.approx(100 * 2e-3 / VTRIM, rel=1e-4)
    assert (got["code_min"], got["code_max"]) == (0, 2)


@pytest.mark.parametrize("codes_case", ["trim_codes_open.txt", "trim_codes_pins.txt", "trim_codes_between.txt",
                                        "trim_codes_middle.txt", "trim_codes_short.txt",
                                        "trim_codes_garbled.txt", "no_such_file.txt"])
def test_bench_fails_on_a_bad_code_sweep(monkeypatch, tmp_path, codes_case):
    result = fake_bench(monkeypatch, tmp_path, [SAMPLE_A], codes=codes_case)
    assert result.returncode == 1
    assert "trim: error:" in result.stderr
    assert " = " not in result.stdout


def test_code_sweep_readings():
    a = taps(1.12, 1.4e-3)
    sound = read_codes(str(CASES / "trim_codes_a.txt"), FLAT, 3.3)
    assert list(sound.tree) == list(range(64))
    assert sound.vref == pytest.approx(a)

    # the string's kicks move pin and taps together, so the tree does not see
    # them, and VREF comes from the unkicked operating point at the start
    kicked = read_codes(str(CASES / "trim_codes_kicked.txt"), FLAT, 3.3)
    assert list(kicked.tree) == list(range(64))
    assert kicked.vref == pytest.approx(a, abs=1e-9)

    crossed = read_codes(str(CASES / "trim_codes_crossed.txt"), FLAT, 3.3)
    assert list(crossed.tree[:8]) == [0, 1, 4, 5, 2, 3, 6, 7]
    assert list(crossed.tree[32:40]) == [32, 33, 36, 37, 34, 35, 38, 39]

    for case, words in [("trim_codes_open.txt", "not running"), ("trim_codes_pins.txt", "pins at code -7"),
                        ("trim_codes_between.txt", "code 12 is no tap"),
                        ("trim_codes_middle.txt", "code 0 reads tap 33"), ("trim_codes_short.txt", "64 readings")]:
        with pytest.raises(TrimError, match=words):
            read_codes(str(CASES / case), FLAT, 3.3)
    # at a 3.6 V supply the 3.3 V bits read as neither level
    with pytest.raises(TrimError, match="pins at code -32"):
        read_codes(str(CASES / "trim_codes_a.txt"), FLAT, 5.0)


@pytest.mark.parametrize("taps_case", ["trim_taps_open.txt", "trim_taps_missing.txt",
                                       "trim_taps_garbled.txt", "no_such_file.txt"])
def test_bench_fails_on_a_bad_tap_reading(monkeypatch, tmp_path, taps_case):
    result = fake_bench(monkeypatch, tmp_path, [SAMPLE_A, (taps_case,) + SAMPLE_A[1:]])
    assert result.returncode == 1
    assert "trim: error:" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("sweeps", [("trim_hot_open.txt", "trim_cold_a.txt"), ("trim_hot_a.txt", "trim_cold_open_ramp.txt"),
                                    ("trim_hot_a.txt", "trim_cold_short.txt"), ("trim_hot_stuck.txt", "trim_cold_a.txt"),
                                    ("trim_hot_a.txt", "trim_hot_a.txt"), ("trim_hot_a.txt", "no_such_file.txt")])
def test_bench_fails_on_an_open_or_short_sweep(monkeypatch, tmp_path, sweeps):
    result = fake_bench(monkeypatch, tmp_path, [SAMPLE_A[:2] + (sweeps, 0)])
    assert result.returncode == 1
    assert "trim: error:" in result.stderr


def test_sweeps_out_of_25_c_are_joined_at_the_corner_supply():
    paths = [str(CASES / "trim_hot_b.txt"), str(CASES / "trim_cold_b.txt")]
    temps, vref = read_sweep(paths, FLAT, 2.7)
    # the three ramp points of each sweep, 5 mV off, are left out, and 25 C,
    # where both sweeps start, counts once
    assert (len(temps), min(temps), max(temps)) == (51, -40, 85)
    assert list(temps) == sorted(set(temps))
    assert max(vref) < 1.1645
    assert vref[np.argmax(temps)] == pytest.approx(1.1645 - 0.5e-3)
    assert vref[np.argmin(temps)] == pytest.approx(1.1645 - 2e-3)
    with pytest.raises(TrimError, match="at 3.6 V"):
        read_sweep(paths, FLAT, 3.6)


def test_sweeps_at_a_corner_of_3p3_v_meet_on_the_mean():
    # both cases are flat at 1.1645 V, the hot sweep 0.2 mV above the cold one
    paths = [str(CASES / "trim_hot_tt.txt"), str(CASES / "trim_cold_tt.txt")]
    temps, vref = read_sweep(paths, FLAT, 3.3)
    assert len(temps) == 51 and np.count_nonzero(np.abs(temps - 25) < 1e-6) == 1
    at = {round(t, 3): v for t, v in zip(temps, vref)}
    # where both sweeps reach a point, their mean; elsewhere each alone
    assert at[15.0] == pytest.approx(1.1645, abs=1e-9)
    assert at[35.0] == pytest.approx(1.1647, abs=1e-9)
    for shared in (17.5, 25.0, 32.5):
        assert at[shared] == pytest.approx(1.1646, abs=1e-9)


def test_bench_fails_when_the_pin_disagrees_with_the_tap(monkeypatch, tmp_path):
    result = fake_bench(monkeypatch, tmp_path, [("trim_taps_a.txt", "trim_confirm_b.txt", SAMPLE_A[2], 0)])
    assert result.returncode == 1
    assert "at the pin" in result.stderr


def test_open_loop_is_reported():
    with pytest.raises(TrimError, match="not running"):
        read_taps(str(CASES / "trim_taps_open.txt"), FLAT)


def test_nearest_code_and_bits():
    line = taps(1.12, 1.4e-3)
    assert nearest_code(line, VTRIM) == 0
    assert nearest_code(line, 1.12) == -32
    assert nearest_code(line, 1.30) == 31
    assert nearest_code(line, line[33] + 0.6e-3) == 1
    assert bits(0) == [0, 0, 0, 0, 0, 0]
    assert bits(-32) == [1, 0, 0, 0, 0, 0]
    assert bits(-1) == [1, 1, 1, 1, 1, 1]
    assert bits(31) == [0, 1, 1, 1, 1, 1]
    assert bits(5) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(TrimError):
        bits(32)


def test_codes_through_a_crossed_tree():
    line = taps(1.12, 1.4e-3)
    crossed = np.array([tap & ~0b110 | (tap & 0b010) << 1 | (tap & 0b100) >> 1 for tap in range(64)])
    # tap 36 is nearest 1.171 V and code 2 reads it
    assert nearest_code(line, 1.171) == 4
    assert nearest_code(line, 1.171, crossed) == 2
    confirm(line, 2, line[36], crossed)
    with pytest.raises(TrimError, match="at the pin"):
        confirm(line, 2, line[34], crossed)
    with pytest.raises(TrimError, match="at the pin"):
        confirm(line, 4, line[36] + 2e-4)


def test_start_guess():
    line = taps(1.12, 1.4e-3)
    guess = start_guess(FLAT, line, 5)
    assert guess[:3] == [("xdut.r2", 1.12), ("xdut.rtop", pytest.approx(1.12 + 64 * 1.4e-3)), ("vref", line[37])]
    assert start_guess(FLAT, line, -32)[2] == ("vref", 1.12)
    # the amplifier's nodes by the flat extraction's names, the top's nets as they are
    named = dict(guess[3:])
    assert named["xdut.xamp_tail"] == 1.62 and named["xdut.xamp_pbias"] == 2.27
    assert named["xdut.casc"] == 1.82 and named["xdut.nbias"] == 0.88
    assert "xdut.xamp_casc" not in named


def test_summary_picks_the_worst_sample_in_both_orders():
    sound = Codes(vref=taps(1.12, 1.4e-3), tree=np.arange(64))
    flat = np.full(51, VTRIM)
    low = Sample(taps=taps(1.10, 1.5e-3), code=0, confirmed=VTRIM, temps=np.zeros(51), vref=flat + 1e-3)
    high = Sample(taps=taps(1.13, 1.2e-3), code=1, confirmed=VTRIM, temps=np.zeros(51), vref=flat - 3e-3)
    for order in ([low, high], [high, low]):
        got = dict(summary(order, sound, VTRIM))
        assert got["trimmed_error_pct"] == pytest.approx(100 * 3e-3 / VTRIM)
        assert got["step_max_pct"] == pytest.approx(100 * 1.5e-3 / VTRIM)
        assert got["range_low_pct"] == pytest.approx(100 * (1.13 / (1.13 + 32 * 1.2e-3) - 1))
        assert got["range_high_pct"] == pytest.approx(100 * ((1.13 + 63 * 1.2e-3) / (1.13 + 32 * 1.2e-3) - 1))
        assert got["nonmonotonic_steps"] == 0
        assert got["vref_code0_mean"] == pytest.approx((1.10 + 32 * 1.5e-3 + 1.13 + 32 * 1.2e-3) / 2)
        assert got["vref_code0_nominal"] == pytest.approx(1.12 + 32 * 1.4e-3)


def test_summary_counts_a_flat_step_at_the_pin():
    line = taps(1.12, 1.4e-3)
    stuck = line.copy()
    stuck[41] = stuck[40]
    one = Sample(taps=line, code=0, confirmed=VTRIM, temps=np.zeros(3), vref=np.full(3, VTRIM))
    got = dict(summary([one], Codes(vref=stuck, tree=np.arange(64)), VTRIM))
    assert got["nonmonotonic_steps"] == 1
    assert got["step_max_pct"] == pytest.approx(100 * 2.8e-3 / VTRIM)


def test_tap_names_of_the_schematic_and_the_extraction():
    schematic = (ROOT / "cells" / "gamlow.sp").read_text() + (ROOT / "cells" / "gamlow_trim.sp").read_text()
    nodes = tap_nodes(schematic)
    assert nodes.taps[0] == "xdut.r2"
    assert nodes.taps[12] == "xdut.xtrim.t12"
    assert len(nodes.taps) == 64
    assert nodes.amp == "xdut.xamp."

    flat = flat_netlist("VDD VSS EN VREF")
    assert tap_nodes(flat).taps[63] == "xdut.xtrim_t63"
    assert tap_nodes(flat).amp == "xdut.xamp_"
    with pytest.raises(TrimError, match="xtrim_t40"):
        tap_nodes(flat.replace("xtrim_t40 ", "xtrim_tx "))
    with pytest.raises(TrimError, match="rtop"):
        tap_nodes(flat.replace("rtop ", "top "))
    with pytest.raises(TrimError, match="no subcircuit gamlow"):
        tap_nodes(".subckt other a b\n.ends\n")
