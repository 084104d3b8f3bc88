import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as Magic writes them for sky130A
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
GDS_HEADER = b"\x00\x06\x00\x02"        # the HEADER record every GDS file starts with


class IntentError(RuntimeError):
    """A GDS file that is missing or cannot be read."""


def load(path):
    """(cell name, database unit in um, {layer: Region}) of the GDS file's one top cell."""
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"no GDS file {path}")
    with path.open("rb") as f:
        head = f.read(len(GDS_HEADER))
    if not head:
        raise IntentError(f"{path} is empty")
    if head != GDS_HEADER:
        raise IntentError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise IntentError(f"cannot read {path}: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise IntentError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    # Copy the shapes. A Region made from a shape iterator reads the layout lazily, and
    # is empty once the layout is gone.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    return top.name, layout.dbu, regions


def holes(ring):
    # Shapes that touch at one corner only stay apart, so such a ring has no hole.
    ring.min_coherence = True
    return ring.holes()


# RULES
# Each takes the layers and returns (polygon, what it is, what is wrong) per violation.

def guard_ring(layers):
    """Every gate inside a hole of a closed tap ring: p-tap for an nfet, n-tap for a pfet.
    An nfet in a p-well isolated by deep n-well needs its ring inside the deep n-well too,
    because a substrate ring outside does not tap that p-well."""
    nwell, dnwell, tap = layers["nwell"], layers["dnwell"], layers["tap"]
    gates = layers["poly"] & layers["diff"]
    nfets = gates.not_overlapping(nwell)
    ptap = (tap & layers["psdm"]) - nwell
    checks = [
        ("nfet", nfets.not_overlapping(dnwell), holes(ptap - dnwell), "p-tap ring"),
        ("nfet", nfets.overlapping(dnwell), holes(ptap & dnwell),
         "p-tap ring in its isolated p-well"),
        ("pfet", gates.overlapping(nwell), holes(tap & layers["nsdm"] & nwell),
         "n-tap ring in n-well"),
    ]
    found = []
    for kind, fets, openings, ring in checks:
        for gate in fets.not_inside(openings).each_merged():
            found.append((gate, f"{kind} gate", f"is not inside a closed {ring}"))
    return found


RULES = {"guard ring": guard_ring}


def check(path):
    """(cell name, [violation lines]) of one GDS file."""
    cell, dbu, layers = load(path)
    lines = []
    for rule, function in RULES.items():
        found = sorted(function(layers), key=lambda v: (v[1], v[0].bbox().bottom,
                                                        v[0].bbox().left))
        for shape, what, wrong in found:
            centre = shape.bbox().center()
            lines.append(f"intent {cell}: {rule}: {what} at ({centre.x * dbu:.3f}, "
                         f"{centre.y * dbu:.3f}) um {wrong}")
    return cell, lines


def main(argv):
    if not argv:
        print("usage: python -m nicecap.intent FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    rc = 0
    for path in argv:
        try:
            cell, lines = check(path)
        except IntentError as e:
            print(f"intent: {e}", file=sys.stderr)
            rc = 2
            continue
        except Exception as e:          # a crash is never a pass
            print(f"intent: {path}: {type(e).__name__}: {e}", file=sys.stderr)
            rc = 2
            continue
        for line in lines:
            print(line)
        print(f"intent {cell}: FAIL ({len(lines)})" if lines else f"intent {cell}: pass")
        if lines and rc == 0:
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
