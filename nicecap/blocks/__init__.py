from . import comparator, gates, lookahead, opamp

BY_NAME = {opamp.NAME: opamp, comparator.NAME: comparator, **gates.CELLS,
           **{name: lookahead for name in lookahead.CELLS}}
