#!/usr/bin/env python3
"""VREF mismatch with the bipolars alone drawing mismatch.

Copies the project to build/bipolar_share, sets mm_ok=0 on every MOS and
resistor instance there, and runs the startup bench's 30 mismatch samples at
tt with signoff sim on the schematic. The copy is a measurement, never a
product netlist.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPY = ROOT / "build" / "bipolar_share"
NO_MISMATCH = re.compile(r"^(X\S+ .*\b(sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh)\b.*)$", re.M)


def main():
    if COPY.exists():
        shutil.rmtree(COPY)
    COPY.mkdir(parents=True)
    for part in ("cells", "benches", "signoff", "gamlow_measure"):
        shutil.copytree(ROOT / part, COPY / part)

    changed = 0
    for cell in (COPY / "cells").glob("*.sp"):
        text, count = NO_MISMATCH.subn(r"\1 mm_ok=0", cell.read_text())
        cell.write_text(text)
        changed += count
    if changed == 0:
        sys.exit("no MOS or resistor instance found to take out of mismatch")

    result = subprocess.run(
        ["signoff", "sim", "signoff/gamlow.toml", "startup", "--corner", "tt", "--samples", "30",
         "--schematic"],
        cwd=COPY, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    summary = re.search(r"\bvref=[\d.]+\.\.[\d.]+\(sigma ([\d.e+-]+)\)", result.stdout)
    if result.returncode != 0 or not summary:
        sys.exit("the bipolar-only mismatch run gave no VREF sigma")
    print(f"instances without mismatch: {changed}")
    print(f"vref_sigma_bipolar_only = {float(summary.group(1)):.6g}")


if __name__ == "__main__":
    main()
