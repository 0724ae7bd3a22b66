import sys

from aresize.cli import main

sys.exit(main())
