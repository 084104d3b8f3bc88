import sys
from pathlib import Path

SUBSTRATE_NODES = {"0", "untied_substrate", "VSUBS"}   # as signoff extract names them
PARASITIC = ("C", "R")          # wiring capacitance and substrate ties


class WireCheckError(RuntimeError):
    """A netlist that is missing or cannot be read."""


def subckt(path, name):
    """(ports, elements) of .subckt NAME in a SPICE file; each element a list of words."""
    path = Path(path)
    if not path.is_file():
        raise WireCheckError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, body, inside = None, [], False
    for s in lines:
        w = s.split()
        key = w[0].lower()
        if key == ".subckt" and len(w) > 1 and w[1] == name:
            if ports is not None:
                raise WireCheckError(f"{path}: .subckt {name} defined twice")
            ports = [x for x in w[2:] if "=" not in x]
            inside = True
        elif key == ".ends" and inside:
            inside = False
        elif inside:
            body.append(w)
    if ports is None:
        raise WireCheckError(f"{path}: no .subckt {name}")
    if inside:
        raise WireCheckError(f"{path}: .subckt {name} has no .ends")
    return ports, body


def compare(extracted, schematic, name):
    """Problems found between the two netlists of cell NAME; an empty list is a match.

    signoff's lvs refuses a cell without devices, so a guard ring is compared here instead.
    Both must have the same ports in order, no device, and no net but ports and substrate."""
    xports, xbody = subckt(extracted, name)
    sports, sbody = subckt(schematic, name)
    problems = []
    if xports != sports:
        problems.append(f"ports differ: layout {' '.join(xports)} against "
                        f"schematic {' '.join(sports)}")
    for w in sbody:
        problems.append(f"the schematic holds an element: {' '.join(w)}")
    allowed = set(xports) | SUBSTRATE_NODES
    for w in xbody:
        if w[0][0].upper() not in PARASITIC:
            problems.append(f"the layout holds a device: {' '.join(w)}")
            continue
        if len(w) < 4:
            raise WireCheckError(f"{extracted}: cannot read the element {' '.join(w)}")
        for node in w[1:3]:
            if node not in allowed:
                problems.append(f"the layout has a net {node} that is neither a port "
                                f"nor the substrate ({' '.join(w)})")
    return problems


def main(argv):
    if len(argv) != 3:
        print("usage: python -m nicecap.wirecheck EXTRACTED.spice SCHEMATIC.spice CELL",
              file=sys.stderr)
        return 2
    try:
        problems = compare(*argv)
    except WireCheckError as e:
        print(f"wirecheck: {e}", file=sys.stderr)
        return 2
    for p in problems:
        print(f"wirecheck {argv[2]}: {p}")
    print(f"wirecheck {argv[2]}: {'MISMATCH' if problems else 'match'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
