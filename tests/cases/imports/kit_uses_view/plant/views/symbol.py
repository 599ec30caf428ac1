"""Symbol of the planted package."""

PITCH = 20
