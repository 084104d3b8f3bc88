from pathlib import Path

from ..geometry import Cell, Rect
from ..mos import draw_row
from ..primitives import BY_SYMBOL, diffpair, mirror
from ..primitives.caparray import CONTACT_INSET, TOP_SURROUND, draw_unit
from ..primitives.guardring import draw_ring
from ..primitives.params import ParamError
from ..route import VIA1_W, VIA2_W, via1, via2
from . import schematic

NAME = "opamp"
PORTS = ["vdd", "vss", "ibias", "inp", "inn", "out"]

# the devices of xschem/opamp.sch that the layout draws
DEVICES = {
    "MB1": "nfet", "MB2": "nfet", "MB2T": "nfet", "MB5": "nfet", "MR1": "nfet", "MR2": "nfet",
    "MN6": "nfet", "MZ": "nfet",
    "MB3": "pfet", "MB3T": "pfet", "MB4": "pfet", "MB6": "pfet", "MT": "pfet", "MP7": "pfet",
    "CC": "mim",
}
PAIR, LOAD = ("x1", "diffpair_pfet.sym"), ("x2", "mirror_nmos.sym")

RING_NM = 500           # tap ring width
ROW_X = 300             # ring inner edge to the first row's diffusion
ROW_Y = 800             # ring inner edge to a line of rows: room for the dummy pads and the rail
ROW_GAP = 1000          # diffusion to diffusion between rows of a line
LINE_GAP = 6600         # line B's diffusion to line A's, in the nfet ring
TOP_ROOM = 550          # highest bar of a ring to its inner edge
WIRE = 400              # columns, tracks and jogs
PITCH = 800             # wire to wire
BUS_W = 300             # metal2 buses over a row
NWELL_GAP = 1700        # ring to ring where n-wells of two nets face each other
RING_GAP = 1200         # ring to ring otherwise
CHANNEL = 3000          # the nfet ring to the mirror: three metal2 tracks
CAP_CLEAR = 1500        # unrelated metal3 to the MIM cap (capm.11 asks 1.34 um)
VIA3_W = 320            # Magic's drawn via3
RAIL_SPACE = 200        # dummy pads to the rail below them
EDGE = 200              # ports past the rings' outer edges


def sizes(path):
    """Sizes of every device in the schematic, checked against what the layout can draw."""
    found = schematic.instances(path)
    devices = schematic.kit_devices(path, found, DEVICES)
    pair = schematic.primitive(path, found, *PAIR)
    load = schematic.primitive(path, found, *LOAD)
    others = sorted(name for name, (symbol, _) in found.items()
                    if Path(symbol).name in BY_SYMBOL and name not in (PAIR[0], LOAD[0]))
    if others:
        raise ParamError(f"{path} places {', '.join(others)}, which the layout does not draw")
    if pair.get("rows") != "2":
        raise ParamError(f"{path}: {PAIR[0]} has rows={pair.get('rows')}; the layout draws the "
                         f"pair in two rows")

    # devices that share a row share its finger
    d = devices
    for name in ("MB1", "MB2", "MB2T", "MB3", "MB3T", "MB4", "MB5", "MB6", "MR1", "MR2"):
        if d[name]["nf"] != 1:
            raise ParamError(f"{path}: {name} has nf={d[name]['nf']}; the layout draws it as "
                             f"one finger")
    if d["MZ"]["nf"] % 2:
        raise ParamError(f"{path}: MZ has nf={d['MZ']['nf']}; the layout needs an even count, "
                         f"so that o1 is on both ends of its row")
    shared = [("MB2", "MB1"), ("MB2T", "MB1"), ("MB6", "MB4")]
    for name, other in shared:
        if (d[name]["w_nm"], d[name]["l_nm"]) != (d[other]["w_nm"], d[other]["l_nm"]):
            raise ParamError(f"{path}: {name} and {other} share a row, so they need one W and L")
    for name, other in (("MB3", "MP7"), ("MB3T", "MT")):
        if (d[name]["w_nm"], d[name]["l_nm"]) != (d[other]["finger_nm"], d[other]["l_nm"]):
            raise ParamError(f"{path}: {name} shares a row with {other}, so its W and L must be "
                             f"{other}'s finger, {d[other]['finger_nm'] / 1000:g} / "
                             f"{d[other]['l_nm'] / 1000:g} um")
    if d["CC"]["w_nm"] != d["CC"]["l_nm"]:
        raise ParamError(f"{path}: CC is {d['CC']['w_nm'] / 1000:g} x {d['CC']['l_nm'] / 1000:g} "
                         f"um; the layout draws a square MIM unit")
    return devices, pair, load


