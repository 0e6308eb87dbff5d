"""Measurements, readers and datasheet drawings of the front amplifier's benches."""
