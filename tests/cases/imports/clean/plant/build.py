"""Build flow of the planted package."""

from plant.layout import top
from plant.sizing import size


def run():
    return top.draw(size.width())