# HELPERS

def place(top, sub, dx, dy):
    """Copy `sub`'s shapes into `top` moved by (dx, dy); return its marks, and its port labels
    as "port NAME", moved."""
    for layer, r in sub.shapes:
        top.paint(layer, r.moved(dx, dy))
    marks = {k: r.moved(dx, dy) for k, r in sub.marks.items()}
    marks.update({f"port {lb.text}": lb.rect.moved(dx, dy) for lb in sub.labels})
    return marks


def vertical(cell, layer, x, y0, y1, width=WIRE):
    """A wire of `width` centred on x from y0 to y1."""
    return cell.paint(layer, Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)))


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    return cell.paint(layer, Rect(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2))


def via1_at(cell, x, y):
    return via1(cell, x - VIA1_W // 2, y - VIA1_W // 2, vertical=False)


def via2_at(cell, x, y):
    return via2(cell, x - VIA2_W // 2, y - VIA2_W // 2, vertical=False)


def via3_at(cell, x, y):
    v = Rect(x - VIA3_W // 2, y - VIA3_W // 2, x + VIA3_W // 2, y + VIA3_W // 2)
    cell.paint("m3", v)
    cell.paint("via3", v)
    cell.paint("m4", v.grown(TOP_SURROUND))
    return v


def stack(cell, x, y):
    """Metal1 up to metal3 at (x, y)."""
    via1_at(cell, x, y)
    via2_at(cell, x, y)


def middle(r):
    return (r.x0 + r.x1) // 2 // 5 * 5, (r.y0 + r.y1) // 2 // 5 * 5


def row(cell, kind, device, fingers, x0, y0, gate_bar=True, dummies=True):
    """A row of `fingers` of the device's finger, with dummies unless told otherwise."""
    width = device.get("finger_nm", device["w_nm"])
    return draw_row(cell, kind, width, device["l_nm"], fingers, x0, y0,
                    dummies=dummies, gate_bar=gate_bar)


def bus(cell, row_, strips, y, x0=None, x1=None):
    """A metal2 bus over `row_` at y (its lower edge), a via1 on each strip index in `strips`."""
    picked = [row_.sd_m1[i] for i in strips]
    for s in picked:
        via1(cell, s.x0, y + (BUS_W - VIA1_W) // 2, vertical=False)
    left = min([s.x0 for s in picked] + ([x0] if x0 is not None else []))
    right = max([s.x1 for s in picked] + ([x1] if x1 is not None else []))
    return cell.paint("m2", Rect(left, y, right, y + BUS_W))


def diode(cell, strip, pad):
    """A strip up to a gate's metal1 at the gate's height."""
    cell.paint("m1", Rect(strip.x0, strip.y1, strip.x1, pad.y1))
    cell.paint("m1", Rect(min(strip.x0, pad.x0), pad.y0, max(strip.x1, pad.x1), pad.y1))


def rail(cell, rows, x0, x1, bottom, strips):
    """A metal1 rail from `bottom` to below the dummy pads of rows that share y0, from x0 to
    x1; the strips named by (row, index) run down to it."""
    line = cell.paint("m1", Rect(x0, bottom, x1, rows[0].dummy_m1[0].y0 - RAIL_SPACE))
    for r, i in strips:
        s = r.sd_m1[i]
        cell.paint("m1", Rect(s.x0, line.y0, s.x1, s.y0 + 140))
    return line


def tie_dummies(cell, row_, line, rail_ends):
    """Each dummy gate to its shared strip's net, so that every dummy is shorted whole: down
    to the rail, or up to the strap over its source and drain."""
    for pad, strip, on_rail in zip(row_.dummy_m1, (row_.sd_m1[0], row_.sd_m1[-1]), rail_ends):
        if on_rail:
            cell.paint("m1", Rect(min(pad.x0, strip.x0), line.y0, max(pad.x1, strip.x1), pad.y1))
        else:
            cell.paint("m1", Rect(pad.x0, pad.y1, pad.x1, row_.diff.y0))


# DRAW

def draw(name, schematic_path):
    d, pair_values, load_values = sizes(schematic_path)
    cell = Cell(name)
    pair = diffpair.draw("pair", kind="pfet", **{k: v for k, v in pair_values.items()
                                                  if k != "kind"})
    load = mirror.draw("load", kind="nmos", **{k: v for k, v in load_values.items()
                                               if k != "kind"})

    # the left channel's columns, bottom ring to top ring, left to right
    left = {net: ROW_X + WIRE // 2 + i * PITCH
            for i, net in enumerate(("vbt", "vbp", "vr", "vcas"))}

    # NFET RING
    # line B, left to right: MB2T, MB1 and MB2, MR2, MR1, MZ, MN6
    yb = ROW_Y
    mb2t = row(cell, "n", d["MB2T"], 1, ROW_X, yb)                     # vbt | vss
    mb12 = row(cell, "n", d["MB1"], 2, mb2t.diff.x1 + ROW_GAP, yb)     # ibias | vss | vbp
    mr2 = row(cell, "n", d["MR2"], 1, mb12.diff.x1 + ROW_GAP, yb)      # vr | vrm
    mr1 = row(cell, "n", d["MR1"], 1, mr2.diff.x1 + ROW_GAP, yb)       # vrm | vss
    # MZ is one device, no matched row, and dummies of its length would load o1 with some 60 fF
    mz = row(cell, "n", d["MZ"], d["MZ"]["nf"], mr1.diff.x1 + ROW_GAP, yb, dummies=False)

    # the mirror right of the left channel, the right channel's columns right of the mirror
    load_ring = load.marks["ring"]
    load_dx = left["vcas"] + WIRE // 2 + PITCH - load_ring.x0
    o1_x = max(load_ring.x1 + load_dx + PITCH + WIRE // 2 - 100, mz.diff.x1 + 600)
    right = {"o1": o1_x, "out": o1_x + PITCH, "z": o1_x + 2 * PITCH}

    mn6 = row(cell, "n", d["MN6"], d["MN6"]["nf"], max(mz.diff.x1 + ROW_GAP, o1_x + 500), yb)
    # line A above the small rows of line B
    ya = yb + LINE_GAP
    mb5 = row(cell, "n", d["MB5"], 1, ROW_X, ya)                       # vss | vcas
    if mb5.diff.x1 + 500 > o1_x - WIRE // 2:
        raise ParamError(f"MB5 is {mb5.diff.w / 1000:g} um long, past the o1 column")

    n_inner = Rect(0, 0, mn6.outline.x1 + ROW_X,
                   max(mn6.gate_m1.y1, mb5.gate_m1.y1) + TOP_ROOM)
    n_ring = draw_ring(cell, "ptap", n_inner, RING_NM)
    n_outer = n_inner.grown(RING_NM)

    # vss: a rail on the ring below line B, sources down to it
    line = rail(cell, [mb2t, mb12, mr2, mr1, mz, mn6], n_inner.x0, n_inner.x1, n_inner.y0,
                [(mb2t, 1), (mb12, 1), (mr1, 1)]
                + [(mn6, i) for i in range(0, d["MN6"]["nf"] + 1, 2)])
    for r, ends in ((mb2t, (False, True)), (mb12, (False, False)), (mr2, (False, False)),
                    (mr1, (False, True)), (mn6, (True, True))):
        tie_dummies(cell, r, line, ends)
    # MB5's source and left dummy out to the ring's side in metal1
    pad, source = mb5.dummy_m1[0], mb5.sd_m1[0]
    cell.paint("m1", Rect(n_inner.x0, pad.y0, source.x1, pad.y1))
    cell.paint("m1", Rect(source.x0, pad.y0, source.x1, source.y0 + 140))
    cell.paint("m1", Rect(mb5.dummy_m1[1].x0, mb5.dummy_m1[1].y1, mb5.dummy_m1[1].x1,
                          mb5.diff.y0))

    # diodes
    diode(cell, mb12.sd_m1[0], mb12.gate_m1)                          # MB1
    diode(cell, mr2.sd_m1[0], mr2.gate_m1)                            # MR2
    diode(cell, mr1.sd_m1[0], mr1.gate_m1)                            # MR1
    diode(cell, mb5.sd_m1[1], mb5.gate_m1)                            # MB5

    # ibias: MB2T's gate to MB1's, and out to the left edge in metal2
    bar_y = middle(mb2t.gate_m1)[1]
    cell.paint("m1", Rect(mb2t.gate_m1.x0, mb2t.gate_m1.y0, mb12.gate_m1.x1, mb2t.gate_m1.y1))
    ibias_x = middle(mb2t.gate_m1)[0]
    via1_at(cell, ibias_x, bar_y)
    ibias_wire = horizontal(cell, "m2", bar_y, n_outer.x0, ibias_x + VIA1_W // 2, VIA1_W)

    # buses of line B: vbt and vbp low, MZ's z low and o1 above it, MN6's out high
    low = yb + 200
    vbt_bus = bus(cell, mb2t, [0], low, x0=left["vbt"] - WIRE // 2)
    vbp_bus = bus(cell, mb12, [2], low)
    z_bus = bus(cell, mz, list(range(1, d["MZ"]["nf"], 2)), low, x1=right["z"] + WIRE // 2)
    o1_bus = bus(cell, mz, list(range(0, d["MZ"]["nf"] + 1, 2)), low + 2 * BUS_W,
                 x1=right["o1"] + WIRE // 2)
    vrm_bus = bus(cell, mr2, [1], low, x1=mr1.sd_m1[0].x1)
    via1(cell, mr1.sd_m1[0].x0, low + (BUS_W - VIA1_W) // 2, vertical=False)
    out_y = yb + d["MN6"]["finger_nm"] - 400 - BUS_W
    out_bus = bus(cell, mn6, list(range(1, d["MN6"]["nf"] + 1, 2)), out_y,
                  x0=right["out"] - WIRE // 2)

    # columns into line B
    via2_at(cell, left["vbt"], middle(vbt_bus)[1])
    vbp_x = middle(mb12.sd_m1[2])[0]
    via2_at(cell, vbp_x, middle(vbp_bus)[1])
    # on MR2's drain strip where it meets its gate bar
    vr_x, vr_y = middle(mr2.sd_m1[0])[0], middle(mr2.gate_m1)[1]
    via1(cell, mr2.sd_m1[0].x0, vr_y - VIA1_W // 2)
    via2_at(cell, vr_x, vr_y)
    # vr on to MZ's gate in metal2 above MZ
    mz_bar_x, mz_bar_y = middle(mz.gate_m1)
    via2_at(cell, vr_x, mz_bar_y)
    via1_at(cell, mz_bar_x, mz_bar_y)
    horizontal(cell, "m2", mz_bar_y, vr_x, mz_bar_x, VIA1_W)
    vcas_x, vcas_y = middle(mb5.gate_m1)
    stack(cell, vcas_x, vcas_y)
    # o1: MN6's gate bar out to the o1 column, then MZ's source
    mn6_bar_y = middle(mn6.gate_m1)[1]
    cell.paint("m1", Rect(right["o1"] - 200, mn6.gate_m1.y0, mn6.gate_m1.x1, mn6.gate_m1.y1))
    stack(cell, right["o1"], mn6_bar_y)
    via2_at(cell, right["o1"], middle(o1_bus)[1])
    via2_at(cell, right["out"], middle(out_bus)[1])
    via2_at(cell, right["z"], middle(z_bus)[1])

    # CHANNEL between the nfet ring and the mirror
    track = {"vcas": n_outer.y1 + 400 + WIRE // 2}
    track["vr"] = track["vcas"] + PITCH
    track["vbp"] = track["vr"] + PITCH
    for net, x in (("vcas", vcas_x), ("vr", vr_x), ("vbp", vbp_x)):
        via2_at(cell, left[net], track[net])
        via2_at(cell, x, track[net])
        horizontal(cell, "m2", track[net], left[net], x)
    vertical(cell, "m3", vcas_x, track["vcas"], vcas_y)
    vertical(cell, "m3", vr_x, track["vr"], vr_y)
    vertical(cell, "m3", vbp_x, track["vbp"], middle(vbp_bus)[1])

    # MIRROR
    load_dy = n_outer.y1 + CHANNEL - load_ring.y0
    m = place(cell, load, load_dx, load_dy)
    load_ring = m["ring"]
    # its ring to the nfet ring
    cell.paint("m1", Rect(load_ring.x0 + 1000, n_outer.y1, load_ring.x0 + 1500, load_ring.y0))

    # PAIR, centred over the mirror
    pair_ring = pair.marks["ring"]
    pair_dx = middle(load_ring)[0] - middle(pair_ring)[0]
    pair_dy = load_ring.y1 + RING_GAP - pair_ring.y0
    p = place(cell, pair, pair_dx, pair_dy)
    gap_y = load_ring.y1 + RING_GAP // 2                # the jogs between the mirror and the pair

    # d1 and o1 (d2) down to the mirror's iin and iout
    d1_x = m["iin"].x0 + 1100
    vertical(cell, "m2", middle(p["d1"])[0], p["d1"].y0, gap_y - WIRE // 2)
    horizontal(cell, "m2", gap_y, d1_x - WIRE // 2, p["d1"].x1)
    d1_jog = vertical(cell, "m2", d1_x, gap_y + WIRE // 2, m["iin"].y1)
    o1_x_jog = m["iout"].x1 - 1100
    vertical(cell, "m2", middle(p["d2"])[0], p["d2"].y0, gap_y - WIRE // 2)
    horizontal(cell, "m2", gap_y, p["d2"].x0, o1_x_jog + WIRE // 2)
    vertical(cell, "m2", o1_x_jog, gap_y + WIRE // 2, m["iout"].y1)

    # vcas up from the mirror and left to its column in metal3
    vcas_top = middle(m["vcas"])[0]
    cell.paint("m2", Rect(m["vcas"].x0, m["vcas"].y1, m["vcas"].x1, gap_y + 200))
    via2_at(cell, vcas_top, gap_y)
    horizontal(cell, "m3", gap_y, left["vcas"] - WIRE // 2, vcas_top + 165)

    # o1 from the mirror's iout out to its column
    iout_y = middle(m["iout"])[1]
    cell.paint("m2", Rect(m["iout"].x1, m["iout"].y0, right["o1"] + 140, m["iout"].y1))
    via2_at(cell, right["o1"], iout_y)

    # PFET RING
    p_inner_y0 = p["ring"].y1 + NWELL_GAP + RING_NM
    yp = p_inner_y0 + ROW_Y
    t1 = row(cell, "p", d["MB4"], 2, ROW_X, yp)                        # vcas | vdd | vr
    mt_width = draw_row(Cell("scratch"), "p", d["MT"]["finger_nm"], d["MT"]["l_nm"],
                        d["MT"]["nf"] + 1, 0, 0, dummies=True).diff.w
    pair_mid = middle(p["ring"])[0]
    t2 = row(cell, "p", {"w_nm": d["MT"]["finger_nm"], "l_nm": d["MT"]["l_nm"]},
             d["MT"]["nf"] + 1, (pair_mid - mt_width // 2) // 5 * 5, yp)  # vbt | vdd | tail ...
    t3 = row(cell, "p", {"w_nm": d["MP7"]["finger_nm"], "l_nm": d["MP7"]["l_nm"]},
             d["MP7"]["nf"] + 1, t2.diff.x1 + ROW_GAP + 500, yp)           # vbp | vdd | out ...
    if t1.diff.x1 + ROW_GAP > t2.diff.x0:
        raise ParamError("MB4 and MB6 run into MT's row")
    top_bar = max(r.gate_m1.y1 for r in (t1, t2, t3))
    track["vbp_top"] = top_bar + 400 + WIRE // 2
    track["vbt_top"] = track["vbp_top"] + PITCH
    p_inner = Rect(0, p_inner_y0, max(t3.outline.x1 + ROW_X, load_ring.x1),
                   track["vbt_top"] + WIRE // 2 + 400)
    p_ring = draw_ring(cell, "ntap", p_inner, RING_NM)
    p_outer = p_inner.grown(RING_NM)

    # vdd
    line = rail(cell, [t1, t2, t3], p_inner.x0, p_inner.x1, p_inner.y0,
                [(t1, 1)] + [(t2, i) for i in range(1, d["MT"]["nf"] + 2, 2)]
                + [(t3, i) for i in range(1, d["MP7"]["nf"] + 2, 2)])
    for r, ends in ((t1, (False, False)), (t2, (False, False)), (t3, (False, True))):
        tie_dummies(cell, r, line, ends)

    # diodes MB3T and MB3
    diode(cell, t2.sd_m1[0], t2.gate_m1)
    diode(cell, t3.sd_m1[0], t3.gate_m1)

    # MB4 and MB6: vr low, vcas high; their gates out to the vbp column
    t1_vr = bus(cell, t1, [2], yp + 130, x0=left["vr"] - WIRE // 2)
    t1_vcas = bus(cell, t1, [0], yp + 570, x1=left["vcas"] + WIRE // 2)
    via2_at(cell, left["vr"], middle(t1_vr)[1])
    via2_at(cell, left["vcas"], middle(t1_vcas)[1])
    t1_bar_y = middle(t1.gate_m1)[1]
    cell.paint("m1", Rect(left["vbp"] - 165, t1.gate_m1.y0, t1.gate_m1.x1, t1.gate_m1.y1))
    stack(cell, left["vbp"], t1_bar_y)

    # tail: MT's drains, the pair's sources and its ring
    tail_y = yp + 600
    tail_bus = bus(cell, t2, list(range(2, d["MT"]["nf"] + 2, 2)), tail_y,
                   x0=p["s_left"].x0, x1=p["s_right"].x1)
    for column in ("s_left", "s_right"):
        c = p[column]
        cell.paint("m2", Rect(c.x0, c.y1, c.x1, tail_y))
        via1_at(cell, middle(c)[0], middle(p["port b"])[1])

    # vbt and vbp tracks above the rows, metal2 down to the bars
    for net, top in (("vbt", "vbt_top"), ("vbp", "vbp_top")):
        via2_at(cell, left[net], track[top])
    vbt_drop = middle(t2.gate_m1)[0]
    vbp_drop = t3.gate_m1.x1 - 300
    horizontal(cell, "m3", track["vbt_top"], left["vbt"] - WIRE // 2, vbt_drop + 165)
    horizontal(cell, "m3", track["vbp_top"], left["vbp"] - WIRE // 2, vbp_drop + 165)
    for x, bar, top in ((vbt_drop, t2.gate_m1, "vbt_top"), (vbp_drop, t3.gate_m1, "vbp_top")):
        via1_at(cell, x, middle(bar)[1])
        via2_at(cell, x, track[top])
        vertical(cell, "m2", x, middle(bar)[1], track[top], VIA1_W)

    # out: MP7's drains
    out_top = bus(cell, t3, list(range(2, d["MP7"]["nf"] + 2, 2)), yp + (t3.w_nm - BUS_W) // 2,
                  x0=right["out"] - WIRE // 2, x1=right["out"] + WIRE // 2)
    via2_at(cell, right["out"], middle(out_top)[1])

    # LEFT AND RIGHT CHANNELS
    vertical(cell, "m3", left["vbt"], middle(vbt_bus)[1], track["vbt_top"])
    vertical(cell, "m3", left["vbp"], track["vbp"], track["vbp_top"])
    vertical(cell, "m3", left["vr"], track["vr"], middle(t1_vr)[1])
    vertical(cell, "m3", left["vcas"], track["vcas"], middle(t1_vcas)[1])
    vertical(cell, "m3", right["o1"], middle(o1_bus)[1], iout_y)
    vertical(cell, "m3", right["out"], middle(out_bus)[1], middle(out_top)[1])

    # MILLER CAPACITOR
    unit = d["CC"]["w_nm"]
    cap_x0 = right["z"] + WIRE // 2 + CAP_CLEAR
    cap_y0 = load_ring.y0 + 200
    tab = draw_unit(cell, cap_x0, cap_y0, unit, False)
    # out on the bottom plate, whose wiring to the substrate the output drives; z on the top
    # plate, so that the node between MZ and the capacitor stays light
    tab_y = middle(tab)[1]
    via2_at(cell, right["out"], tab_y)
    horizontal(cell, "m2", tab_y, right["out"], tab.x1, VIA2_W)
    plate_y = cap_y0 + unit // 2
    vertical(cell, "m3", right["z"], middle(z_bus)[1], plate_y + WIRE)
    via3_at(cell, right["z"], plate_y)
    cell.paint("m4", Rect(right["z"] - 200, plate_y - 300,
                          cap_x0 + CONTACT_INSET + 1000, plate_y + 300))

    # PORTS
    # each reaches EDGE past the rings, beyond their wells and implants, so it is on the edge
    top = p_outer.y1 + EDGE
    left_edge = min(n_outer.x0, p_outer.x0) - EDGE
    # inputs: up from the pair's gate joiners in metal4, both alike
    ports = {}
    for net, column in (("inn", "g1"), ("inp", "g2")):
        x, _ = middle(p[column])
        via3_at(cell, x, middle(p["ring"])[1])
        wire = vertical(cell, "m4", x, middle(p["ring"])[1] - VIA3_W // 2, top)
        ports[net] = ("m4", Rect(wire.x0, top - WIRE, wire.x1, top))
    out_wire = vertical(cell, "m2", right["out"], middle(out_top)[1], top, VIA1_W)
    ports["out"] = ("m2", Rect(out_wire.x0, top - WIRE, out_wire.x1, top))
    ports["vdd"] = ("m1", cell.paint("m1", Rect(p_outer.x0, p_outer.y1, p_outer.x1, top)))
    bottom = n_outer.y0 - EDGE
    ports["vss"] = ("m1", cell.paint("m1", Rect(n_outer.x0, bottom, n_outer.x1, n_outer.y0)))
    cell.paint("m2", Rect(left_edge, ibias_wire.y0, ibias_wire.x1, ibias_wire.y1))
    ports["ibias"] = ("m2", Rect(left_edge, ibias_wire.y0, left_edge + WIRE, ibias_wire.y1))
    for net in PORTS:
        cell.port(net, *ports[net])

    # inner nets by name
    cell.label("tail", "m2", tail_bus)
    cell.label("vbt", "m2", vbt_bus)
    cell.label("vbp", "m2", vbp_bus)
    cell.label("vcas", "m3", Rect(left["vcas"] - 200, gap_y - 200, left["vcas"] + 200,
                                  gap_y + 200))
    cell.label("vr", "m2", t1_vr)
    cell.label("vrm", "m2", vrm_bus)
    cell.label("d1", "m2", d1_jog)
    cell.label("o1", "m2", o1_bus)
    cell.label("z", "m2", z_bus)
    return cell
