import argparse
import re
import sys
from pathlib import Path

from . import blocks
from .magic import MagicError, build
from .primitives import BY_NAME, BY_SYMBOL
from .primitives.params import ParamError

# xschem instance: C {symbol} x y rotation flip {attributes}
INSTANCE_RE = re.compile(r"^C \{([^}]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*)\}\s*$")
ATTR_RE = re.compile(r"""(\w+)=("[^"]*"|\S+)""")


def parse_assignments(words):
    """['wn_um=2', ...] -> {'wn_um': '2'}; a word without '=' is refused."""
    out = {}
    for w in words:
        if "=" not in w:
            raise ParamError(f"{w!r} is not name=value")
        k, v = w.split("=", 1)
        if k in out:
            raise ParamError(f"{k} given twice")
        out[k] = v
    return out


def instance_from_sch(path):
    """The one primitive that an instance schematic places: (module, {param: value})."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no schematic {path}")
    found = []
    for line in path.read_text().splitlines():
        m = INSTANCE_RE.match(line)
        if not m:
            continue
        sym = Path(m.group(1)).name
        if sym in BY_SYMBOL:
            module, fixed = BY_SYMBOL[sym]
            attrs = {k: v.strip('"') for k, v in ATTR_RE.findall(m.group(2))}
            attrs.pop("name", None)
            for key, value in fixed.items():
                if attrs.setdefault(key, value) != value:
                    raise ParamError(f"{path}: {sym} draws {key}={value}, not {key}={attrs[key]}")
            found.append((module, attrs))
    if len(found) != 1:
        raise ParamError(f"{path} places {len(found)} nicecap primitives; an instance "
                         f"schematic places exactly one")
    return found[0]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nicecap",
                                 description="draw nicecap primitives in Magic")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw one primitive with chosen parameters")
    b.add_argument("primitive", help=", ".join(sorted(BY_NAME)))
    b.add_argument("params", nargs="*", help="name=value, in the symbol's names")
    b.add_argument("--name", help="cell name (default: the primitive's name)")
    b.add_argument("--out", default="build/mag")
    s = sub.add_parser("sch", help="draw the instance that an xschem schematic places, or the "
                                   "block that a block schematic (" + ", ".join(sorted(blocks.BY_NAME))
                                   + ") draws")
    s.add_argument("schematic")
    s.add_argument("--out", default="build/mag")
    a = ap.parse_args(argv)
    mod, values = None, {}
    try:
        if a.cmd == "build":
            if a.primitive not in BY_NAME:
                raise ParamError(f"no primitive {a.primitive!r}; "
                                 f"there are: {', '.join(sorted(BY_NAME))}")
            mod, values, name = BY_NAME[a.primitive], parse_assignments(a.params), \
                a.name or a.primitive
        elif Path(a.schematic).stem in blocks.BY_NAME:
            name = Path(a.schematic).stem
            mod, values = blocks.BY_NAME[name], {"schematic_path": a.schematic}
        else:
            mod, values = instance_from_sch(a.schematic)
            name = Path(a.schematic).stem
        cell = mod.draw(name, **values)         # every check happens before Magic runs
        mag = build(cell, a.out)
    except ParamError as e:
        print(f"nicecap: {e}", file=sys.stderr)
        return 2
    except ValueError as e:
        # not a refused parameter: the generator failed on values that passed its checks
        given = " ".join(f"{k}={v}" for k, v in values.items()) or "its defaults"
        print(f"nicecap: {mod.NAME if mod else a.cmd} with {given} failed in the generator: {e}",
              file=sys.stderr)
        return 2
    except MagicError as e:
        print(f"nicecap: {e}", file=sys.stderr)
        return 1
    print(f"nicecap: wrote {mag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
