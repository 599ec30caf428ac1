"""Checks room of the planted package."""
