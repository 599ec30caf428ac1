"""Kit of the planted package."""

from plant.views import symbol

PITCH = symbol.PITCH
