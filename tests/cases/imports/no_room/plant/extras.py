"""Module of the planted package that sits in no room."""

from plant import PlantError
