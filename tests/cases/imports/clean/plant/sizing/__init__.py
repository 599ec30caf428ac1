"""Sizing room of the planted package."""
