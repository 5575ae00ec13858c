"""Gamlow measurements, run as post scripts of the ngspice benches.

The submodules are not imported here, so that ``python3 -m`` runs them cleanly.
"""

from gamlow_measure.common import MeasureError

__all__ = ["MeasureError"]
