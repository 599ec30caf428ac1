"""Array of the planted package."""

from plant.layout.cells import TILE


def draw():
    return [TILE] * 4
