from .. import rules as R
from ..geometry import Cell, Rect, bbox
from ..mos import PADDED_L_MIN, SD_M1_W, draw_row
from ..route import VIA1_EXT, VIA1_W, VIA2_W, via1, via2
from . import params as P
from .guardring import draw_ring

NAME = "diffpair"
SYMBOLS = {"diffpair_pfet.sym": {"kind": "pfet"}, "diffpair_nfet.sym": {"kind": "nfet"}}
PARAMS = {
    "kind": ("choice:nfet,pfet", "pfet"),
    "w_um": ("um", "8"),
    "l_um": ("um", "0.35"),
    "fingers": ("int", "4"),
    "rows": ("choice:1,2", "1"),
}
PORTS = ["d1", "d2", "g1", "g2", "s", "b"]

RING_NM = 500           # guard ring width
RING_GAP = 300          # everything drawn to the ring's inner edge
BUS_W = 400             # gate buses in metal2, source and drain buses in metal3
BUS_PITCH = 700         # bus to bus
PAD_GAP = 300           # gate pads to the first gate bus, and the row to the first drain bus
JOIN_W = 400            # joiners beside the rows: gates in metal3, drains and source in metal2
JOIN_PITCH = 800


def pattern(per_side):
    """Sides of the fingers of one row, in pairs: A A B B B B A A ... Fingers 2j and 2j+1
    share a drain strip, so they are one side, and the sources fall on the row's ends."""
    pairs = []
    for i in range(per_side // 2):
        pairs += ["A", "B"] if i % 2 == 0 else ["B", "A"]
    return [side for side in pairs for _ in range(2)]


def check(p):
    """Refuse a pair the generator cannot draw; return fingers per side in a row and the finger width."""
    f, rows = p["fingers"], int(p["rows"])
    if f % 4:
        raise P.ParamError(f"fingers = {f}: must be a multiple of 4 (fingers per side, in "
                           f"pairs that share a drain, and in one row or two)")
    w = p["w_nm"] / 1000
    finger_nm = p["w_nm"] // f
    if finger_nm * f != p["w_nm"] or finger_nm % 5:
        raise P.ParamError(f"w_um = {w:g}: {w / f:g} um per finger (fingers = {f}) is off "
                           f"the 5 nm grid")
    if finger_nm < R.MOS_W_MIN:
        raise P.ParamError(f"w_um = {w:g}: {finger_nm / 1000:g} um per finger (fingers = {f}) "
                           f"is below the kit minimum {R.MOS_W_MIN / 1000:g} um")
    l_nm = p["l_nm"]
    if l_nm < R.MOS_L_MIN:
        raise P.ParamError(f"l_um = {l_nm / 1000:g} is below the kit minimum "
                           f"{R.MOS_L_MIN / 1000:g} um (poly.1a)")
    if l_nm < PADDED_L_MIN:
        raise P.ParamError(f"l_um = {l_nm / 1000:g} is too short for a contact on every gate: "
                           f"the pair needs {PADDED_L_MIN / 1000:g} um (poly.2 between the pads)")
    return f // rows, finger_nm


def half(kind, finger_nm, l_nm, sides):
    """One row with dummies, its gate stubs up to two gate buses and its drain and source
    stubs down to three buses. Every stub runs the whole way, so both sides see the same
    wiring. Returns the cell, the row and the buses' (y0, y1) by net: gate buses gA, gB
    (gA nearer the row), drain buses dA, dB and source s (dA nearer the row)."""
    cell = Cell("half")
    row = draw_row(cell, kind[0], finger_nm, l_nm, len(sides), dummies=True, gate_bar=False)

    # gate stubs
    g0 = max(p.y1 for p in row.gate_pads) + PAD_GAP
    ys = {"gA": (g0, g0 + BUS_W), "gB": (g0 + BUS_PITCH, g0 + BUS_PITCH + BUS_W)}
    for side, pad in zip(sides, row.gate_pads):
        mid = (pad.x0 + pad.x1) // 2
        cell.paint("m1", Rect(mid - SD_M1_W // 2, pad.y0, mid + SD_M1_W // 2, ys["gB"][1]))
        via1(cell, mid - VIA1_W // 2, ys["g" + side][0] + (BUS_W - VIA1_W) // 2)

    # drain and source stubs
    top = row.diff.y0 - PAD_GAP
    for i, net in enumerate(("dA", "s", "dB")):
        ys[net] = (top - i * BUS_PITCH - BUS_W, top - i * BUS_PITCH)
    for k, strip in enumerate(row.sd_m1):
        net = "s" if k % 2 == 0 else "d" + sides[k - 1]
        v = via1(cell, strip.x0, strip.y0 + VIA1_EXT)
        cell.paint("m2", Rect(v.x0, ys["dB"][0], v.x1, v.y1))
        x = v.x0 - (VIA2_W - VIA1_W) // 2
        via2(cell, x, ys[net][0] + (BUS_W - VIA2_W) // 2)
    return cell, row, ys


def draw(name, **values):
    p = P.parse(PARAMS, values)
    per_row, finger_nm = check(p)
    cell = Cell(name)
    one, row, ys = half(p["kind"], finger_nm, p["l_nm"], pattern(per_row))
    cell.shapes += one.shapes
    dummy_pads = list(row.dummy_m1)
    x0 = min(r.x0 for _, r in one.shapes)
    x1 = max(r.x1 for _, r in one.shapes)

    # nets of the buses: (layer, net, y0, y1)
    buses = [("m2", "g1", *ys["gA"]), ("m2", "g2", *ys["gB"]),
             ("m3", "d1", *ys["dA"]), ("m3", "s", *ys["s"]), ("m3", "d2", *ys["dB"])]
    gx0, gx1, sx0, sx1 = x0, x1, x0, x1

    if p["rows"] == "2":
        # the second row mirrored above, its gate buses above the first's: its A fingers
        # land on g2 and d2, so the rows cross-couple
        axis2 = 2 * ys["gB"][1] + BUS_PITCH - BUS_W
        for layer, r in one.shapes:
            cell.paint(layer, mirrored(r, axis2))
        dummy_pads += [mirrored(r, axis2) for r in row.dummy_m1]
        up = {k: (axis2 - y1, axis2 - y0) for k, (y0, y1) in ys.items()}
        buses += [("m2", "g2", *up["gA"]), ("m2", "g1", *up["gB"]),
                  ("m3", "d2", *up["dA"]), ("m3", "s", *up["s"]), ("m3", "d1", *up["dB"])]

        # joiners: gates in metal3 next to the rows, drains and source in metal2 further out
        columns = {"g1": x0 - JOIN_PITCH, "s_left": x0 - 2 * JOIN_PITCH,
                   "d1": x0 - 3 * JOIN_PITCH, "g2": x1 + JOIN_PITCH - JOIN_W,
                   "s_right": x1 + 2 * JOIN_PITCH - JOIN_W, "d2": x1 + 3 * JOIN_PITCH - JOIN_W}
        edge = (JOIN_PITCH - JOIN_W) // 4
        gx0, gx1 = columns["g1"] - edge, columns["g2"] + JOIN_W + edge
        sx0, sx1 = columns["d1"] - edge, columns["d2"] + JOIN_W + edge
        for column in columns:
            net = "s" if column.startswith("s_") else column
            layer, via_layer = ("m3", "m2") if net[0] == "g" else ("m2", "m3")
            ends = [(y0, y1) for bl, n, y0, y1 in buses if n == net and bl == via_layer]
            lo, hi = min(y0 for y0, _ in ends), max(y1 for _, y1 in ends)
            cx = columns[column]
            cell.paint(layer, cell.mark(column, Rect(cx, lo, cx + JOIN_W, hi)))
            for y0, _ in ends:
                via2(cell, cx + (JOIN_W - VIA2_W) // 2, y0 + (BUS_W - VIA2_W) // 2)

    # buses
    for layer, net, y0, y1 in buses:
        xa, xb = (gx0, gx1) if layer == "m2" else (sx0, sx1)
        cell.paint(layer, Rect(xa, y0, xb, y1))

    # guard ring, the dummy gates tied to it
    inner = bbox(r for layer, r in cell.shapes if layer != "nwell").grown(RING_GAP)
    ring = draw_ring(cell, "ntap" if p["kind"] == "pfet" else "ptap", inner, RING_NM)
    cell.mark("ring", inner.grown(RING_NM))
    middle = (inner.x0 + inner.x1) // 2
    for pad in dummy_pads:
        if pad.x1 < middle:
            cell.paint("m1", Rect(inner.x0, pad.y0, pad.x1, pad.y1))
        else:
            cell.paint("m1", Rect(pad.x0, pad.y0, inner.x1, pad.y1))

    first = {}
    for layer, net, y0, y1 in buses:
        first.setdefault(net, (layer, y0, y1))
    for net in ("d1", "d2", "g1", "g2", "s"):
        layer, y0, y1 = first[net]
        xa = gx0 if layer == "m2" else sx0
        cell.port(net, layer, Rect(xa, y0, xa + BUS_W, y1))
    cell.port("b", "m1", ring[1])
    return cell


def mirrored(rect, axis2):
    """rect reflected about the line y = axis2 / 2."""
    return Rect(rect.x0, axis2 - rect.y1, rect.x1, axis2 - rect.y0)
