"""The trim bench of the Gamlow reference."""
