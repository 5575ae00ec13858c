"""Generate the trim bench's test inputs in tests/cases/ (trim_*.txt).

They mimic the bench's wrdata files: the taps at code 000000, the confirming
operating point, the temperature sweeps and the code sweep at the pin.
Regenerate with

    python3 tests/cases/make_trim_cases.py

and tests/test_trim_bench.py checks that the files on disk still match.
"""

from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TAP_NAMES = ["v(xdut.r2)"] + [f"v(xdut.xtrim_t{i})" for i in range(1, 64)]
LOOP = ["v(vref)", "v(xdut.na)", "v(xdut.nb)"]
PINS = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VDD = 3.3


def wrdata(names, rows) -> str:
    head = " " + "  ".join(f"{n:<14}" for n in names).rstrip() + "\n"
    body = "".join(" " + "  ".join(f"{x: .8e}" for x in row) + "\n" for row in rows)
    return head + body


def taps(first, step):
    return [first + i * step for i in range(64)]


def taps_file(values, na=0.75, nb=0.75, names=TAP_NAMES) -> str:
    return wrdata(["temp-sweep"] + LOOP + names, [[27.0, values[32], na, nb] + values])


def sweep_file(points, gap_at=None) -> str:
    """A temperature sweep of (temp, VREF, supply) points; gap_at opens the loop at one point."""
    rows = []
    for index, (temp, vref, supply) in enumerate(points):
        nb = 0.75 + (0.003 if index == gap_at else 0.0)
        rows.append([temp, vref, 0.75, nb, supply])
    return wrdata(["temp-sweep"] + LOOP + ["v(sup)"], rows)


def ramped(temps, curve, start, vdd=2.7):
    """The sweep's first three points take the supply from 3.3 V to vdd, with
    VREF 5 mV off its curve there; the rest sit at vdd on the curve."""
    ramp = [(start + (temps[1] - temps[0]) * i, 1.1645 + 5e-3, 3.3 - (3.3 - vdd) * i / 3) for i in range(3)]
    return ramp + [(t, curve(t), vdd) for t in temps]


def code_bits(code):
    word = code % 64
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


def swap_bits_1_2(tap):
    return tap & ~0b110 | (tap & 0b010) << 1 | (tap & 0b100) >> 1


def codes_file(values, tree=lambda tap: tap, nb_at=None, pins_at=None, vref_at=None, kick=0.0, readings=65):
    """The code sweep, read every 2 us from its start: code -32 at 0 and 2 us,
    then one code more at each reading. VREF at the pin reads tap tree(code + 32)
    of a string that a kick lifts by kick volts at every odd code. nb_at opens the
    loop at one code, pins_at puts TRIM0 at mid supply at one code, vref_at puts
    VREF between two taps at one code."""
    rows = []
    for index in range(readings):
        code = max(index - 33, -32)
        string = [v + (kick if code % 2 else 0.0) for v in values]
        vref = string[tree(code + 32)]
        if code == vref_at:
            vref += 0.0007
        pins = [VDD * level for level in code_bits(code)]
        if code == pins_at:
            pins[-1] = VDD / 2
        nb = 0.75 + (0.003 if code == nb_at else 0.0)
        rows.append([2e-6 * index, vref, 0.75, nb] + pins + string)
    return wrdata(["time"] + LOOP + PINS + TAP_NAMES, rows)


def flat(temp):
    return 1.1645


