"""Model bench: block simulations at one corner, the model, and its agreement.

Run by signoff as a command bench, from the project's root, with the corner's
header and the extracted blocks in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each
deck runs in its own folder under $SIGNOFF_DIR. Prints "name = value" lines
and writes model_noise.dat; exits 1 on any failed simulation or block result.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from gamlow_measure.common import MeasureError
from gamlow_measure.noise import density_at, integrated_noise, spectrum
from gamlow_measure.tempco import box_tempco
from gamlow_model import blocks, equations, powerup
from gamlow_model.blocks import BlockError
from gamlow_model.equations import Errors, ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
REFERENCE_DECK = ROOT / "benches" / "noise.sp"
REFERENCE_INCLUDE = ".include $ROOT/cells/gamlow.sp"

SAMPLES = 30              # mismatch samples in each block run
SENSE_RESISTANCE = 100.0  # Ohm between each mirror leg and its core node
F_DENSITY = 100.0         # Hz
BAND = (0.5, 150.0)       # Hz
GATE_BELOW_VDD = 1.3      # V, starting guess for the mirror gate

# ngspice keeps going after many failures, so its log is read as well
LOG_FAILURES = re.compile(r"\berror\b|\baborted\b|no such vector|can't find|cannot find|"
                          r"not found|iteration limit|timestep too small", re.IGNORECASE)

MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib")


class DeckError(Exception):
    """A simulation that did not run to its end."""


def run_deck(folder: Path, name: str, text: str) -> str:
    """Write and run one deck in its own folder; its log text."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text, encoding="utf-8")
    log = folder / f"{name}.log"
    with open(log, "w", encoding="utf-8") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False).returncode
    log_text = log.read_text(encoding="utf-8", errors="replace")
    if status != 0:
        raise DeckError(f"{deck}: ngspice exited with {status}; see {log}")
    for line in log_text.splitlines():
        if LOG_FAILURES.search(line):
            raise DeckError(f"{deck}: {line.strip()} (see {log})")
    return log_text


# Operating points and transients of the whole reference fail for single
# mismatch samples, so a failed deck is run again before its failure counts.
# First, where the deck allows (see powerup), from starting guesses taken from
# a power-up transient of the same deck: with the clock cell in the top, some
# samples found no operating point by any of ngspice's methods, and those that
# were tried ran through from a power-up's guesses. Then with each of these in
# place of the deck's ".control" line, one at a time: ngspice's transient
# operating point with the supplies ramped over 10 us (4 of 5 failed trim decks
# at tt ran with it), Sparse, which changes no figure, and a gmin of ngspice's
# own 1e-12 (1e-10 moved the trim taps by 0.17 mV against the decks at 1e-11,
# more than the trim bench's pin check allows). RETRIED counts the reruns.
FALLBACKS = (".control\noptran 1 1 1 100n 40u 10u", ".option sparse\n.control", ".option gmin=1e-12\n.control")
RETRIED = []
_RETRIED_LOCK = threading.Lock()


def _retried(folder: Path, name: str, how: str) -> None:
    with _RETRIED_LOCK:
        RETRIED.append(f"{folder / name} with {how}")


def run_deck_retried(folder: Path, name: str, text: str) -> str:
    """run_deck, then the reruns above in turn on a deck that failed; the log of
    every attempt is kept. A fallback that sets optran is left out of a deck
    that sets its own."""
    try:
        return run_deck(folder, name, text)
    except DeckError as first:
        failure = first
    if ".control" not in text:
        raise failure
    rawfile = folder / f"{name}_powerup.raw"
    ramped = powerup.powerup_deck(text, rawfile.name)
    if ramped is not None:
        try:
            rawfile.unlink(missing_ok=True)
            run_deck(folder, f"{name}_powerup", ramped)
            guessed = powerup.with_nodesets(text, powerup.last_point(rawfile))
            log_text = run_deck(folder, f"{name}_retry0", guessed)
        except (DeckError, powerup.PowerUpError):
            pass
        else:
            _retried(folder, name, "starting guesses from a power-up")
            return log_text
    for count, fallback in enumerate(FALLBACKS, start=1):
        if "optran" in fallback and "\noptran" in text:
            continue
        changed = text.replace(".control", fallback, 1)
        try:
            log_text = run_deck(folder, f"{name}_retry{count}", changed)
        except DeckError:
            continue
        _retried(folder, name, fallback.replace(".control", "").strip())
        return log_text
    raise failure


def render(name: str, **fields: object) -> str:
    return Template((DECKS / name).read_text(encoding="utf-8")).substitute(
        {key: str(value) for key, value in fields.items()})


