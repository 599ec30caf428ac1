"""Planted package with a circle closed inside a function."""
