"""Array of the planted package."""

from plant.checks.sigma import LIMIT
from plant.kit import GRID


def pitch():
    return max(GRID, LIMIT)
