import sys

from inigm.cli import main

sys.exit(main())
