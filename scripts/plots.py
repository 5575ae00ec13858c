#!/usr/bin/env python3
"""Datasheet plots from the bench runs of the extracted reference."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gamlow_measure.common import MeasureError, read_wrdata  # noqa: E402

LIMITS = ROOT / "signoff/gamlow.limits.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SAMPLES = 30
SIZE = (6, 4)
DPI = 100
MAX_BYTES = 200_000


# Inputs

def load_limits():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    rows = {row["name"]: row for row in limits["spec"]}
    return corners, rows


def columns(path, *names):
    table = read_wrdata(str(path))
    if table.scale_name != names[0]:
        raise MeasureError(f"{path}: scale is {table.scale_name}, expected {names[0]}")
    if len(table.scale) < 2:
        raise MeasureError(f"{path}: a single row, nothing to plot")
    return [table.scale] + [table.column(name)[1] for name in names[1:]]


def positive(path, values):
    if np.any(values <= 0):
        raise MeasureError(f"{path}: zero or negative value on a log axis")
    return values


def run_file(runs, bench, corner, name, run=None):
    return runs / f"{bench}_{corner}" / "spec" / bench / (run or corner) / name


def mismatch_vref(runs):
    path = runs / "startup_mismatch_tt" / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise MeasureError(f"{path}: header lacks row, where or value")
        rows = list(reader)

    # The vref_mismatch_high row lists startup.vref of every sample, one line each
    values = {}
    for row in rows:
        if row["row"] != "vref_mismatch_high":
            continue
        match = re.fullmatch(r"tt sample (\d+)", row["where"])
        if not match:
            raise MeasureError(f"{path}: vref_mismatch_high at {row['where']!r} is not a tt sample")
        sample = int(match[1])
        if sample in values:
            raise MeasureError(f"{path}: tt sample {sample} appears twice")
        try:
            values[sample] = float(row["value"])
        except ValueError:
            raise MeasureError(f"{path}: cannot read {row['value']!r} as a number") from None
    if sorted(values) != list(range(1, SAMPLES + 1)):
        raise MeasureError(f"{path}: expected VREF of tt samples 1 to {SAMPLES}, found {len(values)}")
    result = np.array([values[sample] for sample in sorted(values)])
    if not np.all(np.isfinite(result)):
        raise MeasureError(f"{path}: a sample's VREF is not finite")
    return result


# Output

def corner_label(corner, with_temperature=True):
    label = f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V"
    if with_temperature:
        label += f", {corner['temp']:g} °C"
    return label + ")"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, over the {MAX_BYTES} allowed")
    print(f"wrote {path} ({size // 1000} kB)")


# Plots

def vref_temperature(runs, corners):
    figure, axes = plt.subplots(figsize=SIZE)
    for name in CORNERS:
        path = run_file(runs, "tempco", name, "tempco.dat")
        temperature, vref = columns(path, "temp-sweep", "v(vref)")
        order = np.argsort(temperature)
        axes.plot(temperature[order], vref[order], color=COLOURS[name],
                  label=corner_label(corners[name], with_temperature=False))
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set(xlabel="Temperature (°C)", ylabel="VREF (V)",
             title="VREF over temperature, tt slow fast, extracted layout")
    axes.grid(True, alpha=0.3)
    axes.legend()
    return figure, "vref_temperature.png"


def finish(axes, limit, unit, **labels):
    """A frequency plot with its 100 Hz limit marked."""
    axes.plot(100, limit, "_", color="black", markersize=24, markeredgewidth=2,
              label=f"limit {limit:g} {unit} at 100 Hz")
    axes.set(xlabel="Frequency (Hz)", **labels)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()


def noise_spectrum(runs, model_runs, corners, rows):
    figure, axes = plt.subplots(figsize=SIZE)
    for name in CORNERS:
        path = run_file(runs, "noise", name, "noise.dat")
        frequency, density = columns(path, "frequency", "onoise_spectrum")
        axes.loglog(frequency, 1e6 * positive(path, density), color=COLOURS[name],
                    label=corner_label(corners[name]))

        path = run_file(model_runs, "model", name, "model_noise.dat")
        frequency, model = columns(path, "frequency", "model")
        axes.loglog(frequency, 1e6 * positive(path, model), "--", color=COLOURS[name])

    # One legend entry for the three dashed model curves
    axes.plot([], [], "--", color="grey", label="model")
    finish(axes, rows["noise_100hz"]["max"], "µV/√Hz", ylabel="Output noise (µV/√Hz)",
           title="VREF noise density, tt slow fast, extracted layout")
    return figure, "noise_spectrum.png"


def psrr(runs, corners, rows):
    figure, axes = plt.subplots(figsize=SIZE)
    for name in CORNERS:
        path = run_file(runs, "psrr", name, "psrr.dat")
        frequency, rejection = columns(path, "frequency", "rejection")
        axes.semilogx(frequency, rejection, color=COLOURS[name], label=corner_label(corners[name]))
    finish(axes, rows["psrr_100hz"]["min"], "dB", ylabel="Supply rejection (dB)",
           title="Supply rejection VDD to VREF, tt slow fast, extracted layout")
    return figure, "psrr.png"


def startup(runs):
    figure, (power_up, enable) = plt.subplots(2, 1, figsize=(6, 6))

    path = run_file(runs, "startup", "tt", "waves.dat", run="tt_t_ramp_10u")
    time, vref, vdd = columns(path, "time", "v(vref)", "v(vdd)")
    power_up.plot(1e6 * time, vdd, color="tab:grey", label="VDD")
    power_up.plot(1e6 * time, vref, color="tab:blue", label="VREF")
    power_up.set(xlabel="Time (µs)", ylabel="Voltage (V)",
                 title="Power-up on a 10 µs ramp, tt, extracted layout")

    path = run_file(runs, "enable", "tt", "waves.dat")
    time, vref, vdd, enable_pin = columns(path, "time", "v(vref)", "v(vdd)", "v(en)")
    enable.plot(1e6 * time, vdd, color="tab:grey", label="VDD")
    enable.plot(1e6 * time, enable_pin, color="tab:orange", label="EN")
    enable.plot(1e6 * time, vref, color="tab:blue", label="VREF")
    enable.set(xlabel="Time (µs)", ylabel="Voltage (V)",
               title="Enable sequence, tt, extracted layout")

    for axes in (power_up, enable):
        axes.set_ylim(-0.2, 4.4)
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper center", ncol=3)
    return figure, "startup.png"


def vref_histogram(runs):
    vref = mismatch_vref(runs)
    mean, sigma = vref.mean(), vref.std(ddof=1)
    figure, axes = plt.subplots(figsize=SIZE)
    counts = axes.hist(vref, bins=10, color="tab:blue", edgecolor="white")[0]
    axes.axvline(mean, color="black", linestyle="--",
                 label=f"mean {mean:.4f} V, sigma {1e3 * sigma:.2f} mV")
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylim(0, 1.3 * counts.max())
    axes.set(xlabel="VREF (V)", ylabel="Samples",
             title=f"VREF over {SAMPLES} mismatch samples, tt, extracted layout")
    axes.legend(loc="upper left")
    return figure, "vref_histogram.png"


def chop_spectrum(runs, corners, rows):
    figure, axes = plt.subplots(figsize=SIZE)
    for name in CORNERS:
        path = run_file(runs, "chop_noise", name, "chop_noise.dat")
        frequency, chopped, unchopped = columns(path, "frequency", "chopped", "unchopped")
        axes.loglog(frequency, 1e6 * positive(path, chopped), color=COLOURS[name],
                    label=corner_label(corners[name]))
        axes.loglog(frequency, 1e6 * positive(path, unchopped), ":", color=COLOURS[name])
    axes.plot([], [], ":", color="grey", label="CHOP low")
    finish(axes, rows["noise_100hz"]["max"], "µV/√Hz", ylabel="Output noise (µV/√Hz)",
           title="Chopped VREF noise, an estimate from .noise, extracted blocks")
    return figure, "chop_spectrum.png"


def chop_ripple(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for clock, colour in (("2mhz", "tab:blue"), ("4mhz", "tab:red")):
        found = sorted((runs / "chop_ripple_tt" / "spec" / "chop_ripple" / "tt").glob(f"sample_*/clk_{clock}/ripple.dat"))
        if not found:
            raise MeasureError(f"{runs}/chop_ripple_tt: no ripple run at CLK {clock}")
        path = found[0]
        time, vref = columns(path, "time", "v(vref)")
        window = time >= time[-1] - 4e-6
        axes.plot(1e6 * (time[window] - time[-1]), 1e3 * (vref[window] - vref[window].mean()), color=colour,
                  label=f"CLK {clock[:-3]} MHz, {path.parts[-3].replace('_', ' ')}")
    axes.set(xlabel="Time before the end of the run (µs)", ylabel="VREF less its mean (mV)",
             title="Chopping ripple at the VREF pin, tt, extracted layout")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    return figure, "chop_ripple.png"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/plots", type=Path,
                        help="root of the run folders BENCH_CORNER")
    parser.add_argument("out", nargs="?", default="doc", type=Path, help="folder for the PNGs")
    parser.add_argument("--model-runs", type=Path,
                        help="root of the model runs model_CORNER (default: the runs root)")
    args = parser.parse_args()

    try:
        if not args.out.is_dir():
            raise MeasureError(f"{args.out}: no such folder")
        corners, rows = load_limits()

        # Every input is read before the first PNG is written, so a bad run
        # leaves doc/ as it was.
        figures = [
            vref_temperature(args.runs, corners),
            noise_spectrum(args.runs, args.model_runs or args.runs, corners, rows),
            psrr(args.runs, corners, rows),
            startup(args.runs),
            vref_histogram(args.runs),
            chop_spectrum(args.runs, corners, rows),
            chop_ripple(args.runs),
        ]
        for figure, name in figures:
            save(figure, args.out / name)
    except MeasureError as error:
        sys.exit(f"plots.py: error: {error}")


if __name__ == "__main__":
    main()
