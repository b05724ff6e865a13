import sys

from anthill_sizer.cli import main

sys.exit(main())
