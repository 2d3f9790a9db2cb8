"""Charge pump bench: static match and leakage, the pulse gain into the filter and the disabled supply."""