def mismatch_header(header: Path, folder: Path, seed: int) -> Path:
    """The corner's header with the mismatch section of every MOS, resistor,
    capacitor and bipolar library, and its own seed."""
    lines, seeded = [], False
    for line in header.read_text(encoding="utf-8").splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib" and Path(tokens[1]).name in MISMATCH_LIBS:
            section = tokens[2] if tokens[2].endswith("_mismatch") else tokens[2] + "_mismatch"
            library = Path(tokens[1]).read_text(encoding="utf-8", errors="replace")
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", library,
                             re.IGNORECASE | re.MULTILINE):
                raise DeckError(f"{tokens[1]} has no section {section}")
            line = f".lib {tokens[1]} {section}"
        elif tokens and tokens[0].lower() == ".option":
            line, count = re.subn(r"\bseed=\d+", f"seed={seed}", line)
            seeded = seeded or count == 1
        lines.append(line)
    if not seeded:
        raise DeckError(f"{header}: no .option seed= to set")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def pwl(points: list[tuple[float, float]]) -> str:
    return ", ".join(f"{t:.6g}, {v:.12g}" for t, v in points)


def environment(args: argparse.Namespace) -> dict[str, object]:
    needed = ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {' '.join(missing)}")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise DeckError(f"{path}: no such file")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise DeckError(f"corner temperature or supply: {exc}") from None
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "temp": temp, "vdd": vdd,
            "header": Path(args.header).resolve(), "netlist": Path(args.netlist).resolve()}


@dataclass(frozen=True)
class Nominal:
    """The block runs without mismatch and the whole reference's .noise, at one corner."""

    env: dict
    common: dict
    loop_fields: dict
    core: equations.Core
    cores: list
    loop: blocks.Loop
    loops: list
    nodes: list
    sources: equations.NoiseSources
    amp_wide: tuple          # the amplifier's input noise over the whole .noise sweep
    reference: np.ndarray
    reference_vref: float


def run_nominal(args: argparse.Namespace) -> Nominal:
    env = environment(args)
    folder, temp, vdd = env["folder"], env["temp"], env["vdd"]
    common = {"header": env["header"], "netlist": env["netlist"], "root": ROOT}

    # Core with an ideal loop: operating point, drift and its own noise
    run_deck(folder / "core", "core", render("core.sp", temp=temp, vdd=vdd, **common))
    core = blocks.read_cores(str(folder / "core" / "core_op.dat"))[0]
    cores = blocks.read_cores(str(folder / "core" / "core_temp.dat"))
    freq, core_vref = blocks.read_spectrum(str(folder / "core" / "core_vref_noise.dat"),
                                           "onoise_spectrum")
    _, core_pair = blocks.read_spectrum(str(folder / "core" / "core_input_noise.dat"),
                                        "onoise_spectrum", freq)

    # Amplifier and mirror at the core's operating point over temperature, leg 3
    # on the trim string's top
    nodes = []
    for name in ("core_temp", "core_op"):
        rows = blocks.core_nodes(str(folder / "core" / f"{name}.dat"))
        tops, bottoms = blocks.string_ends(str(folder / "core" / f"{name}_top.dat"), len(rows))
        nodes += [{**row, "top": float(top), "bottom": float(bottom)}
                  for row, top, bottom in zip(rows, tops, bottoms)]
    nodes = sorted({row["temp_c"]: row for row in nodes}.values(), key=lambda row: row["temp_c"])
    bias = {name: pwl([(row["temp_c"], row[column]) for row in nodes])
            for name, column in (("na", "na"), ("nb", "nb"), ("vref", "top"), ("iu", "iu_ua"))}
    loop_fields = {**common, **bias, "temp": temp, "vdd": vdd, "gate_guess": vdd - GATE_BELOW_VDD}
    run_deck(folder / "loop", "loop", render("loop.sp", **loop_fields))
    loop = blocks.read_loops(str(folder / "loop" / "loop_op.dat"), [core])[0]
    loops = blocks.read_loops(str(folder / "loop" / "loop_temp.dat"), cores)
    amp_wide = blocks.read_spectrum_from(str(folder / "loop" / "amp_noise.dat"),
                                         "inoise_spectrum", freq)
    amp = amp_wide[1][:freq.size]
    legs = tuple(blocks.read_spectrum(str(folder / "loop" / f"leg{k}_noise.dat"),
                                      "onoise_spectrum", freq)[1] / SENSE_RESISTANCE
                 for k in (1, 2, 3))

    # Whole reference, from the noise bench's circuit
    text = REFERENCE_DECK.read_text(encoding="utf-8")
    if REFERENCE_INCLUDE not in text.splitlines():
        raise DeckError(f"{REFERENCE_DECK}: no line {REFERENCE_INCLUDE!r} to replace")
    text = text.replace(REFERENCE_INCLUDE,
                        f".include {env['header']}\n.include {env['netlist']}", 1)
    log_text = run_deck(folder / "reference", "reference", text)
    reference_vref, loop_error_mv = blocks.reference_figures(log_text, "reference.log")
    _, reference = blocks.read_spectrum(str(folder / "reference" / "noise.dat"),
                                        "onoise_spectrum", freq)
    if loop_error_mv > 1:
        raise BlockError(f"whole reference: na - nb is {loop_error_mv:g} mV; its loop is not settled")

    sources = equations.NoiseSources(freq=freq, core_vref=core_vref, core_pair=core_pair, amp=amp,
                                     legs=legs, leg_currents=loop.legs)
    return Nominal(env=env, common=common, loop_fields=loop_fields, core=core, cores=cores,
                   loop=loop, loops=loops, nodes=nodes, sources=sources, amp_wide=amp_wide,
                   reference=reference, reference_vref=reference_vref)


