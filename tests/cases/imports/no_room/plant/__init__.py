"""Planted package with a module outside every room."""

class PlantError(Exception):
    """An error of the planted package."""
