from . import guardring, tgate

BY_NAME = {m.NAME: m for m in (guardring, tgate)}
BY_SYMBOL = {m.SYMBOL: m for m in BY_NAME.values()}
