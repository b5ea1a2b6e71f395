"""Command line entry."""

import sys

from .main import main

sys.exit(main())