def loop_sample(nominal: Nominal, seed: int) -> blocks.Loop:
    """The amplifier and mirror of one mismatch sample, drawn by its own seed."""
    sample = nominal.env["folder"] / "mismatch" / f"sample_{seed}"
    header = mismatch_header(nominal.env["header"], sample, seed=seed)
    run_deck(sample / "loop", "loop", render("loop.sp", **{**nominal.loop_fields, "header": header}))
    return blocks.read_loops(str(sample / "loop" / "loop_op.dat"), [nominal.core])[0]


def run(args: argparse.Namespace) -> list[tuple[str, float]]:
    nominal = run_nominal(args)
    env, common, core = nominal.env, nominal.common, nominal.core
    folder, temp, vdd = env["folder"], env["temp"], env["vdd"]

    # Mismatch: each sample its own draw of the core at fixed leg currents and
    # of the amplifier and mirror, by its own seed
    core_samples, loop_samples = [], []
    fixed_legs = {"leg1": f"{4 * core.iu:.9g}", "leg2": f"{core.iu:.9g}", "leg3": f"{core.iu:.9g}"}
    for index in range(1, SAMPLES + 1):
        sample = folder / "mismatch" / f"sample_{index}"
        header = mismatch_header(env["header"], sample, seed=index)
        run_deck(sample / "core", "core_sample",
                 render("core_sample.sp", **{**common, "header": header, "temp": temp,
                                             "vdd": vdd, **fixed_legs}))
        core_samples.append(blocks.core_sample(core, str(sample / "core" / "core_sample.dat")))
        loop_samples.append(loop_sample(nominal, index))

    # Trim string: one code step, with the string's bottom where R2's head sits
    bottom = min(nominal.nodes, key=lambda row: abs(row["temp_c"] - core.temp_c))["bottom"]
    run_deck(folder / "trim", "trim", render("trim.sp", **common, temp=temp, vdd=vdd,
                                             bottom=f"{bottom:.9g}", iu=f"{core.iu:.9g}"))
    rseg = blocks.trim_segment(str(folder / "trim" / "trim.dat"), core.iu)

    loop, cores, loops = nominal.loop, nominal.cores, nominal.loops
    figures, model = predict(core, loop, cores, loops, core_samples, loop_samples, nominal.sources,
                             nominal.reference, nominal.reference_vref)
    figures += predict_trim(core, loop, cores, loops, core_samples, loop_samples, rseg)
    write_spectra(folder / "model_noise.dat", nominal.sources.freq, model, nominal.reference)
    return figures


