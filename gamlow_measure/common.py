"""Shared pieces: the wrdata reader, the error type and the command-line frame.

A wrdata file written with ``set wr_singlescale`` and ``set wr_vecnames``:

     time            v(out)          v(in)
     0.00000000e+00  0.00000000e+00  0.00000000e+00
     1.00000000e-10  9.99900010e-09  1.00000000e-04

Blank lines are skipped. Anything else that is not a row of as many finite
numbers as the header names vectors is an error: a measurement must never be
made from a file it did not fully understand.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Callable, Sequence

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made; the CLI prints it on one line and exits 1."""


@dataclass(frozen=True)
class Table:
    """One wrdata file: vector names and a (rows, columns) array, scale in column 0."""

    path: str
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def column(self, name: str | None = None) -> tuple[str, np.ndarray]:
        """The column called ``name`` (default: the second column, the first vector)."""
        if name is None:
            index = 1
        elif name in self.names:
            index = self.names.index(name)
        else:
            folded = [i for i, n in enumerate(self.names) if n.lower() == name.lower()]
            if len(folded) != 1:
                raise MeasureError(
                    f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})"
                )
            index = folded[0]
        if index == 0:
            raise MeasureError(f"{self.path}: column {name!r} is the scale, not a vector")
        return self.names[index], self.data[:, index]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path: str) -> Table:
    """Read a wrdata file; raise MeasureError on anything not understood."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from None

    header: list[str] | None = None
    rows: list[list[float]] = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}:{lineno}"
        if header is None:
            if all(_is_number(t) for t in tokens):
                raise MeasureError(
                    f"{where}: no header line of vector names (write with 'set wr_vecnames')"
                )
            if len(tokens) < 2:
                raise MeasureError(f"{where}: header names {len(tokens)} vector; need a scale and a vector")
            repeated = sorted({t for t in tokens if tokens.count(t) > 1})
            if repeated:
                raise MeasureError(
                    f"{where}: header repeats {' '.join(repeated)} (write with 'set wr_singlescale')"
                )
            header = tokens
            continue
        if len(tokens) != len(header):
            raise MeasureError(
                f"{where}: {len(tokens)} values on a row, but the header names {len(header)} vectors"
            )
        values = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{where}: cannot read {token!r} as a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{where}: value {token!r} is not finite")
            values.append(value)
        rows.append(values)

    if header is None:
        raise MeasureError(f"{path}: empty file")
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    return Table(path=path, names=tuple(header), data=np.array(rows, dtype=float))


def as_series(x: Sequence[float], y: Sequence[float], what: str) -> tuple[np.ndarray, np.ndarray]:
    """Two equal-length 1-D finite float arrays, or MeasureError."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: scale and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: non-finite value")
    return x, y


def sort_by_scale(x: np.ndarray, y: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Sort (x, y) by x ascending; a repeated x is an error."""
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    steps = np.diff(x)
    if np.any(steps <= 0):
        i = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{what} {x[i]:.9g} appears more than once in the sweep")
    return x, y


def require_finite(what: str, *values: float) -> None:
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{what} must be a finite number, got {value!r}")


def format_number(value: float) -> str:
    return "%.9g" % (value + 0.0)  # + 0.0 turns -0.0 into 0.0


class Parser(argparse.ArgumentParser):
    """argparse with a one-line usage error and exit status 1."""

    def error(self, message: str) -> None:  # type: ignore[override]
        self.exit(1, f"{self.prog}: error: {message} (see --help)\n")


Figures = list[tuple[str, float]]


def run_cli(parser: argparse.ArgumentParser, compute: Callable[[argparse.Namespace], Figures],
            argv: Sequence[str] | None = None) -> int:
    """Parse, compute every figure, and only then print them all; 0 on success, 1 on any problem."""
    args = parser.parse_args(argv)
    try:
        figures = compute(args)
        if not figures:
            raise MeasureError("no figure computed")
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite ({value!r})")
    except MeasureError as exc:
        message = " ".join(str(exc).split())
        print(f"{parser.prog}: error: {message}", file=sys.stderr)
        return 1
    except Exception as exc:  # never a traceback, never a figure
        message = " ".join(str(exc).split())
        print(f"{parser.prog}: internal error: {type(exc).__name__}: {message}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {format_number(value)}\n" for name, value in figures))
    return 0
