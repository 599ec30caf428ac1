"""Views of a built block for its users."""
