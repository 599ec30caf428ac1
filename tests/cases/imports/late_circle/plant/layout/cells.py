"""Cells of the planted package."""

TILE = "src"


def draw_all():
    from plant.layout import array

    return array.draw()
