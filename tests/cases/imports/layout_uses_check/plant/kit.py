"""Kit of the planted package."""

GRID = 0.005
