"""Gamlow enable buffer and switches, drawn as one row of HV devices."""

import row

NAME = "gamlow_enable"

# name, kind, W, L, x of Activ, source, gate, drain
DEVICES = [
    ("in1", "nmosHV", 1.0, 4.0, 1.0, "vss", "en_pin", "en_b"),
    ("in2", "nmosHV", 1.0, 0.5, 7.5, "vss", "en_b", "en"),
    ("dis", "nmosHV", 1.0, 0.5, 10.5, "vss", "en_b", "vref"),
    ("ip1", "pmosHV", 4.0, 2.0, 18.0, "vdd", "en_pin", "en_b"),
    ("ip2", "pmosHV", 2.0, 0.5, 23.0, "vdd", "en_b", "en"),
    ("park", "pmosHV", 2.0, 0.5, 27.0, "vdd", "en", "gate"),
]

# pin x (left edge), in order along the top edge
PINS = {"vss": 0.0, "en_pin": 7.0, "en_b": 12.0, "vref": 17.0, "en": 22.0, "gate": 27.0, "vdd": 32.0}
TRACKS = ["en_pin", "en_b", "vref", "en", "gate"]


if __name__ == "__main__":
    row.build(NAME, DEVICES, PINS, TRACKS)
