"""Sigma check of the planted package."""

from plant.layout.cells import tile


def check():
    return tile(2.0) == 2.0
