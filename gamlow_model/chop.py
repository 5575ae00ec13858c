"""Chopped-mode estimates from the model's block runs: noise, and ripple at VREF.

Run by signoff as a command bench, like gamlow_model.bench, with a subcommand:
``noise`` for the chopped noise estimate and its check against the whole
reference, ``ripple`` for the ripple predicted from the offsets of the nominal
die and of the worst mismatch samples. Prints "name = value" lines; exits 1 on
any failed simulation or block result.

The ripple treats the chopped offset as a square of +-Vos at the amplifier's
input, which is what the output chopper makes of the first stage's offset
current. Each odd harmonic passes the open loop's simulated response from the
input to VREF, closed by 1/(1 - L) with L the fed-back nb - na, and any
further pole a remedy adds. Switch charge injection and clock feedthrough are
not in it.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamlow_measure.common import MeasureError
from gamlow_measure.noise import density_at, integrated_noise, spectrum
from gamlow_model import blocks, equations
from gamlow_model.bench import (BAND, F_DENSITY, SAMPLES, DeckError, loop_sample, render,
                                run_deck, run_nominal)
from gamlow_model.blocks import BlockError
from gamlow_model.equations import Miller, ModelError

F_CHOP = (1e6, 2e6)        # Hz, CLK/2 at 2 and 4 MHz
F_BRANCH = 100e3           # Hz, between the amplifier's two poles, where its branch is read
WORST_SAMPLES = 3
RIPPLE_COLUMNS = ("gate_re", "gate_im", "vref_re", "vref_im", "fed_re", "fed_im", "o1_re",
                  "o1_im", "cz_re", "cz_im", "icc_re", "icc_im")


def figures_of(freq: np.ndarray, density: np.ndarray) -> tuple[float, float]:
    """Density at F_DENSITY and noise over BAND, in uV/rtHz and uVrms."""
    f, s = spectrum(freq, density)
    return 1e6 * density_at(f, s, F_DENSITY), 1e6 * integrated_noise(f, s, *BAND)


def noise(args: argparse.Namespace) -> list[tuple[str, float]]:
    nominal = run_nominal(args)
    gain = equations.gains(nominal.core, nominal.loop.errors)
    floor = equations.white_floor(*nominal.amp_wide, min(F_CHOP))

    sources = nominal.sources
    unchopped = equations.vref_noise(sources, gain)
    chopped = equations.vref_noise(equations.chopped(sources, floor.density), gain)
    density, integrated = figures_of(sources.freq, chopped)
    model_density, model_integrated = figures_of(sources.freq, unchopped)
    rows = "".join(f"{f:.9e} {c:.9e} {u:.9e} {r:.9e}\n"
                   for f, c, u, r in zip(sources.freq, chopped, unchopped, nominal.reference))
    (nominal.env["folder"] / "chop_noise.dat").write_text("frequency chopped unchopped reference\n" + rows,
                                                         encoding="utf-8")
    reference_density, _ = figures_of(sources.freq, nominal.reference)
    return [
        ("density_100hz", density),
        ("integrated_0p5_150hz", integrated),
        ("unchopped_density_100hz", model_density),
        ("unchopped_integrated_0p5_150hz", model_integrated),
        ("reference_density_100hz", reference_density),
        ("noise_error", 100 * abs(model_density / reference_density - 1)),
        ("amp_floor_nv", 1e9 * floor.density),
        ("amp_floor_khz", 1e-3 * floor.freq),
        ("amp_flicker_corner_khz", 1e-3 * floor.corner),
        ("amp_100hz_nv", 1e9 * density_at(*spectrum(sources.freq, sources.amp), F_DENSITY)),
        ("gain_offset", gain.offset),
    ]


# Ripple

def compensation_geometry(netlist: Path) -> tuple[str, str]:
    """w and l of the cap_cmim between out and cz in the amplifier's netlist."""
    text = netlist.read_text(encoding="utf-8", errors="replace")
    block = re.search(r"^\.subckt\s+gamlow_amp\s.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise BlockError(f"{netlist}: no subcircuit gamlow_amp")
    found = []
    for line in block.group(0).splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[3].lower() == "cap_cmim" \
                and {tokens[1].lower(), tokens[2].lower()} == {"out", "cz"}:
            size = dict(t.lower().split("=", 1) for t in tokens[4:] if "=" in t)
            if "w" not in size or "l" not in size:
                raise BlockError(f"{netlist}: {line.strip()!r} gives no w and l")
            found.append((size["w"], size["l"]))
    if len(found) != 1:
        raise BlockError(f"{netlist}: {len(found)} cap_cmim between out and cz in gamlow_amp; "
                         "expected one")
    return found[0]


@dataclass(frozen=True)
class Response:
    """The .ac of the open loop, per volt at the amplifier's input."""

    freq: np.ndarray
    gate: np.ndarray
    vref: np.ndarray
    fed: np.ndarray     # nb - na: what the loop feeds back
    o1: np.ndarray
    cz: np.ndarray
    icc: np.ndarray     # current into the lone compensation capacitor, per volt

    def at(self, name: str, f) -> np.ndarray:
        """A response at f by interpolation on log f; zero outside the sweep."""
        values = getattr(self, name)
        f = np.asarray(f, dtype=float)
        x = np.log(f)
        grid = np.log(self.freq)
        inside = (f >= self.freq[0] * (1 - 1e-9)) & (f <= self.freq[-1] * (1 + 1e-9))
        out = np.interp(x, grid, values.real) + 1j * np.interp(x, grid, values.imag)
        return np.where(inside, out, 0.0)


def read_response(path: str) -> Response:
    scale, values = blocks.columns(path, RIPPLE_COLUMNS)
    if scale.size < 3 or not np.all(np.diff(scale) > 0) or scale[0] <= 0:
        raise BlockError(f"{path}: frequencies must rise from above 0 Hz")
    pairs = [re + 1j * im for re, im in zip(values[0::2], values[1::2])]
    return Response(scale, *pairs)


@dataclass(frozen=True)
class Branch:
    miller: Miller
    gain: float      # gate to VREF at the sweep's start
    pole: float      # Hz, where that gain is 3 dB down


def branch(response: Response, f_read: float = F_BRANCH) -> Branch:
    """gm1, Cc, RZ, gm2 and the gate-to-VREF pole from node responses.

    Cc comes from the lone capacitor. The current through the Miller branch is
    j w Cc (v(cz) - v(gate)), per volt of input -gm1; RZ is the drop o1 to cz
    over it and 1/gm2 that of o1 alone."""
    if not response.freq[0] <= f_read <= response.freq[-1]:
        raise BlockError(f"the sweep {response.freq[0]:g} .. {response.freq[-1]:g} Hz "
                         f"misses {f_read:g} Hz")
    w = 2 * math.pi * f_read
    icc, o1, cz, gate = (complex(response.at(name, f_read))
                         for name in ("icc", "o1", "cz", "gate"))
    cc = icc.imag / w
    if not cc > 0:
        raise BlockError(f"compensation capacitor reads {cc:g} F")
    current = 1j * w * cc * (cz - gate)
    gm1 = -current.real
    rz = ((o1 - cz) / current).real
    inverse_gm2 = (o1 / current).real
    if not (gm1 > 0 and rz > 0 and inverse_gm2 > 0):
        raise BlockError(f"at {f_read:g} Hz gm1 {gm1:g} S, RZ {rz:g} Ohm, 1/gm2 {inverse_gm2:g} "
                         "Ohm; the amplifier is not at its operating point")

    magnitude = np.abs(response.vref / response.gate)
    gain = float(magnitude[0])
    below = np.flatnonzero(magnitude < gain / math.sqrt(2))
    if not gain > 0 or below.size == 0 or below[0] == 0:
        raise BlockError("gate to VREF has no pole within the sweep")
    k = int(below[0])
    target = math.log(gain / math.sqrt(2))
    fraction = (target - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    pole = float(math.exp(math.log(response.freq[k - 1]) + fraction
                          * (math.log(response.freq[k]) - math.log(response.freq[k - 1]))))
    return Branch(Miller(gm1=gm1, cc=cc, rz=rz, gm2=1 / inverse_gm2), gain, pole)


def closed_loop(response: Response):
    """1 / (1 - L) from the fed-back nb - na; 1 above the sweep."""
    def factor(f):
        fed = response.at("fed", f)
        return 1 / (1 - fed)
    return factor


def measured_transfer(response: Response):
    """Input to VREF as simulated, per volt of input; zero above the sweep."""
    return lambda f: response.at("vref", f)


def square_response(offset: float, fch: float, transfer,
                    points: int = equations.HARMONICS_FFT) -> float:
    """Peak-to-peak of a +-offset square at fch through transfer(f)."""
    orders = np.arange(1, points // 2, 2)
    amplitudes = 4 * offset / (math.pi * orders) * transfer(fch * orders)
    return equations.swing(amplitudes, orders, points)


def largest_offsets(offsets: list[tuple[float, int]], count: int) -> list[tuple[float, int]]:
    """The count (offset, seed) pairs of largest |offset|, largest first; ties by seed."""
    if len(offsets) < count:
        raise ModelError(f"{len(offsets)} samples; need {count}")
    return sorted(offsets, key=lambda pair: (-abs(pair[0]), pair[1]))[:count]


def tag(f: float) -> str:
    return f"{f / 1e6:g}mhz".replace(".", "p")


def ripple(args: argparse.Namespace) -> list[tuple[str, float]]:
    nominal = run_nominal(args)
    env = nominal.env
    folder = env["folder"]

    cc_w, cc_l = compensation_geometry(env["netlist"])
    text = render("ripple.sp", **nominal.common, vdd=env["vdd"], cc_w=cc_w, cc_l=cc_l,
                  gate_guess=nominal.loop.gate)
    log_text = run_deck(folder / "ripple", "ripple", text)
    _, loop_error_mv = blocks.reference_figures(log_text, "ripple.log")
    if loop_error_mv > 1:
        raise BlockError(f"ripple deck: na - nb is {loop_error_mv:g} mV; its loop is not settled")
    response = read_response(str(folder / "ripple" / "ripple_ac.dat"))
    found = branch(response)
    miller = found.miller
    if args.rz is not None:
        miller = Miller(gm1=miller.gm1, cc=miller.cc, rz=args.rz, gm2=miller.gm2)
    poles = tuple(args.extra_pole or ())

    offsets = [(loop_sample(nominal, seed).offset, seed) for seed in range(1, SAMPLES + 1)]
    worst = largest_offsets(offsets, WORST_SAMPLES)

    open_loop = equations.with_poles(equations.one_pole(found.gain, found.pole), poles)
    loop_factor = closed_loop(response)

    def closed(f):
        return open_loop(f) * loop_factor(f)

    simulated = equations.with_poles(
        lambda f: measured_transfer(response)(f) * loop_factor(f), poles)

    figures = [
        ("gm1_us", 1e6 * miller.gm1),
        ("gm2_us", 1e6 * miller.gm2),
        ("rz_kohm", 1e-3 * miller.rz),
        ("cc_pf", 1e12 * miller.cc),
        ("step_kohm", 1e-3 * miller.step),
        ("gate_gain", found.gain),
        ("vref_pole_khz", 1e-3 * found.pole),
        ("offset_uv", 1e6 * nominal.loop.offset),
    ]
    # The ripple follows the simulated input-to-VREF response; the formula
    # (gm1, Cc, RZ - 1/gm2 and one pole) is printed beside it, because above the
    # amplifier's second pole it no longer holds
    for fch in F_CHOP:
        name = tag(fch)
        w = 2 * math.pi * fch
        formula_gate = miller.gm1 * (-1j / (w * miller.cc) + miller.step)
        figures += [
            (f"loop_gain_{name}", float(np.abs(response.at("fed", fch)))),
            (f"amp_gain_ratio_{name}", float(abs(response.at("gate", fch)) / abs(formula_gate))),
            (f"gate_swing_per_mv_{name}_uvpp", 1e6 * equations.gate_swing(miller, 1e-3, fch)),
            (f"ripple_per_mv_{name}_uvpp", 1e6 * square_response(1e-3, fch, simulated)),
            (f"formula_per_mv_{name}_uvpp", 1e6 * equations.ripple(miller, 1e-3, fch, closed)),
            (f"formula_open_per_mv_{name}_uvpp",
             1e6 * equations.ripple(miller, 1e-3, fch, open_loop)),
            (f"ripple_nominal_{name}_uvpp",
             1e6 * square_response(nominal.loop.offset, fch, simulated)),
        ]
        for rank, (offset, seed) in enumerate(worst, start=1):
            figures += [
                (f"ripple_worst{rank}_{name}_uvpp", 1e6 * square_response(offset, fch, simulated)),
                (f"formula_worst{rank}_{name}_uvpp",
                 1e6 * equations.ripple(miller, offset, fch, closed)),
            ]
    for rank, (offset, seed) in enumerate(worst, start=1):
        figures += [(f"worst{rank}_seed", float(seed)), (f"worst{rank}_offset_uv", 1e6 * offset)]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gamlow_model.chop", description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("noise", "ripple"))
    parser.add_argument("--header", required=True, help="the corner's model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="the blocks' netlists ($SIGNOFF_NETLIST)")
    parser.add_argument("--rz", type=float, default=None,
                        help="nulling resistor (Ohm) in place of the one read from the amplifier")
    parser.add_argument("--extra-pole", type=float, action="append", metavar="HZ",
                        help="a further real pole between gate and the pin (repeatable)")
    args = parser.parse_args(argv)
    try:
        figures = noise(args) if args.what == "noise" else ripple(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise ModelError(f"figure {name} is not finite")
    except (DeckError, BlockError, ModelError, MeasureError, OSError) as exc:
        print(f"chop: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
