"""The primitives, one module each; each names its xschem symbol and parameters
(architecture section 4, primitives/)."""
from . import guardring, tgate

BY_NAME = {m.NAME: m for m in (guardring, tgate)}
BY_SYMBOL = {m.SYMBOL: m for m in BY_NAME.values()}
