import sys

from birsa.cli import main

sys.exit(main())
