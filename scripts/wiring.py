#!/usr/bin/env python3
"""VREF at 27 C and the box coefficient from the C-only and the RC extraction of the top."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gamlow_measure.tempco import measure_file  # noqa: E402

CONFIG = "scripts/wiring.toml"
OUT = Path("build/wiring")
CORNERS = ["tt", "slow", "fast"]
NETLISTS = {"c": "build/extracted/gamlow_selft0.spice", "rc": str(OUT / "gamlow_selft0.spice")}
VREF_TOLERANCE_MV = 0.3
TEMPCO_TOLERANCE = 1.0

# Magic extracts well and substrate pieces as resistors of up to 1e14 Ohm, which
# leave their sub-nodes all but floating. The operating point then found one of
# two solutions 68 uV apart on VREF at slow, depending on how Magic had named the
# sub-nodes, so such resistors are limited to a value that still carries only
# leakage. Wiring is far below it.
RESISTOR_CEILING = 1e5


def run(command, judged=False):
    """Run a command; a simulation that misses a row exits non-zero and still counts."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 and not (judged and "row tempco" in result.stdout):
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        sys.exit(f"failed: {' '.join(command)}")
    return result.stdout


def limit_resistors(path, ceiling=RESISTOR_CEILING):
    """Rewrite every resistor above ceiling in a netlist to ceiling; returns how many."""
    lines = Path(path).read_text().splitlines()
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "rR":
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise SystemExit(f"{path}: cannot read the resistor value in {line!r}") from None
        if value > ceiling:
            words[3] = f"{ceiling:g}"
            lines[index] = " ".join(words)
            count += 1
    Path(path).write_text("\n".join(lines) + "\n")
    return count


def extract():
    run(["signoff", "extract", "layout/extract_rc.toml", "gamlow", "--to", str(OUT),
         "--out", str(OUT / "extract")])
    run([sys.executable, "scripts/no_self_heating.py", str(OUT / "gamlow.spice"), NETLISTS["rc"]])
    count = limit_resistors(ROOT / NETLISTS["rc"])
    print(f"{count} extracted resistors above {RESISTOR_CEILING:g} Ohm limited to it")
    for path in NETLISTS.values():
        if not (ROOT / path).is_file():
            sys.exit(f"no extracted netlist {path}; run make extracted first")


def tempco(side, corner):
    folder = OUT / f"{side}_{corner}"
    run(["signoff", "sim", CONFIG, "tempco", "--corner", corner, "--samples", "0", "-j", "1",
         "-D", f"netlist={NETLISTS[side]}", "--out", str(folder)], judged=True)
    sweep = ROOT / folder / "spec" / "tempco" / corner / "tempco.dat"
    if not sweep.is_file():
        sys.exit(f"{side} at {corner}: the tempco bench wrote no sweep ({sweep})")
    result = measure_file(str(sweep))
    return result.vref_nom, result.box_ppm_per_c


def main():
    extract()
    rows = []
    for corner in CORNERS:
        vref_c, box_c = tempco("c", corner)
        vref_rc, box_rc = tempco("rc", corner)
        rows.append((corner, vref_c, vref_rc, box_c, box_rc))

    print(f"{'corner':8}{'VREF C (V)':>12}{'VREF RC (V)':>13}{'diff (mV)':>11}"
          f"{'box C':>9}{'box RC':>9}{'diff':>8}  (box in ppm/C)")
    agree = True
    for corner, vref_c, vref_rc, box_c, box_rc in rows:
        dv = 1e3 * (vref_rc - vref_c)
        db = box_rc - box_c
        agree &= abs(dv) <= VREF_TOLERANCE_MV and abs(db) <= TEMPCO_TOLERANCE
        print(f"{corner:8}{vref_c:12.5f}{vref_rc:13.5f}{dv:11.3f}{box_c:9.2f}{box_rc:9.2f}{db:8.2f}")
    print(f"wiring {'agrees' if agree else 'differs'}: goal {VREF_TOLERANCE_MV} mV "
          f"and {TEMPCO_TOLERANCE} ppm/C at every corner")


if __name__ == "__main__":
    main()
