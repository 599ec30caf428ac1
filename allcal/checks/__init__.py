"""Own checks and bench post scripts."""
