import sys

from akaread.views.command import cli

sys.exit(cli())
