#!/usr/bin/env python3
"""Run each block's shortest bench at the crossing corners and write the table to an rst file."""

import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "scripts/crossings.toml"
CORNERS = {
    "cold_high": "ss, -40 C, 3.6 V, wcs passives and bipolars",
    "hot_low": "ff, 85 C, 2.7 V, bcs passives and bipolars",
    "ss_fast_passives": "ss MOS, bcs passives and bipolars, 27 C, 3.3 V",
    "ff_slow_passives": "ff MOS, wcs passives and bipolars, 27 C, 3.3 V",
}
FIGURES = {
    "startup": ["vref", "settle_time", "overshoot_pct", "supply_current"],
    "enable": ["settle_time", "overshoot_pct", "off_current"],
    "noise": ["density_100hz", "integrated_0p5_150hz"],
    "psrr": ["psrr_100hz", "psrr_1khz", "psrr_10khz"],
    "loop": ["phase_margin"],
    "tempco": ["box_ppm_per_c"],
}
WORKERS = 4
FIGURE = re.compile(r"([a-z0-9_]+)=([-+0-9.eE]+)")


def run(bench, corner):
    out = ROOT / "build" / "crossings" / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    head = next((line for line in lines if line.startswith(f"{bench} {corner}:")), "")
    figures = dict(FIGURE.findall(head.partition(":")[2]))
    rows = [line for line in lines if line.startswith("row ")]
    return bench, corner, result.returncode, figures, rows, result.stderr.strip()


def main(target):
    jobs = [(bench, corner) for bench in FIGURES for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    date = datetime.date.today().isoformat()

    lines = [
        "Gamlow at the crossing corners",
        "==============================",
        "",
        "Each block's shortest bench was run once at the corners where the",
        "specification's ranges cross, outside CI, by ``make crossings``"
        f" on commit {commit}{' with uncommitted cells or layout' if dirty else ''} on {date}.",
        "Figures are from the extracted layout, as in the sign-off, and the row",
        "verdicts are signoff's own. ``signoff sim`` judges every row of a bench at",
        "the corner it runs, so vref_typical and supply_current, which the",
        "specification sets at the typical corner alone, are judged here too, and",
        "a miss of theirs is no miss of the specification. noise_integrated is a",
        "stretch row, and its misses here stand in signoff/pending.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Conditions",
    ]
    for corner, words in CORNERS.items():
        lines += [f"   * - {corner}", f"     - {words}"]
    lines.append("")

    misses = [row for result in results for row in result[4] if ", missed:" in row]
    lines += ["Misses at these corners, as signoff printed them:", ""]
    lines += [f"- {row}" for row in misses] or ["- none"]
    lines.append("")

    failed = 0
    for bench in FIGURES:
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner"]
        lines += [f"     - {name}" for name in FIGURES[bench]]
        lines.append("     - Rows")
        for _, corner, code, figures, rows, error in (r for r in results if r[0] == bench):
            lines.append(f"   * - {corner}")
            lines += [f"     - {figures.get(name, 'none')}" for name in FIGURES[bench]]
            verdicts = "; ".join(rows) if rows else "no row uses this bench"
            if not figures:
                failed += 1
                verdicts = f"run failed (exit {code}): {error.splitlines()[-1] if error else 'no figure'}"
            elif code != 0:
                verdicts += f" (signoff sim exited {code})"
            lines.append(f"     - {verdicts}")
        lines.append("")

    Path(target).write_text("\n".join(lines))
    print(f"wrote {target}: {len(results)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/crossings.rst"))
