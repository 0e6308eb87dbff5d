"""Behavioural model of the front amplifier, its fits and its command bench."""
