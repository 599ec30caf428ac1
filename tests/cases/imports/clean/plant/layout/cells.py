"""Cells of the planted package."""

from plant.kit import GRID


def tile(width):
    return round(width / GRID) * GRID
