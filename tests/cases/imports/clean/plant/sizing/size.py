"""Sizing of the planted package."""

from ..kit import GRID


def width():
    return 400 * GRID
