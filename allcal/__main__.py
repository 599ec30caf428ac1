"""Entry point for python -m allcal."""

from allcal.cli import main

raise SystemExit(main())
