from . import opamp

BY_NAME = {m.NAME: m for m in (opamp,)}
