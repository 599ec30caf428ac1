"""Command line of the planted package."""

from plant import PlantError, build
from plant.checks import sigma


def main():
    try:
        build.run()
    except PlantError:
        return 2
    return 0 if sigma.check() else 1
