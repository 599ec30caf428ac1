"""Top cell of the planted package."""

import plant.build


def name():
    return plant.build.NAME
