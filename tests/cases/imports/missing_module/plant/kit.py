"""Kit of the planted package."""

from plant import rules

GRID = rules.GRID
