from . import comparator, gates, opamp

BY_NAME = {opamp.NAME: opamp, comparator.NAME: comparator, **gates.CELLS}
