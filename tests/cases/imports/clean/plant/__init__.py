"""Planted package that keeps every rule."""

class PlantError(Exception):
    """An error of the planted package."""
