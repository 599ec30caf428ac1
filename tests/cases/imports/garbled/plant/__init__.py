"""Planted package with a file that does not parse."""
