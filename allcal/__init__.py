"""Allcal: matched unit current sources on SKY130."""

__version__ = "0.1.0"


class AllcalError(Exception):
    """An error that the command line reports as one message and a non-zero exit."""
