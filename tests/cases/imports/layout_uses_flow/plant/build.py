"""Build flow of the planted package."""

NAME = "dac4"
