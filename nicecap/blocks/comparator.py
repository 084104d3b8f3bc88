from pathlib import Path

from .. import rules as R
from ..geometry import Cell, Rect
from ..mos import MosRow, draw_row
from ..primitives import BY_SYMBOL, diffpair
from ..primitives.guardring import draw_ring
from ..primitives.params import ParamError
from ..route import VIA1_W, VIA2_W, via1, via2
from . import schematic
from .opamp import middle, place, via3_at

NAME = "comparator"
PORTS = ["inp", "inn", "st", "rst", "q", "qb", "vdd", "vss"]

# the devices of xschem/comparator.sch that the layout draws
DEVICES = {
    "MSP": "pfet", "MRSP": "pfet", "MT": "pfet", "MLA": "pfet", "MLB": "pfet",
    "MQP1": "pfet", "MQP2": "pfet", "MQP3": "pfet", "MBP1": "pfet", "MBP2": "pfet",
    "MSN": "nfet", "MRSN": "nfet", "MNA": "nfet", "MNB": "nfet",
    "MRTP": "nfet", "MRXP": "nfet", "MRXN": "nfet", "MROP": "nfet", "MRON": "nfet",
    "MQN1": "nfet", "MQN2": "nfet", "MQN3": "nfet", "MBN1": "nfet", "MBN2": "nfet",
}
PAIR = ("x1", "diffpair_pfet.sym")
# each is drawn as the other's mirror image about the cell's axis
MIRRORED = [("MLA", "MLB"), ("MNA", "MNB"), ("MROP", "MRON"), ("MRXP", "MRXN"),
            ("MQN1", "MBN1"), ("MQN2", "MBN2"), ("MQP1", "MBP1"), ("MQP2", "MBP2")]

RING_NM = 500           # tap ring width
ROW_X = 300             # ring inner edge to the outermost diffusion
ROW_Y = 800             # ring inner edge to a line of rows
NWELL_GAP = 1700        # ring to ring where two n-wells face each other
TRACK_CLEAR = 800       # ring to the nearest track's centre in a channel
PITCH = 800             # track to track
WIRE = 400              # metal3 and metal4 wires
LINK_W = VIA1_W         # metal2 verticals
M3_PATCH = 500          # metal3 under a lone via3, for met3.6
RAIL_W = 400            # metal1 rails inside a ring
RAIL_GAP = 400          # a rail or line to the rows and pads beside it
DIFF_GAP = 300          # diffusion to diffusion in a line of rows
LINE_GAP = 1000         # a rail to the drains of the line below it: room for the via stacks
COLUMN_PITCH = 1000     # logic devices, gate to gate
LINK_OFFSET = 430       # a logic gate to its metal2 link
STB_X = 1500            # the strobe's two risers, either side of the axis
EDGE = 200              # ports past the outermost shapes


def sizes(path):
    """Sizes of every device in the schematic and the pair's parameters, checked against
    what the layout can draw."""
    found = schematic.instances(path)
    devices = schematic.kit_devices(path, found, DEVICES)
    pair = schematic.primitive(path, found, *PAIR)
    others = sorted(name for name, (symbol, _) in found.items()
                    if Path(symbol).name in BY_SYMBOL and name != PAIR[0])
    if others:
        raise ParamError(f"{path} places {', '.join(others)}, which the layout does not draw")
    if pair.get("rows") != "1":
        raise ParamError(f"{path}: {PAIR[0]} has rows={pair.get('rows')}; the layout draws the "
                         f"pair in one row")
    for name, device in devices.items():
        if device["nf"] != 1:
            raise ParamError(f"{path}: {name} has nf={device['nf']}; the layout draws it as "
                             f"one finger")
    for a, b in MIRRORED:
        if (devices[a]["w_nm"], devices[a]["l_nm"]) != (devices[b]["w_nm"], devices[b]["l_nm"]):
            raise ParamError(f"{path}: {a} and {b} are drawn as mirror images, so they need "
                             f"one W and L")
    return devices, pair


# HELPERS

def mirror(r):
    """r reflected about the cell's axis, x = 0."""
    return Rect(-r.x1, r.y0, -r.x0, r.y1)


