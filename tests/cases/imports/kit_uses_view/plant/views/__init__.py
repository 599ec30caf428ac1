"""Views room of the planted package."""
