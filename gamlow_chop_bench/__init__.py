"""Command benches of the chopped mode."""
