from ..geometry import GridError, nm


class ParamError(ValueError):
    """A parameter that is unknown, missing its value, non-numeric or off the grid."""


def parse(spec, values):
    """Read `values` by `spec` {name: (kind, default)}, kind 'um', 'int' or 'choice:a,b'.

    A length NAME_um comes back as integer nanometres under NAME_nm."""
    unknown = sorted(set(values) - set(spec))
    if unknown:
        raise ParamError(f"unknown parameter(s) {', '.join(unknown)}; "
                         f"known: {', '.join(spec)}")
    out = {}
    for name, (kind, default) in spec.items():
        raw = values.get(name, default)
        text = str(raw).strip()
        if text == "":
            raise ParamError(f"{name} has no value")
        if kind == "um":
            try:
                n = nm(text)
            except GridError as e:
                raise ParamError(f"{name} = {text}: {e}") from None
            if n <= 0:
                raise ParamError(f"{name} = {text}: must be more than 0 um")
            out[name[:-3] + "_nm"] = n
        elif kind == "int":
            try:
                i = int(text)
            except ValueError:
                raise ParamError(f"{name} = {text}: not a whole number") from None
            if i < 1:
                raise ParamError(f"{name} = {text}: must be 1 or more")
            out[name] = i
        elif kind.startswith("choice:"):
            choices = kind[len("choice:"):].split(",")
            if text not in choices:
                raise ParamError(f"{name} = {text}: must be one of {', '.join(choices)}")
            out[name] = text
        else:
            raise ParamError(f"{name}: unknown kind of parameter {kind!r}")
    return out
