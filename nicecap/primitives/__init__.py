from . import guardring, tgate, tgate_tied

BY_NAME = {m.NAME: m for m in (guardring, tgate, tgate_tied)}
BY_SYMBOL = {m.SYMBOL: m for m in BY_NAME.values()}
