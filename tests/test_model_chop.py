"""Known-answer tests of the model's chopped terms (gamlow_model.chop, equations)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gamlow_model import chop, equations  # noqa: E402
from gamlow_model.blocks import BlockError  # noqa: E402
from gamlow_model.equations import Gains, Miller, ModelError, NoiseSources  # noqa: E402

WIDE = np.logspace(-1, 6, 141)   # the loop deck's amplifier sweep, dec 20 to 1 MHz
FREQ = WIDE[:101]                # the other noise runs, to 10 kHz
W = (20e-9) ** 2                 # V^2/Hz


def amp_spectrum(corner=1e3, rise=None, freq=WIDE):
    power = W * (1 + corner / freq)
    if rise is not None:
        power = power + W * (freq / rise) ** 2
    return np.sqrt(power)


# White floor

def test_floor_of_flicker_and_white():
    # S^2 = W (1 + 1 kHz/f): lowest at 1 MHz, 0.05% above the floor
    floor = equations.white_floor(WIDE, amp_spectrum(), 1e6)
    assert floor.density == pytest.approx(20e-9, rel=1e-3)
    assert floor.freq == pytest.approx(1e6, rel=1e-9)
    assert floor.corner == pytest.approx(1e3, rel=2e-3)


def test_floor_below_a_rising_part():
    # with W (f/300 kHz)^2 on top, S^2 is least near 35.6 kHz at 1.042 W
    floor = equations.white_floor(WIDE, amp_spectrum(rise=3e5), 1e6)
    assert floor.freq == pytest.approx(35.6e3, rel=0.15)
    assert floor.density == pytest.approx(20e-9 * math.sqrt(1.042), rel=2e-3)


def test_floor_needs_the_white_part():
    # a corner of 1 MHz: at 1 MHz half of the power is still flicker
    with pytest.raises(ModelError, match="no white floor"):
        equations.white_floor(WIDE, amp_spectrum(corner=1e6), 1e6)
    # a sweep to 10 kHz with a 100 kHz corner
    with pytest.raises(ModelError, match="no white floor"):
        equations.white_floor(FREQ, amp_spectrum(corner=1e5, freq=FREQ), 1e6)
    with pytest.raises(ModelError, match="cover"):
        equations.white_floor(WIDE[40:], amp_spectrum()[40:], 1e6)
    with pytest.raises(ModelError, match="positive"):
        equations.white_floor(WIDE, np.where(WIDE > 1e3, 0.0, amp_spectrum()), 1e6)
    with pytest.raises(ModelError, match="rising"):
        equations.white_floor(WIDE[::-1], amp_spectrum()[::-1], 1e6)


def test_chopped_sum_takes_the_floor_alone():
    # only the amplifier speaks: 1/f with a 1 kHz corner on 20 nV/rtHz, gain 4.9
    amp = amp_spectrum(freq=FREQ)
    zero = np.zeros(FREQ.shape)
    sources = NoiseSources(freq=FREQ, core_vref=zero, core_pair=zero, amp=amp,
                           legs=(zero, zero, zero), leg_currents=(20e-6, 5e-6, 5e-6))
    gain = Gains(offset=4.9, e1=0.1, e2=-0.5, e3=0.4)
    chopped = equations.vref_noise(equations.chopped(sources, 20e-9), gain)
    assert np.allclose(chopped, 4.9 * 20e-9, rtol=1e-12)
    unchopped = equations.vref_noise(sources, gain)
    assert unchopped[np.argmin(abs(FREQ - 100))] == pytest.approx(4.9 * 20e-9 * math.sqrt(11),
                                                                   rel=0.05)


def test_chopped_keeps_the_other_sources():
    flat = np.full(FREQ.shape, 50e-9)
    zero = np.zeros(FREQ.shape)
    sources = NoiseSources(freq=FREQ, core_vref=flat, core_pair=zero, amp=amp_spectrum(freq=FREQ),
                           legs=(zero, zero, zero), leg_currents=(20e-6, 5e-6, 5e-6))
    gain = Gains(offset=2.0, e1=0.0, e2=0.0, e3=0.0)
    chopped = equations.vref_noise(equations.chopped(sources, 20e-9), gain)
    assert np.allclose(chopped, math.hypot(50e-9, 40e-9), rtol=1e-12)


# Ripple

MILLER = Miller(gm1=30e-6, cc=5e-12, rz=80e3, gm2=120e-6)


def test_gate_triangle_and_step():
    # triangle 30 uS x 1 mV / (2 x 1 MHz x 5 pF) = 3 mV, step 2 x 30 nA x 71.67 kOhm
    step = 80e3 - 1 / 120e-6
    assert MILLER.step == pytest.approx(step, rel=1e-12)
    assert equations.gate_swing(MILLER, 1e-3, 1e6) == pytest.approx(3e-3 + 2 * 30e-9 * step,
                                                                     rel=1e-12)
    assert equations.gate_swing(MILLER, -1e-3, 1e6) == equations.gate_swing(MILLER, 1e-3, 1e6)
    assert equations.gate_swing(MILLER, 1e-3, 2e6) < equations.gate_swing(MILLER, 1e-3, 1e6)


def test_triangle_alone_through_no_pole():
    # RZ = 1/gm2 leaves the triangle: gm1 Vos / (2 fch Cc), not / (4 fch Cc)
    miller = Miller(gm1=30e-6, cc=5e-12, rz=1 / 120e-6, gm2=120e-6)
    flat = equations.one_pole(1.0, 1e15)
    assert equations.ripple(miller, 1e-3, 1e6, flat) == pytest.approx(3e-3, rel=1e-3)
    assert equations.ripple(miller, 1e-3, 2e6, flat) == pytest.approx(1.5e-3, rel=1e-3)


def test_square_alone_through_one_pole():
    # a square of +-a through a pole at fp: 2 a tanh(1/(4 fch tau)), tau = 1/(2 pi fp)
    miller = Miller(gm1=30e-6, cc=math.inf, rz=100e3, gm2=1e9)
    a = 30e-6 * 1e-3 * (100e3 - 1e-9)
    tau = 1 / (2 * math.pi * 370e3)
    for fch in (1e6, 2e6):
        expected = 2 * a * 4.0 * math.tanh(1 / (4 * fch * tau))
        got = equations.ripple(miller, 1e-3, fch, equations.one_pole(4.0, 370e3))
        assert got == pytest.approx(expected, rel=1e-3)


def test_triangle_through_one_pole_matches_a_time_step():
    # ramps of +-gm1 Vos/Cc into a first-order low-pass, stepped exactly over 40 periods
    miller = Miller(gm1=30e-6, cc=5e-12, rz=1 / 120e-6, gm2=120e-6)
    fch, fp = 1e6, 370e3
    tau, slope = 1 / (2 * math.pi * fp), 30e-6 * 1e-3 / 5e-12
    steps = 4000
    dt = 1 / fch / steps
    decay = math.exp(-dt / tau)
    gate, out, trace = 0.0, 0.0, []
    for n in range(40 * steps):
        rate = slope if (n % steps) < steps // 2 else -slope
        # exact response of the low-pass to a ramp over one step
        start = gate
        gate += rate * dt
        out = start + rate * (dt - tau) + (out - start + rate * tau) * decay
        trace.append(out)
    wave = np.array(trace[-steps:])
    expected = float(wave.max() - wave.min())
    assert equations.ripple(miller, 1e-3, fch, equations.one_pole(1.0, fp)) == pytest.approx(
        expected, rel=2e-3)


def test_remedy_pole_divides_the_fundamental():
    # one harmonic: peak-to-peak 2 |a|; a further pole at f divides it by sqrt(2) at f
    orders = np.array([1])
    assert equations.swing(np.array([0.5 + 0.5j]), orders) == pytest.approx(math.sqrt(2), rel=1e-6)
    base = equations.one_pole(2.0, 370e3)
    shaped = equations.with_poles(base, (1e6,))
    assert abs(shaped(1e6) / base(1e6)) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert equations.ripple(MILLER, 1e-3, 1e6, shaped) < equations.ripple(MILLER, 1e-3, 1e6, base)
    with pytest.raises(ModelError):
        equations.with_poles(base, (0.0,))
    with pytest.raises(ModelError):
        equations.one_pole(2.0, -1.0)
    with pytest.raises(ModelError):
        equations.ripple(MILLER, 1e-3, 0.0, base)


def test_square_response_agrees_with_the_equation():
    # the Miller branch written as a transfer from a +-Vos square gives the same ripple
    def transfer(f):
        w = 2 * np.pi * f
        return MILLER.gm1 * (-1j / (w * MILLER.cc) + MILLER.step) * equations.one_pole(4.0, 370e3)(f)
    assert chop.square_response(1e-3, 1e6, transfer) == pytest.approx(
        equations.ripple(MILLER, 1e-3, 1e6, equations.one_pole(4.0, 370e3)), rel=1e-9)


@pytest.mark.parametrize("offsets", [
    [(1e-4, 1), (-7e-4, 2), (3e-4, 3), (6e-4, 4), (-2e-4, 5)],
    [(-2e-4, 5), (6e-4, 4), (3e-4, 3), (-7e-4, 2), (1e-4, 1)],
])
def test_largest_offsets_in_either_order(offsets):
    assert chop.largest_offsets(offsets, 3) == [(-7e-4, 2), (6e-4, 4), (3e-4, 3)]


def test_largest_offsets_needs_enough_samples():
    with pytest.raises(ModelError):
        chop.largest_offsets([(1e-4, 1)], 3)


# Block readers

def ideal_response(gm1=30e-6, cc=5e-12, rz=80e3, gm2=120e-6, gain=4.0, pole=370e3):
    f = np.logspace(3, 8, 101)
    w = 2 * np.pi * f
    current = np.full(f.shape, -gm1, dtype=complex)
    o1 = current / gm2
    cz = o1 - current * rz
    gate = cz - current / (1j * w * cc)
    vref = gate * gain / (1 + 1j * f / pole)
    return chop.Response(freq=f, gate=gate, vref=vref, fed=-gate * 0.1, o1=o1, cz=cz,
                         icc=1j * w * cc)


def test_branch_from_node_responses():
    found = chop.branch(ideal_response())
    assert found.miller.gm1 == pytest.approx(30e-6, rel=1e-9)
    assert found.miller.cc == pytest.approx(5e-12, rel=1e-9)
    assert found.miller.rz == pytest.approx(80e3, rel=1e-9)
    assert found.miller.gm2 == pytest.approx(120e-6, rel=1e-9)
    assert found.gain == pytest.approx(4.0 / abs(1 + 1j * 1e3 / 370e3), rel=1e-9)
    assert found.pole == pytest.approx(370e3, rel=0.01)


def test_branch_with_swapped_inputs_fails():
    with pytest.raises(BlockError, match="operating point"):
        chop.branch(ideal_response(gm1=-30e-6))


def test_branch_without_a_pole_fails():
    with pytest.raises(BlockError, match="no pole"):
        chop.branch(ideal_response(pole=1e12))


def write_response(path, response, garble=False):
    names = ["frequency"] + list(chop.RIPPLE_COLUMNS)
    rows = []
    for k, f in enumerate(response.freq):
        values = [f]
        for name in ("gate", "vref", "fed", "o1", "cz", "icc"):
            z = getattr(response, name)[k]
            values += [z.real, z.imag]
        rows.append(" ".join(f"{v:.12e}" for v in values))
    if garble:
        rows[3] = rows[3].replace("e", "x", 1)
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_response_reader(tmp_path):
    path = tmp_path / "ripple_ac.dat"
    write_response(path, ideal_response())
    found = chop.branch(chop.read_response(str(path)))
    assert found.miller.gm1 == pytest.approx(30e-6, rel=1e-9)
    write_response(path, ideal_response(), garble=True)
    with pytest.raises(BlockError, match=":5"):
        chop.read_response(str(path))
    with pytest.raises(BlockError, match="no such file"):
        chop.read_response(str(tmp_path / "none.dat"))
    path.write_text("frequency gate_re\n1e3 1.0\n")
    with pytest.raises(BlockError, match="no column"):
        chop.read_response(str(path))


AMP = """.subckt gamlow_amp vdd vss inp inn out casc nbias en en_b
X19 cft n1 cap_cmim l=57.7u w=57.7u
{line}
.ends
"""


@pytest.mark.parametrize("line, answer", [
    ("X56 out cz cap_cmim l=57.7u w=57.7u", ("57.7u", "57.7u")),
    ("X56 cz out cap_cmim w=40u l=60u", ("40u", "60u")),
])
def test_compensation_geometry(tmp_path, line, answer):
    path = tmp_path / "cells.spice"
    path.write_text(AMP.format(line=line))
    assert chop.compensation_geometry(path) == answer


@pytest.mark.parametrize("text, message", [
    (AMP.format(line=""), "0 cap_cmim"),
    (AMP.format(line="X56 out cz cap_cmim l=57.7u w=57.7u\nX57 out cz cap_cmim l=5u w=5u"),
     "2 cap_cmim"),
    (AMP.format(line="X56 out cz cap_cmim l=57.7u"), "no w and l"),
    (".subckt gamlow_core na nb r2 vss\n.ends\n", "no subcircuit"),
])
def test_compensation_geometry_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        chop.compensation_geometry(path)


def test_bench_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    for what in ("noise", "ripple"):
        assert chop.main([what, "--header", str(header), "--netlist", str(netlist)]) == 1
        err = capsys.readouterr().err
        assert err.startswith("chop: error:") and "SIGNOFF_DIR" in err
