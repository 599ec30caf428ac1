"""First module of the planted circle."""

from plant.layout import second


def width():
    return second.DEFAULT
