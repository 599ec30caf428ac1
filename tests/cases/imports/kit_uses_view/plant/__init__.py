"""Planted package whose kit imports a view."""
