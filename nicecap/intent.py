import collections
import sys
from pathlib import Path

import klayout.db as db

from .blocks.gates import CELLS as LOGIC_CELLS
from .geometry import GRID_NM

# GDS layer and datatype, as Magic writes them for sky130A
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "capm": (89, 44),        # mimcap
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
GDS_HEADER = b"\x00\x06\x00\x02"        # the HEADER record every GDS file starts with
ARRAY_REACH_UM = 5.0    # MIM units closer than this belong to one array
NOTE = "note: "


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


def at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def located(found, dbu):
    """Messages of (point, what is there, what is wrong) violations, by what, y and x."""
    found = sorted(found, key=lambda v: (v[1], v[0].y, v[0].x, v[2]))
    return [f"{what} at {at(point, dbu)} {wrong}" for point, what, wrong in found]


# RULES
# Each takes the layers and the database unit in um and returns a message per violation.

def guard_ring(layers, dbu):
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
            found.append((gate.bbox().center(), f"{kind} gate",
                          f"is not inside a closed {ring}"))
    return located(found, dbu)


def device_nets(layers):
    """{gate box: (gate, source, drain) net ids} of every MOS device, nfet or pfet,
    extracted flat."""
    l2n = db.LayoutToNetlist("intent", 0.001)     # the unit only scales W and L, unused here
    # Registering moves a Region into the extractor's store, where it dies with the
    # extractor. Register copies.
    copies = {name: region.dup() for name, region in layers.items()}
    copies["gate"] = layers["poly"] & layers["diff"]
    copies["sd"] = layers["diff"] - layers["poly"]
    for name, region in copies.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": copies["sd"], "G": copies["gate"], "P": copies["poly"]})

    # diffusion and poly up through the metals, and the taps
    stack = [copies[name] for name in
             ("sd", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")]
    for region in stack + [copies["poly"], copies["tap"]]:
        l2n.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(copies["poly"], copies["licon"])
    l2n.connect(copies["tap"], copies["licon"])
    l2n.extract_netlist()

    nets = {}
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            gate = db.Region()
            for shapes in l2n.shapes_of_terminal(device.terminal_ref("G")).values():
                gate += shapes
            nets[gate.bbox()] = tuple(device.net_for_terminal(terminal).cluster_id
                                      for terminal in ("G", "S", "D"))
    return nets


def dummy_gates(layers, dbu):
    """Both ends of every row of matched devices are dummy gates. A row is one diffusion
    with its gates, a dummy is a device whose source and drain are one net, and a row is
    matched when its other gates make two or more devices."""
    nets_at = device_nets(layers)
    gates = layers["poly"] & layers["diff"]
    found = []
    for row in layers["diff"].each_merged():
        row_gates = sorted(gates.interacting(db.Region(row)).each_merged(),
                           key=lambda gate: gate.bbox().center().x)
        # a gate the extractor made no device of is no dummy
        devices = [nets_at.get(gate.bbox()) for gate in row_gates]
        dummy = [bool(nets and nets[1] == nets[2]) for nets in devices]
        matched = {(nets[0], frozenset(nets[1:]))
                   for nets, shorted in zip(devices, dummy) if nets and not shorted}
        if len(matched) < 2:
            continue
        for end, index in (("left", 0), ("right", -1)):
            if not dummy[index]:
                found.append((row.bbox().p1, "row", f"has no dummy gate at its {end} end"))
    return located(found, dbu)


def distinct(values, tolerance):
    """The values apart by more than `tolerance`, each the lowest of its group."""
    out = []
    for value in sorted(values):
        if not out or value - out[-1] > tolerance:
            out.append(value)
    return out


def arrays(units, reach):
    """The units grouped into arrays: boxes within `reach` of each other, directly or through
    other units, are one array."""
    group = list(range(len(units)))

    def root(i):
        while group[i] != i:
            group[i] = group[group[i]]
            i = group[i]
        return i

    for i, a in enumerate(units):
        near = a.enlarged(reach, reach)
        for j in range(i + 1, len(units)):
            if near.overlaps(units[j]) or near.touches(units[j]):
                group[root(j)] = root(i)
    out = collections.defaultdict(list)
    for i, box in enumerate(units):
        out[root(i)].append(box)
    return sorted(out.values(), key=lambda boxes: (boxes[0].center().y, boxes[0].center().x))


def dummy_units(layers, dbu):
    """Every capacitor array is a full grid of units of one size, three or more rows and
    columns, so that its outer ring can be dummies. A unit is one merged MIM cap region, and
    units within ARRAY_REACH_UM of each other form one array. A lone unit is no array: the rule
    does not hold it, and it is named in a note."""
    units = sorted((polygon.bbox() for polygon in layers["capm"].each_merged()),
                   key=lambda box: (box.center().y, box.center().x))
    found = []
    for boxes in arrays(units, round(ARRAY_REACH_UM / dbu)):
        if len(boxes) == 1:
            box = boxes[0]
            found.append(f"note: a lone unit of {box.width() * dbu:.3f} x "
                         f"{box.height() * dbu:.3f} um at {at(box.center(), dbu)} is no array")
        else:
            found += array_units(boxes, dbu)
    return found


def array_units(units, dbu):
    """Violations of one array of two or more units."""
    centres = [box.center() for box in units]

    # positions on the distinct centres
    tolerance = round(GRID_NM / 1000 / dbu)
    columns = distinct((centre.x for centre in centres), tolerance)
    rows = distinct((centre.y for centre in centres), tolerance)
    found = []
    if len(rows) < 3 or len(columns) < 3:
        found.append(f"the array of {len(rows)} x {len(columns)} units has no ring of dummies")
    for j, y in enumerate(rows):
        for i, x in enumerate(columns):
            if not any(abs(centre.x - x) <= tolerance and abs(centre.y - y) <= tolerance
                       for centre in centres):
                found.append(f"no unit at column {i}, row {j} ({at(db.Point(x, y), dbu)})")

    # sizes against the most common
    sizes = collections.Counter((box.width(), box.height()) for box in units)
    (width, height), _ = sizes.most_common(1)[0]
    for box in units:
        if (box.width(), box.height()) != (width, height):
            found.append(f"unit at {at(box.center(), dbu)} is {box.width() * dbu:.3f} x "
                         f"{box.height() * dbu:.3f} um, not {width * dbu:.3f} x "
                         f"{height * dbu:.3f} um")
    return found


RULES = {"guard ring": guard_ring, "dummy gates": dummy_gates, "dummy units": dummy_units}
# The logic gates, by their exact cell names, are tapped by a strip under each rail instead of
# rings, so the ring rule leaves them out, with a note each. The kit's latch-up rules (Magic's
# LU.2 and LU.3 in signoff's DRC) hold their taps.
ANALOG_ONLY = {"guard ring": "a logic cell, tapped by its strips under the rails"}


def check(path):
    """(cell name, [violation lines], [note lines]) of one GDS file. A rule's message that
    starts with "note: " says what the rule left out, and is no violation."""
    cell, dbu, layers = load(path)
    lines, notes = [], []
    for rule, function in RULES.items():
        if cell in LOGIC_CELLS and rule in ANALOG_ONLY:
            notes.append(f"intent {cell}: {rule}: {NOTE}not applied to {ANALOG_ONLY[rule]}")
            continue
        for message in function(layers, dbu):
            line = f"intent {cell}: {rule}: {message}"
            (notes if message.startswith(NOTE) else lines).append(line)
    return cell, lines, notes


def main(argv):
    if not argv:
        print("usage: python -m nicecap.intent FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    rc = 0
    for path in argv:
        try:
            cell, lines, notes = check(path)
        except IntentError as e:
            print(f"intent: {e}", file=sys.stderr)
            rc = 2
            continue
        except Exception as e:          # a crash is never a pass
            print(f"intent: {path}: {type(e).__name__}: {e}", file=sys.stderr)
            rc = 2
            continue
        for line in notes + lines:
            print(line)
        print(f"intent {cell}: FAIL ({len(lines)})" if lines else f"intent {cell}: pass")
        if lines and rc == 0:
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
