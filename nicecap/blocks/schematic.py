import re
from pathlib import Path

from ..geometry import GridError, nm
from ..primitives.params import ParamError

# xschem instance: C {symbol} x y rotation flip {attributes}, the attributes over one or more lines
HEAD_RE = re.compile(r"^C \{([^{}\n]*)\}[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+\{", re.M)
ATTR_RE = re.compile(r"""(\w+)=("[^"]*"|[^\s"]+)""")
KIT_SYMBOLS = {
    "sky130_fd_pr/nfet_01v8.sym": "nfet",
    "sky130_fd_pr/pfet_01v8.sym": "pfet",
    "sky130_fd_pr/cap_mim_m3_1.sym": "mim",
}


def instances(path):
    """{instance name: (symbol, {attribute: text})} of every instance in an xschem schematic."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no schematic {path}")
    text = path.read_text()
    if not text.startswith("v {xschem version="):
        raise ParamError(f"{path} is not an xschem schematic (no version line)")
    heads = list(HEAD_RE.finditer(text))
    starts = len(re.findall(r"^C ", text, re.M))
    if starts != len(heads):
        raise ParamError(f"{path}: {starts - len(heads)} instance line(s) are not "
                         f"C {{symbol}} x y rotation flip {{attributes}}")
    found = {}
    for m in heads:
        end = text.find("}", m.end())
        block = text[m.end():end]
        if end < 0 or "{" in block:
            line = text.count("\n", 0, m.start()) + 1
            raise ParamError(f"{path}, line {line}: the attributes of {m.group(1)} are not closed")
        attrs = {}
        for key, value in ATTR_RE.findall(block):
            if key in attrs:
                raise ParamError(f"{path}: {key} given twice in one instance of {m.group(1)}")
            attrs[key] = value.strip('"')
        name = attrs.pop("name", None)
        if not name:
            raise ParamError(f"{path}: an instance of {m.group(1)} has no name")
        if name in found:
            raise ParamError(f"{path}: two instances are named {name}")
        found[name] = (m.group(1), attrs)
    return found


def length(path, name, attrs, key):
    """An attribute in um as integer nanometres on the grid."""
    if key not in attrs:
        raise ParamError(f"{path}: {name} has no {key}")
    try:
        n = nm(attrs[key])
    except GridError as e:
        raise ParamError(f"{path}: {name} {key} = {attrs[key]}: {e}") from None
    if n <= 0:
        raise ParamError(f"{path}: {name} {key} = {attrs[key]} must be more than 0")
    return n


def whole(path, name, attrs, key):
    if key not in attrs:
        raise ParamError(f"{path}: {name} has no {key}")
    try:
        value = int(attrs[key])
    except ValueError:
        raise ParamError(f"{path}: {name} {key} = {attrs[key]} is not a whole number") from None
    if value < 1:
        raise ParamError(f"{path}: {name} {key} = {value} must be 1 or more")
    return value


def kit_devices(path, found, drawn):
    """{name: {kind, w_nm, l_nm, nf}} of the kit devices; `drawn` is {name: kind} of those the
    layout draws, and the schematic must place exactly these."""
    placed = {name for name, (symbol, _) in found.items() if symbol in KIT_SYMBOLS}
    extra = sorted(placed - set(drawn))
    if extra:
        raise ParamError(f"{path} places {', '.join(extra)}, which the layout does not draw")
    missing = sorted(set(drawn) - placed)
    if missing:
        raise ParamError(f"{path} has no {', '.join(missing)}")
    out = {}
    for name, kind in drawn.items():
        symbol, attrs = found[name]
        if KIT_SYMBOLS[symbol] != kind:
            raise ParamError(f"{path}: {name} is a {KIT_SYMBOLS[symbol]}, the layout draws "
                             f"a {kind}")
        multiplier = attrs.get("mult", attrs.get("MF", "1"))
        if multiplier != "1":
            raise ParamError(f"{path}: {name} has a multiplier of {multiplier}; the layout draws "
                             f"every device once")
        device = {"kind": kind, "w_nm": length(path, name, attrs, "W"),
                  "l_nm": length(path, name, attrs, "L")}
        if kind != "mim":
            device["nf"] = whole(path, name, attrs, "nf")
            finger, nf = device["w_nm"] // device["nf"], device["nf"]
            if finger * nf != device["w_nm"] or finger % 5:
                raise ParamError(f"{path}: {name} W / nf = {device['w_nm'] / nf / 1000:g} um "
                                 f"is off the 5 nm grid")
            device["finger_nm"] = finger
        out[name] = device
    return out


def primitive(path, found, name, symbol):
    """The attributes of primitive instance `name`, which must place `symbol`."""
    if name not in found:
        raise ParamError(f"{path} has no {name}")
    placed, attrs = found[name]
    if Path(placed).name != symbol:
        raise ParamError(f"{path}: {name} places {placed}, the layout draws {symbol}")
    return dict(attrs)
