import sys

from glowswing.rails.block import main

sys.exit(main())
