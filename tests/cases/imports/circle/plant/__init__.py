"""Planted package with a circle of two modules."""
