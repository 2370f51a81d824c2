"""``python3 -m benchwire``: the same command line as the ``benchwire`` script (``benchwire.cli:main``)."""
import sys

from .cli import main

if __name__ == "__main__":
    sys.exit(main())
