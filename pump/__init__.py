"""Charge pump bench: static match and leakage, and the pulse gain into the filter."""