class Painter:
    """Paints into one cell, each shape alone or with its mirror image (twin)."""

    def __init__(self, cell):
        self.cell = cell

    def paint(self, layer, r, twin=False):
        self.cell.paint(layer, r)
        if twin:
            self.cell.paint(layer, mirror(r))
        return r

    def vertical(self, layer, x, y0, y1, width=WIRE, twin=False):
        return self.paint(layer, Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)),
                          twin)

    def horizontal(self, layer, y, x0, x1, width=WIRE, twin=False):
        return self.paint(layer, Rect(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2),
                          twin)

    # a via is its own mirror image about its centre, so its twin lies at -x

    def via1(self, x, y, twin=False):
        """A via1 on an upright wire, its pads upright."""
        for cx in [x] + ([-x] if twin else []):
            via1(self.cell, cx - VIA1_W // 2, y - VIA1_W // 2)

    def via2(self, x, y, twin=False):
        for cx in [x] + ([-x] if twin else []):
            via2(self.cell, cx - VIA2_W // 2, y - VIA2_W // 2)

    def stack(self, x, y, twin=False):
        """Metal1 up to metal4 at (x, y), with metal3 enough for its area rule."""
        self.via1(x, y, twin)
        self.via2(x, y, twin)
        half = M3_PATCH // 2
        self.paint("m3", Rect(x - half, y - half, x + half, y + half), twin)
        for cx in [x] + ([-x] if twin else []):
            via3_at(self.cell, cx, y)


def centre(r):
    return middle(r)[0]


def anchored(kind, device, dummies, anchor, x):
    """x0 of a one-finger row whose strip 0, strip 1 or gate (anchor 0, 1 or "gate") lies at x."""
    r = draw_row(Cell("scratch"), kind, device["w_nm"], device["l_nm"], 1, 0, 0, dummies=dummies)
    at = r.gates[0] if anchor == "gate" else r.sd_m1[anchor]
    return x - centre(at)


def row(painter, kind, device, anchor, x, edge, facing, dummies=False, twin=False):
    """One finger of `device` whose strip or gate `anchor` lies at x, its diffusion's edge on
    the gate bar's side at y = edge, the bar above the row (facing "up") or below it ("down").
    With no painter, only where it would lie."""
    x0 = anchored(kind, device, dummies, anchor, x)
    scratch = Cell("row")
    r = draw_row(scratch, kind, device["w_nm"], device["l_nm"], 1, 0, 0, dummies=dummies)
    w = device["w_nm"]
    if facing == "up":
        def f(s):
            return s.moved(x0, edge - w)
    else:
        def f(s):
            return Rect(s.x0 + x0, edge + w - s.y1, s.x1 + x0, edge + w - s.y0)
    for layer, s in scratch.shapes if painter else ():
        painter.paint(layer, f(s), twin)
    return MosRow(r.kind, r.w_nm, r.l_nm, r.fingers, f(r.diff), [f(s) for s in r.sd_m1],
                  [f(g) for g in r.gates], f(r.gate_m1), f(r.outline),
                  [f(g) for g in r.dummy_gates], [f(p) for p in r.dummy_m1])


def bar_to(painter, r, x, twin=False):
    """A row's gate bar drawn out in metal1 to a via1 at x; returns the via's y."""
    bar = r.gate_m1
    painter.paint("m1", Rect(min(bar.x0, x - VIA1_W // 2), bar.y0,
                             max(bar.x1, x + VIA1_W // 2), bar.y1), twin)
    y = middle(bar)[1]
    painter.via1(x, y, twin)
    return y


def strip_end(strip, top):
    """The y of a via's centre at the upper or lower end of a strip."""
    inset = VIA1_W // 2 + (R.VIA1_M1_ENC_1D - R.VIA1_M1_ENC)
    return strip.y1 - inset if top else strip.y0 + inset


# DRAW

def draw(name, schematic_path):
    d, pair_values = sizes(schematic_path)
    cell = Cell(name)
    pt = Painter(cell)

    # PAIR, its axis on x = 0 and its ring's lower edge on y = 0
    pair = diffpair.draw("pair", kind="pfet", **{k: v for k, v in pair_values.items()
                                                  if k != "kind"})
    ring = pair.marks["ring"]
    if (ring.x0 + ring.x1) % 10:
        raise ParamError(f"the pair is {ring.w / 1000:g} um wide, so its axis is off the grid")
    axis = (ring.x0 + ring.x1) // 2
    p = place(cell, pair, -axis, -ring.y0)
    pair_ring = p["ring"]
    # the pair's row as the primitive draws it
    fingers = int(pair_values["fingers"])
    finger_nm = schematic.length(schematic_path, PAIR[0], pair_values, "w_um") // fingers
    pair_row = draw_row(Cell("scratch"), "p", finger_nm,
                        schematic.length(schematic_path, PAIR[0], pair_values, "l_um"),
                        2 * fingers, -axis, 0, dummies=True, gate_bar=False)
    # drains leave over the dummy gates, clear of every drain stub; inputs between the gate
    # stubs of fingers 1 and 2, an A and a B, and of their mirror images
    drop_x = centre(pair_row.dummy_gates[0])
    input_x = centre(pair_row.sd_m1[2])

    # inputs up from the gate buses, both from the lower bus's lower edge
    top = pair_ring.y1 + EDGE
    inputs = {}
    for net, bus, x in (("inp", p["port g1"], input_x), ("inn", p["port g2"], -input_x)):
        pt.via2(x, middle(bus)[1])
        inputs[net] = pt.vertical("m3", x, p["port g1"].y0, top)
    # drains and tail down from the drain buses in metal4, each from the upper bus's upper edge
    for bus, x in ((p["port d1"], drop_x), (p["port s"], 0), (p["port d2"], -drop_x)):
        via3_at(cell, x, middle(bus)[1])
    drains_top = p["port d1"].y1

    # P1: MLA and MLB, the tail MT between them
    p1_inner_y1 = -NWELL_GAP - RING_NM
    mt_top = p1_inner_y1 - ROW_Y
    bars_y = mt_top - d["MT"]["w_nm"]
    # MLA and MLB carry no dummy gate. A dummy shorted to xp or xn extracts with unequal
    # junction areas on the two sides, where the geometry is mirrored, and the latch reads
    # the difference as offset. The ring keeps the room a dummy would take.
    mla = row(pt, "p", d["MLA"], 0, drop_x, bars_y, "down", twin=True)
    room = row(None, "p", d["MLA"], 0, drop_x, bars_y, "down", dummies="left")
    mt = row(pt, "p", d["MT"], 1, 0, bars_y, "down")
    op_x = centre(mla.sd_m1[1])
    gate_link_x = 2 * drop_x - op_x
    p1 = Rect(room.diff.x0 - ROW_X, bars_y - ROW_Y, -(room.diff.x0 - ROW_X), p1_inner_y1)
    if max(mla.diff.y1, mt.diff.y1) + ROW_Y > p1.y1:
        raise ParamError("MLA and MLB are longer than MT")
    draw_ring(cell, "ntap", p1, RING_NM)
    p1_outer = p1.grown(RING_NM)
    # the pair's ring to P1's, at both sides
    for side in (p1_outer.x0, p1.x1):
        cell.paint("m1", Rect(side, p1_outer.y1, side + RING_NM, 0))

    # MRSP right of MT, its gate bar above, its source across to the guard on vdd
    ghost = row(None, "p", d["MRSP"], "gate", 0, 0, "up")
    reset_gate = mt.diff.x1 + DIFF_GAP - ghost.diff.x0
    mrsp = row(pt, "p", d["MRSP"], "gate", reset_gate, bars_y + d["MRSP"]["w_nm"], "up")
    stbr_x = centre(mrsp.sd_m1[0])
    reset_st_x = STB_X - LINK_W - R.M2_SPACE
    if mrsp.sd_m1[1].x1 + R.M1_SPACE > STB_X - LINK_W // 2 or \
            stbr_x + LINK_W + R.M2_SPACE > reset_st_x:
        raise ParamError("MRSP does not fit between MT and the guard")
    s = mrsp.sd_m1[1]
    y = middle(s)[1]
    pt.paint("m1", Rect(s.x1 - 5, y - LINK_W // 2, STB_X, y + LINK_W // 2))
    pt.via1(stbr_x, strip_end(mrsp.sd_m1[0], False))
    stbr_top = strip_end(mrsp.sd_m1[0], False)
    reset_st_top = bar_to(pt, mrsp, reset_st_x)

    # MT's source to the ring
    s = mt.sd_m1[0]
    pt.paint("m1", Rect(s.x0, s.y1, s.x1, p1.y1))
    # guards on vdd either side of MT, in local interconnect and metal1, so that MLA and MLB
    # see the same beside them, where MT's source and drain differ
    for layer in ("li", "m1"):
        pt.vertical(layer, -STB_X, bars_y, p1.y1, LINK_W, twin=True)
    # xp, xn and tp onto their strips
    pt.stack(drop_x, strip_end(mla.sd_m1[0], True), twin=True)
    pt.stack(0, strip_end(mt.sd_m1[1], True))
    # op and on leave their strips' lower ends; the gates leave their bars
    op_top = strip_end(mla.sd_m1[1], False)
    pt.via1(op_x, op_top, twin=True)
    gate_link_top = bar_to(pt, mla, gate_link_x, twin=True)
    stb_top = bar_to(pt, mt, -STB_X, twin=False)
    bar_to(pt, mt, STB_X, twin=False)

    # C1: the latch's cross-coupling, op above on, between two shields on vdd. The shields
    # give both tracks one neighbour of one net, where the rings above and below differ.
    shield_y = (p1_outer.y0 - TRACK_CLEAR, p1_outer.y0 - TRACK_CLEAR - 3 * PITCH)
    op_y = shield_y[0] - PITCH
    on_y = op_y - PITCH
    n_outer_y1 = shield_y[1] - TRACK_CLEAR
    op_track = pt.horizontal("m3", op_y, op_x, -gate_link_x)
    on_track = pt.horizontal("m3", on_y, gate_link_x, -op_x)
    pt.via2(op_x, op_y)
    pt.via2(-gate_link_x, op_y)
    pt.via2(gate_link_x, on_y)
    pt.via2(-op_x, on_y)

    # N: MNA and MNB (L1), the reset row (L2), MSN (L3), the logic's nfets (L4)
    n_inner_y1 = n_outer_y1 - RING_NM
    l1_y1 = n_inner_y1 - ROW_Y
    mna = row(pt, "n", d["MNA"], 0, drop_x, l1_y1, "up", dummies="left", twin=True)
    if centre(mna.sd_m1[1]) != op_x:
        raise ParamError("MNA and MLA differ in gate length, so their op strips do not line up")
    gate_link_bottom = bar_to(pt, mna, gate_link_x, twin=True)
    pt.vertical("m2", gate_link_x, gate_link_top, gate_link_bottom, LINK_W, twin=True)
    pt.via1(op_x, strip_end(mna.sd_m1[1], True), twin=True)
    mrsn = row(pt, "n", d["MRSN"], "gate", reset_gate, l1_y1, "up")
    pt.via1(stbr_x, strip_end(mrsn.sd_m1[0], True))
    bar_to(pt, mrsn, reset_st_x)

    # R1 under L1: its dummies and sources
    r1_y1 = mna.diff.y0 - RAIL_W
    r1 = Rect(p1.x0, r1_y1 - RAIL_W, p1.x1, r1_y1)
    cell.paint("m1", r1)
    pad, s = mna.dummy_m1[0], mna.sd_m1[0]
    pt.paint("m1", Rect(min(pad.x0, s.x0), r1.y1 - 5, max(pad.x1, s.x1), s.y0 + 140), twin=True)
    s = mrsn.sd_m1[1]
    pt.paint("m1", Rect(s.x0, r1.y1 - 5, s.x1, s.y0 + 140))

    # L2, the reset row, its gates below on the strobe line
    l2_top = r1.y0 - LINE_GAP
    l2_bars = l2_top - max(d[n]["w_nm"] for n in ("MROP", "MRXP", "MRTP"))
    mrop = row(pt, "n", d["MROP"], 1, op_x, l2_bars, "down", twin=True)
    mrxp_x = mrop.diff.x1 + DIFF_GAP - anchored("n", d["MRXP"], False, 0, 0)
    mrxp = row(pt, "n", d["MRXP"], 0, mrxp_x, l2_bars, "down", twin=True)
    mrtp = row(pt, "n", d["MRTP"], 0, 0, l2_bars, "down")
    if mrxp.diff.x1 + R.DIFF_SPACE > mrtp.diff.x0 or -mrxp.diff.x1 < mrtp.diff.x1 + R.DIFF_SPACE:
        raise ParamError("MRXP and MRXN run into MRTP")
    for s in (mrop.sd_m1[0], mrxp.sd_m1[1]):
        pt.paint("m1", Rect(s.x0, s.y1, s.x1, r1.y0), twin=True)
    s = mrtp.sd_m1[1]
    pt.paint("m1", Rect(s.x0, s.y1, s.x1, r1.y0))
    pt.via1(op_x, strip_end(mrop.sd_m1[0], True), twin=True)
    # xp and xn jog over to their reset drains in metal4
    jog_y = strip_end(mrxp.sd_m1[0], True)
    jog_x = centre(mrxp.sd_m1[0])
    pt.stack(jog_x, jog_y, twin=True)
    pt.horizontal("m4", jog_y, drop_x - WIRE // 2, jog_x + WIRE // 2, twin=True)
    pt.vertical("m4", drop_x, drains_top, jog_y - WIRE // 2, twin=True)
    tp_bottom = strip_end(mrtp.sd_m1[0], True)
    pt.stack(0, tp_bottom)
    pt.vertical("m4", 0, drains_top, tp_bottom - WIRE // 2)
    # the reset strobe line on the reset row's gates, from MRSP and MRSN above
    bars = [mrop.gate_m1, mrxp.gate_m1, mrtp.gate_m1]
    stbr_line = cell.paint("m1", Rect(mrop.gate_m1.x0, min(b.y0 for b in bars),
                                      -mrop.gate_m1.x0, max(b.y1 for b in bars)))
    stbr_bottom = middle(stbr_line)[1]
    pt.via1(stbr_x, stbr_bottom)
    pt.vertical("m2", stbr_x, stbr_top, stbr_bottom, LINK_W)
    # the tail's strobe line below it, from MT's gate over the reset strobe line
    stb_line = cell.paint("m1", Rect(stbr_line.x0, stbr_line.y0 - RAIL_GAP - stbr_line.h,
                                     stbr_line.x1, stbr_line.y0 - RAIL_GAP))
    stb_bottom = middle(stb_line)[1]
    pt.via1(-STB_X, stb_bottom, twin=True)
    pt.vertical("m2", -STB_X, stb_top, stb_bottom, LINK_W, twin=True)

    # the logic's columns: MQN1 and MQP1 on op, MQN2 and MQP2 on rst, MQN3 and MQP3 on qb,
    # MSP on st beside them, and the mirror images MBN1 and MBP1 on on, MBN2 and MBP2 on q.
    # Each gate's metal2 link runs LINK_OFFSET from it, clear of the strip beyond.
    g1 = op_x + LINK_OFFSET
    ga, gb = g1 + COLUMN_PITCH, g1 + 2 * COLUMN_PITCH
    mqp3_right = row(None, "p", d["MQP3"], "gate", gb, 0, "up").diff.x1
    msp_x0 = mqp3_right + DIFF_GAP
    msp_gate = msp_x0 - anchored("p", d["MSP"], False, "gate", 0)
    msp_ghost = row(None, "p", d["MSP"], "gate", msp_gate, 0, "up")
    q_x = centre(row(None, "n", d["MQN3"], "gate", gb, 0, "up").sd_m1[1])
    stb_x = centre(msp_ghost.sd_m1[1])
    st_x = (q_x + stb_x) // 10 * 5

    # L3, MSN, its drain up to the strobe line and its gate on the st column
    msn_top = stb_line.y0 - RAIL_GAP
    msn = row(pt, "n", d["MSN"], "gate", st_x, msn_top - d["MSN"]["w_nm"], "down")
    s = msn.sd_m1[0]
    cell.paint("m1", Rect(s.x0, s.y1, s.x1, stb_line.y0 + 5))
    msn_gate_y = middle(msn.gate_m1)[1]
    pt.via1(st_x, msn_gate_y)
    bar_to(pt, msn, reset_st_x)
    pt.vertical("m2", reset_st_x, reset_st_top, msn_gate_y, LINK_W)

    # R2 under MSN
    r2_y1 = msn.gate_m1.y0 - RAIL_GAP
    r2 = cell.paint("m1", Rect(p1.x0, r2_y1 - RAIL_W, p1.x1, r2_y1))
    s = msn.sd_m1[1]
    cell.paint("m1", Rect(s.x0, r2.y1 - 5, s.x1, s.y0))

    # L4, the logic's nfets, gates below: MQN1 on op, MQN2 on rst, MQN3 on qb, and the
    # mirror images MBN1 on on, MBN2 on q
    l4_top = r2.y0 - RAIL_W
    l4_bars = l4_top - max(d[n]["w_nm"] for n in ("MQN1", "MQN2", "MQN3"))
    mqn1 = row(pt, "n", d["MQN1"], "gate", g1, l4_bars, "down", twin=True)
    mqn2 = row(pt, "n", d["MQN2"], "gate", ga, l4_bars, "down", twin=True)
    mqn3 = row(pt, "n", d["MQN3"], "gate", gb, l4_bars, "down")
    for r, i in ((mqn1, 0), (mqn2, 1), (mqn3, 0)):
        s = r.sd_m1[i]
        pt.paint("m1", Rect(s.x0, s.y1, s.x1, r2.y0 + 5), twin=r is not mqn3)
    # q of the NOR3's nfets, and qb of the NOR2's, in metal2 along the row
    band_y = min(strip_end(r.sd_m1[0], True) for r in (mqn1, mqn2, mqn3))
    q_strips = [centre(mqn1.sd_m1[1]), centre(mqn2.sd_m1[0]), centre(mqn3.sd_m1[1])]
    for x in q_strips:
        pt.via1(x, band_y)
    pt.horizontal("m2", band_y, q_strips[0], q_strips[-1], VIA1_W)
    for x in q_strips[:2]:
        pt.via1(-x, band_y)
    qb_x = -centre(mqn2.sd_m1[1])          # MBN2's source, where MBP2's drain lies
    pt.horizontal("m2", band_y, qb_x, -q_strips[0], VIA1_W)

    links = {"op": op_x, "rst": ga - LINK_OFFSET, "qb": gb - LINK_OFFSET}
    links["q"], links["on"] = -links["rst"], -op_x
    l4_bar = {}
    for net, r in (("op", mqn1), ("rst", mqn2), ("qb", mqn3)):
        l4_bar[net] = bar_to(pt, r, links[net], twin=net != "qb")
    l4_bar["on"], l4_bar["q"] = l4_bar["op"], l4_bar["rst"]

    n_inner = Rect(p1.x0, l4_bars - ROW_Y, p1.x1, n_inner_y1)
    draw_ring(cell, "ptap", n_inner, RING_NM)
    n_outer = n_inner.grown(RING_NM)

    # C2: q and qb across
    q_y = n_outer.y0 - TRACK_CLEAR
    qb_y = q_y - PITCH
    p2_outer_y1 = qb_y - TRACK_CLEAR

    # P2: the logic's pfets and MSP, gates above: MQP1 on op, MQP2 on rst, MQP3 on qb,
    # MSP on st, and the mirror images MBP1 on on, MBP2 on q
    p2_y1 = p2_outer_y1 - RING_NM
    p2_bars = p2_y1 - ROW_Y
    mqp1 = row(pt, "p", d["MQP1"], "gate", g1, p2_bars, "up", twin=True)
    mqp2 = row(pt, "p", d["MQP2"], "gate", ga, p2_bars, "up", twin=True)
    mqp3 = row(pt, "p", d["MQP3"], "gate", gb, p2_bars, "up")
    msp = row(pt, "p", d["MSP"], "gate", msp_gate, p2_bars, "up")
    lowest = min(r.diff.y0 for r in (mqp1, mqp2, mqp3, msp))
    p2 = Rect(p1.x0, lowest - ROW_Y, p1.x1, p2_y1)
    for a, b in ((mqp1.diff, mqp2.diff), (mqp2.diff, mqp3.diff), (mqp3.diff, msp.diff),
                 (msp.diff, mirror(mqp2.diff))):
        if b.x0 - a.x1 < R.DIFF_SPACE:
            raise ParamError("the logic's pfets run into each other")
    draw_ring(cell, "ntap", p2, RING_NM)
    p2_outer = p2.grown(RING_NM)
    bottom = p2_outer.y0 - EDGE

    # sources to the ring below, series nodes bridged
    for r, i, twin in ((mqp1, 0, True), (msp, 0, False)):
        s = r.sd_m1[i]
        pt.paint("m1", Rect(s.x0, p2.y0, s.x1, s.y0), twin)
    for a, b, twin in ((mqp1.sd_m1[1], mqp2.sd_m1[0], True), (mqp2.sd_m1[1], mqp3.sd_m1[0], False)):
        pt.paint("m1", Rect(a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1)), twin)

    # gate links between the nfets and the pfets
    p2_bar = {}
    for net, r in (("op", mqp1), ("rst", mqp2), ("qb", mqp3)):
        p2_bar[net] = bar_to(pt, r, links[net], twin=net != "qb")
    p2_bar["on"], p2_bar["q"] = p2_bar["op"], p2_bar["rst"]
    for net in ("qb", "q"):
        pt.vertical("m2", links[net], l4_bar[net], p2_bar[net], LINK_W)
    pt.vertical("m2", op_x, op_top, p2_bar["op"], LINK_W, twin=True)
    bar_to(pt, msp, st_x)

    # q: the nfets' band down to MQP3's drain and on to the q port; qb likewise from MBP2
    q_drain = strip_end(mqp3.sd_m1[1], True)
    pt.via1(q_x, q_drain)
    q_wire = pt.vertical("m2", q_x, band_y, bottom, LINK_W)
    qb_drain = strip_end(mqp2.sd_m1[1], True)
    pt.via1(qb_x, qb_drain)
    qb_wire = pt.vertical("m2", qb_x, band_y, bottom, LINK_W)
    # q and qb across to the gates they drive
    pt.horizontal("m3", q_y, q_x, links["q"])
    pt.via2(q_x, q_y)
    pt.via2(links["q"], q_y)
    pt.horizontal("m3", qb_y, links["qb"], qb_x)
    pt.via2(links["qb"], qb_y)
    pt.via2(qb_x, qb_y)

    # rst up from its port to both gates; st up from its port to MSP's and MSN's gates
    rst_wire = pt.vertical("m2", links["rst"], l4_bar["rst"], bottom, LINK_W)
    st_wire = pt.vertical("m2", st_x, msn_gate_y, bottom, LINK_W)
    # stb from MSP's drain up to the strobe line
    stb_drain = strip_end(msp.sd_m1[1], True)
    pt.via1(stb_x, stb_drain)
    pt.via1(stb_x, stb_bottom)
    pt.vertical("m2", stb_x, stb_drain, stb_bottom, LINK_W)

    # vdd: P1's ring to P2's at both sides, over N's ring in metal2, and the shields to these
    side = p1.x0 - RING_NM // 2
    for y in (p1_outer.y0 + RING_NM // 2, p2.y1 + RING_NM // 2):
        pt.via1(side, y, twin=True)
    pt.vertical("m2", side, p2.y1 + 100, p1_outer.y0 + 400, WIRE, twin=True)
    for y in shield_y:
        pt.horizontal("m3", y, side, -side)
        pt.via2(side, y, twin=True)

    # PORTS
    ports = {net: ("m3", Rect(w.x0, top - WIRE, w.x1, top)) for net, w in inputs.items()}
    ports["vdd"] = ("m1", cell.paint("m1", Rect(pair_ring.x0, pair_ring.y1, pair_ring.x1, top)))
    left = pair_ring.x0 - EDGE
    vss = cell.paint("m1", Rect(left, r1.y0, n_inner.x0, r1.y1))
    ports["vss"] = ("m1", Rect(left, vss.y0, left + RAIL_W, vss.y1))
    for net, w in (("rst", rst_wire), ("q", q_wire), ("st", st_wire), ("qb", qb_wire)):
        ports[net] = ("m2", Rect(w.x0, bottom, w.x1, bottom + WIRE))
    for net in PORTS:
        cell.port(net, *ports[net])

    # inner nets by name
    cell.label("tp", "m1", mt.sd_m1[1])
    cell.label("xp", "m1", mla.sd_m1[0])
    cell.label("xn", "m1", mirror(mla.sd_m1[0]))
    cell.label("op", "m3", op_track)
    cell.label("on", "m3", on_track)
    cell.label("stb", "m1", stb_line)
    cell.label("stbr", "m1", stbr_line)
    cell.label("q1", "m1", mqp1.sd_m1[1])
    cell.label("q2", "m1", mqp2.sd_m1[1])
    cell.label("b1", "m1", mirror(mqp1.sd_m1[1]))
    return cell