def cases() -> dict[str, str]:
    out = {}
    # sample a: 1.4 mV steps from 1.12 V; sample b: 1.5 mV steps from 1.11 V
    # with taps 10 and 11 swapped
    a, b = taps(1.12, 0.0014), taps(1.11, 0.0015)
    b[10], b[11] = b[11], b[10]
    out["trim_taps_a.txt"] = taps_file(a)
    out["trim_taps_b.txt"] = taps_file(b)
    out["trim_taps_open.txt"] = taps_file(a, nb=0.77)
    out["trim_taps_missing.txt"] = taps_file(a[:17] + a[18:], names=TAP_NAMES[:17] + TAP_NAMES[18:])
    garbled = taps_file(a).splitlines()
    garbled[1] = garbled[1].replace(f"{a[40]: .8e}", " 1.17x0000e+00", 1)
    out["trim_taps_garbled.txt"] = "\n".join(garbled) + "\n"

    # confirming points: each sample at its chosen tap (codes 0 and 4 for VTRIM 1.1645 V)
    out["trim_confirm_a.txt"] = wrdata(["temp-sweep"] + LOOP, [[27.0, a[32], 0.75, 0.75]])
    out["trim_confirm_b.txt"] = wrdata(["temp-sweep"] + LOOP, [[27.0, b[36], 0.75, 0.75]])

    # sweeps out from 25 C to 85 and to -40 C at 2.7 V, each after a ramp of
    # the supply from 3.3 V: a peaks near 1 mV above 1.1645 V at 25 C, b lies
    # 2 mV below it at -40 C and 0.5 mV below at 85 C
    hot = [25 + 2.5 * i for i in range(25)]
    cold = [25 - 2.5 * i for i in range(27)]
    for name, curve in (("a", lambda t: 1.1655 - 1e-3 * ((t - 27) / 67) ** 2),
                        ("b", lambda t: 1.1645 - 0.5e-3 - 1.5e-3 * (85 - t) / 125)):
        out[f"trim_hot_{name}.txt"] = sweep_file(ramped(hot, curve, 17.5))
        out[f"trim_cold_{name}.txt"] = sweep_file(ramped(cold, curve, 32.5))
    out["trim_hot_open.txt"] = sweep_file(ramped(hot, flat, 17.5), gap_at=13)
    out["trim_cold_open_ramp.txt"] = sweep_file(ramped(cold, flat, 32.5), gap_at=1)
    out["trim_cold_short.txt"] = sweep_file(ramped([t for t in cold if t >= -20], flat, 32.5))
    out["trim_hot_stuck.txt"] = sweep_file([(t, v, 3.3) for t, v, _ in ramped(hot, flat, 17.5)])
    # at a corner of 3.3 V the ramp points are points of the corner too, and
    # the two sweeps meet at 17.5 to 32.5 C; hot reads 0.2 mV above cold there
    tt_hot = [17.5 + 2.5 * i for i in range(28)]
    tt_cold = [32.5 - 2.5 * i for i in range(30)]
    out["trim_hot_tt.txt"] = sweep_file([(t, flat(t) + 0.2e-3, 3.3) for t in tt_hot])
    out["trim_cold_tt.txt"] = sweep_file([(t, flat(t), 3.3) for t in tt_cold])

    # code sweeps on sample a's string: a sound tree, one with the lines of bits
    # 1 and 2 crossed, and readings that must stop the bench
    out["trim_codes_a.txt"] = codes_file(a)
    out["trim_codes_kicked.txt"] = codes_file(a, kick=0.0005)
    out["trim_codes_crossed.txt"] = codes_file(a, tree=swap_bits_1_2)
    out["trim_codes_open.txt"] = codes_file(a, nb_at=5)
    out["trim_codes_pins.txt"] = codes_file(a, pins_at=-7)
    out["trim_codes_between.txt"] = codes_file(a, vref_at=12)
    out["trim_codes_middle.txt"] = codes_file(a, tree=lambda tap: tap ^ 1)
    out["trim_codes_short.txt"] = codes_file(a, readings=64)
    garbled = codes_file(a).splitlines()
    garbled[21] = garbled[21].replace(f"{a[19]: .8e}", " 1.14x6e+00", 1)
    out["trim_codes_garbled.txt"] = "\n".join(garbled) + "\n"
    return out


def main() -> int:
    for name, text in cases().items():
        (HERE / name).write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
