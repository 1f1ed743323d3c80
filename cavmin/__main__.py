import sys

from cavmin.cli import main

sys.exit(main())
