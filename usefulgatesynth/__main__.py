# ----------------------------------------------------------------------
# __main__.py  Entry point for python -m usefulgatesynth
# ----------------------------------------------------------------------
import sys

from usefulgatesynth.cli import main

sys.exit(main())
