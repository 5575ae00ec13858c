#!/usr/bin/env python3
"""Writes the operating points in tests/cases/held/ that test the chopped benches' readers."""

from pathlib import Path

HERE = Path(__file__).resolve().parent / "held"
NAMES = ["v(vref)", "v(xdut.na)", "v(xdut.nb)", "v(xdut.in_straight)", "v(xdut.in_cross)",
         "v(xdut.out_straight)", "v(xdut.out_cross)", "i(vsup)"]
CORE = ["1.1654", "0.7050", "0.7053"]
LOW, HIGH = "0.0002", "3.2995"
SUPPLY = "-4.6e-05"


def rawfile(title, values):
    variables = "".join(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}\n"
                        for index, name in enumerate(NAMES))
    rows = " 0\t" + "\n\t".join(values) + "\n"
    return (f"Title: {title}\nDate: Fri Dec 25 22:00:00  2026\nPlotname: Operating Point\nFlags: real\n"
            f"No. Variables: {len(NAMES)}\nNo. Points: 1\nVariables:\n{variables}Values:\n{rows}")


def main():
    HERE.mkdir(exist_ok=True)
    straight = CORE + [HIGH, LOW, HIGH, LOW, SUPPLY]
    cases = {
        "straight.raw": rawfile("choppers straight", straight),
        "cross.raw": rawfile("choppers cross", CORE + [LOW, HIGH, LOW, HIGH, SUPPLY]),
        "gap.raw": rawfile("input chopper in its gap", CORE + [LOW, LOW, HIGH, LOW, SUPPLY]),
        "short.raw": rawfile("one value missing", straight[:-1]),
        "garbled.raw": rawfile("a garbled value", CORE[:2] + ["0.7O53"] + straight[3:]),
    }
    for name, text in cases.items():
        (HERE / name).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main()
