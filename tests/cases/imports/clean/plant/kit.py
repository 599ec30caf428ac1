"""Kit of the planted package."""

from plant import PlantError

GRID = 0.005
