from .. import rules as R
from ..geometry import Cell, Rect, snap_up
from ..mos import draw_row
from ..route import VIA1_EXT, VIA1_W, via1, wire
from . import params as P
from .guardring import draw_ring

NAME = "tgate"
SYMBOL = "tgate.sym"
PARAMS = {
    "wn_um": ("um", "1"),
    "wp_um": ("um", "2"),
    "l_um": ("um", "0.15"),
    "fingers": ("int", "1"),
}
PORTS = ["a", "b", "en", "enb", "vdd", "vss"]

RING_NM = 500           # guard ring width
RING_GAP = 300          # row outline to the ring's inner edge (difftap.3 and more)
BUS_W = 300             # the a and b buses in metal2
WELL_GAP = 500          # nfet ring to the pfet's n-well (difftap.11 and more)
HOLE_GAP = 300          # p-tap ring to the n-well around the isolated p-well
DNWELL_ENC_HOLE = 1030  # nwell.6: deep n-well beyond the n-well's hole
NWELL_OVER_DNWELL = 400  # nwell.5a: n-well beyond the deep n-well
OUTER_GAP = 300         # n-well to the substrate ring (difftap.11 and more)


def check(p):
    """Refuse a switch the kit cannot draw; return the nfet and pfet finger widths."""
    f = p["fingers"]
    widths = []
    for name in ("wn_um", "wp_um"):
        total = p[name[:-3] + "_nm"]
        w = total // f
        if w * f != total or w % 5:
            raise P.ParamError(f"{name} = {total / 1000:g}: {total / f / 1000:g} um per finger "
                               f"(fingers = {f}) is off the 5 nm grid")
        if w < R.MOS_W_MIN:
            raise P.ParamError(f"{name} = {total / 1000:g}: {w / 1000:g} um per finger "
                               f"(fingers = {f}) is below the kit minimum "
                               f"{R.MOS_W_MIN / 1000:g} um")
        widths.append(w)
    if p["l_nm"] < R.MOS_L_MIN:
        raise P.ParamError(f"l_um = {p['l_nm'] / 1000:g} is below the kit minimum "
                           f"{R.MOS_L_MIN / 1000:g} um (poly.1a)")
    return widths


def draw(name, **values):
    return draw_switch(name, values, tied=False)


