"""Planted package whose layout imports the build flow."""
