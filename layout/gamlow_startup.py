"""Gamlow start-up, drawn as one row of HV devices."""

import row

NAME = "gamlow_startup"

# name, kind, W, L, x of Activ, source, gate, drain
DEVICES = [
    ("s2", "nmosHV", 0.45, 20.0, 1.0, "vss", "nbias", "sense"),
    ("s1", "pmosHV", 4.0, 20.0, 25.0, "vdd", "gate", "sense"),
    ("s3", "pmosHV", 1.0, 4.0, 48.0, "en", "sense", "na"),
]

# pin x (left edge), in order along the top edge
PINS = {"vss": 0.0, "nbias": 8.0, "gate": 26.0, "na": 38.0, "en": 44.0, "vdd": 49.5}
TRACKS = ["sense", "nbias", "gate", "en", "na"]


if __name__ == "__main__":
    row.build(NAME, DEVICES, PINS, TRACKS)