def draw_switch(name, values, tied):
    """Bodies on the rails, or with tied=True both bodies on a: the nfet in a p-well
    isolated by deep n-well, the pfet in the n-well around it, all inside a substrate
    ring on vss."""
    p = P.parse(PARAMS, values)
    f = p["fingers"]
    wn, wp = check(p)
    cell = Cell(name)

    # two rows on one baseline
    nrow = draw_row(cell, "n", wn, p["l_nm"], f, 0, 0)
    n_inner = nrow.outline.grown(RING_GAP)
    # room for the gate via1
    n_inner = Rect(n_inner.x0 - VIA1_W - 2 * VIA1_EXT - R.M1_SPACE, n_inner.y0,
                   n_inner.x1, n_inner.y1)
    px = snap_up(n_inner.x1 + RING_NM + WELL_GAP + R.NWELL_ENC_NTAP + RING_NM + RING_GAP)
    prow = draw_row(cell, "p", wp, p["l_nm"], f, px, 0)
    p_inner = prow.outline.grown(RING_GAP)
    p_inner = Rect(p_inner.x0, p_inner.y0,
                   p_inner.x1 + VIA1_W + 2 * VIA1_EXT + R.M1_SPACE, p_inner.y1)
    # both rings the same height
    top = max(n_inner.y1, p_inner.y1)
    n_inner = Rect(n_inner.x0, n_inner.y0, n_inner.x1, top)
    p_inner = Rect(p_inner.x0, p_inner.y0, p_inner.x1, top)
    n_sides = draw_ring(cell, "ptap", n_inner, RING_NM)
    p_sides = draw_ring(cell, "ntap", p_inner, RING_NM)

    # metal2 buses
    gate_top = max(nrow.gate_m1.y1, prow.gate_m1.y1)
    a_y0 = gate_top + VIA1_EXT + R.M2_SPACE + VIA1_EXT
    a_bus = Rect(n_inner.x0 - RING_NM, a_y0, p_inner.x1 + RING_NM, a_y0 + BUS_W)
    b_y1 = min(nrow.diff.y0, prow.diff.y0) - R.POLY_EXT_GATE - R.M2_SPACE
    b_bus = Rect(n_inner.x0 - RING_NM, b_y1 - BUS_W, p_inner.x1 + RING_NM, b_y1)
    cell.paint("m2", a_bus)
    cell.paint("m2", b_bus)

    for row in (nrow, prow):
        vy = row.diff.y0 + (row.w_nm - VIA1_W) // 2 // 5 * 5
        for m1 in row.drains:               # drains up to a
            v = via1(cell, m1.x0, vy)
            wire(cell, "m2", v.grown(0, VIA1_EXT), Rect(v.x0, a_bus.y0, v.x1, a_bus.y1))
        for m1 in row.sources:              # sources down to b
            v = via1(cell, m1.x0, vy)
            wire(cell, "m2", v.grown(0, VIA1_EXT), Rect(v.x0, b_bus.y0, v.x1, b_bus.y1))

    # gates out through the ring
    gy = (nrow.gate_m1.y0 + nrow.gate_m1.y1 - VIA1_W) // 2 // 5 * 5
    vn = via1(cell, nrow.outline.x0 - R.M1_SPACE - VIA1_W - VIA1_EXT, gy, vertical=False)
    wire(cell, "m1", vn, nrow.gate_m1)
    en = Rect(n_inner.x0 - RING_NM - BUS_W, gy - VIA1_EXT, vn.x1, gy + VIA1_W + VIA1_EXT)
    cell.paint("m2", en)
    gy = (prow.gate_m1.y0 + prow.gate_m1.y1 - VIA1_W) // 2 // 5 * 5
    vp = via1(cell, prow.outline.x1 + R.M1_SPACE + VIA1_EXT, gy, vertical=False)
    wire(cell, "m1", prow.gate_m1, vp)
    enb = Rect(vp.x0, gy - VIA1_EXT, p_inner.x1 + RING_NM + BUS_W, gy + VIA1_W + VIA1_EXT)
    cell.paint("m2", enb)

    cell.port("a", "m2", a_bus)
    cell.port("b", "m2", b_bus)
    cell.port("en", "m2", Rect(en.x0, en.y0, en.x0 + BUS_W, en.y1))
    cell.port("enb", "m2", Rect(enb.x1 - BUS_W, enb.y0, enb.x1, enb.y1))
    if not tied:
        cell.port("vdd", "m1", p_sides[1])
        cell.port("vss", "m1", n_sides[1])
        return cell

    # bodies up to a through both rings' top sides
    for side in (n_sides[1], p_sides[1]):
        x = snap_up((side.x0 + side.x1 - VIA1_W) // 2)
        via1(cell, x, side.y0 + (RING_NM - VIA1_W) // 2 // 5 * 5)

    # isolated p-well: an n-well frame over the deep n-well's edge, the pfet in its right side
    hole = Rect(n_inner.x0 - RING_NM - HOLE_GAP, n_inner.y0 - RING_NM - HOLE_GAP,
                n_inner.x1 + RING_NM + WELL_GAP, n_inner.y1 + RING_NM + HOLE_GAP)
    p_well = p_inner.grown(RING_NM + R.NWELL_ENC_NTAP)
    dnwell = hole.grown(DNWELL_ENC_HOLE).union(p_well)
    cell.paint("dnwell", dnwell)
    nw = dnwell.grown(NWELL_OVER_DNWELL)
    for frame in (Rect(nw.x0, nw.y0, hole.x0, nw.y1), Rect(hole.x1, nw.y0, nw.x1, nw.y1),
                  Rect(hole.x0, nw.y0, hole.x1, hole.y0), Rect(hole.x0, hole.y1, hole.x1, nw.y1)):
        cell.paint("nwell", frame)

    # substrate ring
    outer = draw_ring(cell, "ptap", nw.grown(OUTER_GAP), RING_NM)
    cell.port("vss", "m1", outer[1])
    return cell
