import sys

from akaread.views import cli

sys.exit(cli())
