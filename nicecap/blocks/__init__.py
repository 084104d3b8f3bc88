from . import gates, lookahead, opamp

BY_NAME = {opamp.NAME: opamp, **gates.CELLS, **{name: lookahead for name in lookahead.CELLS}}
