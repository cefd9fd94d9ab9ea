import sys

from akaread.layout.generate import main

sys.exit(main())
