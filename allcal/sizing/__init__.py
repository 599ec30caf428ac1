"""Sizing of the unit cell from the kit's fitted mismatch."""
