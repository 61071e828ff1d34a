"""llasize entry point."""

import sys

from llasize.cli import main

sys.exit(main())
