"""Top cell of the planted package."""

from . import cells


def draw(width):
    return cells.tile(width)
