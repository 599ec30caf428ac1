"""Second module of the planted circle."""

from plant.layout.first import width

DEFAULT = 2.0


def area():
    return width() ** 2
