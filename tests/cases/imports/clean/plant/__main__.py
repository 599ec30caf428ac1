"""Entry point of the planted package."""

from plant.cli import main

raise SystemExit(main())
