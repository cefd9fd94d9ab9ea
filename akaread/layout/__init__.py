from akaread.layout.rules import *  # noqa: F401,F403
from akaread.layout.netlist import *  # noqa: F401,F403
from akaread.layout.devices import *  # noqa: F401,F403
from akaread.layout.placement import *  # noqa: F401,F403
from akaread.layout.routing import *  # noqa: F401,F403
from akaread.layout.planner import *  # noqa: F401,F403
from akaread.layout.plan import Group, Plan, arrange, arrangement, expand, for_cell, load  # noqa: F401
from akaread.layout.generate import GDS, RUNS, build, main  # noqa: F401
