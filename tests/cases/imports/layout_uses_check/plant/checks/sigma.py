"""Sigma check of the planted package."""

LIMIT = 0.005
