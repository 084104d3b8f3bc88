import re
from pathlib import Path

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}   # SPICE suffix: to fF
FET_RE = re.compile(r"[np]fet")
VALUE_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(RuntimeError):
    """A netlist that is missing, has no such subcircuit, or holds a capacitor it cannot read."""


def femtofarads(text):
    m = VALUE_RE.match(text)
    if not m:
        raise CouplingError(f"{text!r} is not a capacitance")
    suffix = m.group(2).lower()
    unit = suffix[:1]
    if unit not in SCALE or suffix[1:] not in ("", "f"):
        raise CouplingError(f"{text!r} is not a capacitance")
    return float(m.group(1)) * SCALE[unit]


def body(path, cell):
    """The lines of subcircuit `cell` of a netlist after its .subckt line, to its .ends."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    try:
        start = next(k for k, line in enumerate(lines)
                     if line.split()[:2] == [".subckt", cell])
    except StopIteration:
        raise CouplingError(f"{path} has no .subckt {cell}") from None
    for k, line in enumerate(lines[start + 1:], start + 1):
        if line.split()[:1] == [".ends"]:
            return lines[start + 1:k]
    raise CouplingError(f"{path}: .subckt {cell} has no .ends")


def read(path, cell):
    """{frozenset({net, net}): fF} of the two-terminal capacitors in subcircuit `cell` of an
    extracted netlist, parallel ones summed."""
    caps = {}
    for line in body(path, cell):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}: {line!r} is not a capacitor line")
        a, b = words[1], words[2]
        if a == b:
            continue
        key = frozenset((a, b))
        caps[key] = caps.get(key, 0.0) + femtofarads(words[3])
    return caps


def between(caps, net, others):
    """fF from `net` to every net of `others`, together."""
    return sum(c for pair, c in caps.items() if net in pair and (pair - {net}) <= set(others))


def over(caps, nets, others, limit_fF):
    """{net: fF} of the nets of `nets` whose coupling to `others` is more than limit_fF."""
    out = {}
    for net in nets:
        c = between(caps, net, others)
        if c > limit_fF:
            out[net] = c
    return out



def junctions(path, cell):
    """{net: [um2, um]} of the drain and source junctions of the transistors in subcircuit
    `cell` of an extracted netlist: each device's ad and pd on its drain's net, as and ps on
    its source's."""
    out = {}
    for line in body(path, cell):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or not FET_RE.search(words[5]):
            continue
        values = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            try:
                a, p = float(values[area]), float(values[perimeter])
            except (KeyError, ValueError):
                raise CouplingError(f"{path}: {line!r} has no readable {area} and "
                                    f"{perimeter}") from None
            total = out.setdefault(net, [0.0, 0.0])
            total[0] += a
            total[1] += p
    return out
