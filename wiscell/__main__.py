"""Entry point for python -m wiscell"""

import sys

from wiscell.cli import main

sys.exit(main())
