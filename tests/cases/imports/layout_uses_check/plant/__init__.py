"""Planted package whose layout imports a check."""
