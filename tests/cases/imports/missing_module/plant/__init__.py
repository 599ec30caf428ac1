"""Planted package that imports a module it does not hold."""
