"""Kit of the planted package, cut off in the middle of a line."""

GRID = (0.005,
