"""Layout room of the planted package."""