def predict(core: equations.Core, loop: blocks.Loop, cores: list[equations.Core],
            loops: list[blocks.Loop], core_samples: list[equations.Core],
            loop_samples: list[blocks.Loop], sources: equations.NoiseSources,
            reference: np.ndarray, reference_vref: float) -> tuple[list[tuple[str, float]], np.ndarray]:
    """The model's figures against the whole reference's, and its noise spectrum."""
    errors = loop.errors
    gain = equations.gains(core, errors)

    # Noise
    terms = equations.noise_terms(sources, gain)
    model = np.sqrt(sum(terms.values()))
    freq, model_density = spectrum(sources.freq, model)
    _, reference_density = spectrum(sources.freq, reference)
    model_100 = density_at(freq, model_density, F_DENSITY)
    reference_100 = density_at(freq, reference_density, F_DENSITY)

    # Drift and spread
    drift = box_tempco([c.temp_c for c in cores],
                       [equations.vref(c, l.errors) for c, l in zip(cores, loops)])
    sigma_core = equations.spread([equations.vref(c, errors) for c in core_samples])
    sigma_loop = equations.spread([equations.vref(core, s.errors) for s in loop_samples])
    sigma_mirror = equations.spread([
        equations.vref(core, Errors(e1=s.errors.e1, e3=s.errors.e3, offset=errors.offset))
        for s in loop_samples])
    sigma_amp = equations.spread([
        equations.vref(core, Errors(e1=errors.e1, e3=errors.e3, offset=s.offset))
        for s in loop_samples])

    figures = [
        ("noise_error", 100 * abs(model_100 / reference_100 - 1)),
        ("model_noise_100hz", 1e6 * model_100),
        ("reference_noise_100hz", 1e6 * reference_100),
        ("model_integrated_0p5_150hz", 1e6 * integrated_noise(freq, model_density, *BAND)),
        ("reference_integrated_0p5_150hz", 1e6 * integrated_noise(freq, reference_density, *BAND)),
        ("model_vref", equations.vref(core, errors)),
        ("reference_vref", reference_vref),
        ("model_tempco", drift.box_ppm_per_c),
        ("model_sigma_mv", 1e3 * math.hypot(sigma_core, sigma_loop)),
        ("sigma_core_mv", 1e3 * sigma_core),
        ("sigma_mirror_mv", 1e3 * sigma_mirror),
        ("sigma_amp_mv", 1e3 * sigma_amp),
        ("offset_uv", 1e6 * errors.offset),
        ("leg1_error_pct", 100 * errors.e1),
        ("leg3_error_pct", 100 * errors.e3),
        ("eta", core.eta),
        ("k", core.k),
        ("r2_over_r1", core.r2 / core.r1),
        ("gain_offset", gain.offset),
        ("gain_leg1", gain.e1),
        ("gain_leg2", gain.e2),
        ("gain_leg3", gain.e3),
    ]
    for name, power in terms.items():
        share = spectrum(sources.freq, np.sqrt(power))
        figures.append((f"noise_{name}_100hz_nv", 1e9 * density_at(*share, F_DENSITY)))
    return figures, model


def predict_trim(core: equations.Core, loop: blocks.Loop, cores: list[equations.Core],
                 loops: list[blocks.Loop], core_samples: list[equations.Core],
                 loop_samples: list[blocks.Loop], rseg: float) -> list[tuple[str, float]]:
    """Each sample trimmed at 27 C to VTRIM, then its worst error over temperature.

    The samples are simulated at the corner's temperature alone, so each one's
    error is split into its PTAT part, its VBE multiplier's ratio and its offset,
    and carried over temperature by the nominal drift."""
    # The trim bench holds the target, and imports this module's deck runner
    from gamlow_trim_bench.bench import VTRIM

    nominal = equations.drift(cores, [l.errors for l in loops])
    gain = equations.gains(core, loop.errors)
    worst, codes = 0.0, []
    for core_sample, loop_sample in zip(core_samples, loop_samples):
        delta = (equations.vref(core_sample, loop_sample.errors)
                 - equations.vref(core, loop.errors))
        curve = equations.untrimmed(nominal, core.temp_c, delta, core_sample.k - core.k,
                                    gain.offset * (loop_sample.offset - loop.errors.offset))
        code, trimmed = equations.trimmed(nominal, curve, rseg, VTRIM)
        codes.append(code)
        worst = max(worst, float(np.max(np.abs(trimmed / VTRIM - 1))))
    vref_at_trim, _, i3_at_trim = nominal.at(equations.TRIM_TEMP_C)
    step = rseg * i3_at_trim
    return [
        ("model_trimmed_error_pct", 100 * worst),
        ("model_step_pct", 100 * step / vref_at_trim),
        ("model_range_low_pct", 100 * equations.CODE_MIN * step / vref_at_trim),
        ("model_range_high_pct", 100 * equations.CODE_MAX * step / vref_at_trim),
        ("model_code_min", float(min(codes))),
        ("model_code_max", float(max(codes))),
        ("trim_segment_ohm", rseg),
    ]


def write_spectra(path: Path, freq: np.ndarray, model: np.ndarray, reference: np.ndarray) -> None:
    rows = "".join(f"{f:.9e} {m:.9e} {r:.9e}\n" for f, m, r in zip(freq, model, reference))
    path.write_text("frequency model reference\n" + rows, encoding="utf-8")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gamlow_model.bench", description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="the corner's model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="the blocks' netlists ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise ModelError(f"figure {name} is not finite")
    except (DeckError, BlockError, ModelError, MeasureError, OSError) as exc:
        print(f"model: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
