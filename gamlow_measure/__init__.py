"""Gamlow measurements: post scripts that the ngspice benches call.

Each module reads ngspice ``wrdata`` output (``set wr_singlescale`` and
``set wr_vecnames``: one header line of vector names, then rows of floats,
scale first) and prints its figures as ``name = number`` lines:

    python3 -m gamlow_measure.tempco FILE [--column V] [--from T] [--to T] [--nominal T]
    python3 -m gamlow_measure.noise  FILE [--column V] [--at F] [--band F1 F2]
    python3 -m gamlow_measure.settle WAVEFILE EVENTFILE [--column V] [--band B] [--alive LO HI]

On any problem a module prints one line to stderr, no figure, and exits 1.

The submodules are not imported here, so that ``python3 -m`` runs them cleanly.
"""

from gamlow_measure.common import MeasureError

__all__ = ["MeasureError"]
