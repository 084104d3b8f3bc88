from . import caparray, diffpair, guardring, mirror, tgate, tgate_tied

BY_NAME = {m.NAME: m for m in (caparray, diffpair, guardring, mirror, tgate, tgate_tied)}

# symbol: (module, the parameters that the symbol fixes)
BY_SYMBOL = {}
for _m in BY_NAME.values():
    _symbols = _m.SYMBOLS if hasattr(_m, "SYMBOLS") else {_m.SYMBOL: {}}
    for _symbol, _fixed in _symbols.items():
        BY_SYMBOL[_symbol] = (_m, _fixed)
