from . import gates, opamp

BY_NAME = {opamp.NAME: opamp, **gates.CELLS}
