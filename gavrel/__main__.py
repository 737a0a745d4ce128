import sys

from gavrel.cli import main

sys.exit(main())
