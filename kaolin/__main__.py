"""Kaolin entry point"""

import sys

from kaolin.cli import main

sys.exit(main())
