from .. import rules as R
from ..geometry import Cell, Rect, bbox, snap_down
from ..mos import draw_row
from ..route import VIA1_EXT, VIA1_W, VIA2_M3, VIA2_W, via1, via2, wire
from . import params as P
from .guardring import draw_ring

NAME = "mirror"
SYMBOLS = {"mirror_nmos.sym": {"kind": "nmos"}, "mirror_pmos.sym": {"kind": "pmos"}}
PARAMS = {
    "kind": ("choice:nmos,pmos", "nmos"),
    "w_um": ("um", "2"),
    "l_um": ("um", "6"),
    "wc_um": ("um", "8"),
    "lc_um": ("um", "1"),
    "units": ("int", "4"),
    "k": ("int", "1"),
}
PORTS_BY_KIND = {"nmos": ["iin", "iout", "vcas", "vss"], "pmos": ["iin", "iout", "vcas", "vdd"]}
PORTS = PORTS_BY_KIND["nmos"]

RING_NM = 500           # guard ring width
RING_GAP = 300          # everything drawn to the ring's inner edge
ROW_GAP = 400           # mirror row outline to cascode row outline (poly.2 and m1.2 and more)
SEGMENT_GAP = 600       # diffusion to diffusion between cascode segments
BUS_W = 300             # metal2 buses over the rows, wide enough for a via2
BUS_PITCH = BUS_W + R.M2_SPACE
MIRROR_BUSES = ("x1", "x2")                     # bottom to top
CASCODE_BUSES = ("iin", "x1", "x2", "iout")     # iin lowest, so the gate tie stays in metal2


def buses_fit(count):
    """Row width that `count` buses over the row need."""
    return count * BUS_W + (count - 1) * R.M2_SPACE


def check(p):
    """Refuse a mirror the generator cannot draw, naming the parameter and its limit."""
    units, k = p["units"], p["k"]
    if units % 2:
        raise P.ParamError(f"units = {units}: must be even, because the fingers of M1 pair "
                           f"up around shared drain strips")
    if k % 2 and units % 4:
        raise P.ParamError(f"units = {units} with k = {k}: M1 and M2 would both have an odd "
                           f"number of finger pairs, which no palindromic row holds; use a "
                           f"multiple of 4")
    for key in ("w_nm", "wc_nm"):
        if p[key] < R.MOS_W_MIN:
            raise P.ParamError(f"{key[:-3]}_um = {p[key] / 1000:g} is below the kit minimum "
                               f"{R.MOS_W_MIN / 1000:g} um")
    for key in ("l_nm", "lc_nm"):
        if p[key] < R.MOS_L_MIN:
            raise P.ParamError(f"{key[:-3]}_um = {p[key] / 1000:g} is below the kit minimum "
                               f"{R.MOS_L_MIN / 1000:g} um (poly.1a)")
    for key, buses in (("w_nm", MIRROR_BUSES), ("wc_nm", CASCODE_BUSES)):
        need = buses_fit(len(buses))
        if p[key] < need:
            raise P.ParamError(f"{key[:-3]}_um = {p[key] / 1000:g} is below {need / 1000:g} um, "
                               f"the room its row needs for {len(buses)} metal2 buses")


def spread(first, second):
    """first A and second B pairs interleaved as evenly as a sequence allows."""
    total, out, acc = first + second, [], (first + second) // 2
    for _ in range(total):
        acc += first
        if acc >= total:
            acc -= total
            out.append("A")
        else:
            out.append("B")
    return out


def pattern(units, k):
    """M1 (A) and M2 (B) finger pairs along the mirror row: a palindrome, so both devices
    share one centroid. Pair j holds fingers 2j and 2j+1 around drain strip 2j+1."""
    first, second = units // 2, k * units // 2
    left = spread(first // 2, second // 2)
    centre = ["A"] if first % 2 else (["B"] if second % 2 else [])
    return left + centre + left[::-1]


def bus_rows(row, nets):
    """(y0, y1) of each net's bus over `row`, the group centred on the diffusion."""
    y = row.diff.y0 + snap_down((row.w_nm - buses_fit(len(nets))) // 2)
    return {net: (y + i * BUS_PITCH, y + i * BUS_PITCH + BUS_W) for i, net in enumerate(nets)}


def strap(cell, strips, nets, ys):
    """A via1 from each strip to its net's bus; the buses over the strips."""
    for strip, net in zip(strips, nets):
        if net in ys:
            via1(cell, strip.x0, ys[net][0] + (BUS_W - VIA1_W) // 2, vertical=False)
    for y0, y1 in ys.values():
        cell.paint("m2", Rect(strips[0].x0 - VIA1_EXT, y0, strips[-1].x1 + VIA1_EXT, y1))


def draw(name, **values):
    p = P.parse(PARAMS, values)
    check(p)
    kind, units, k = p["kind"], p["units"], p["k"]
    mos = kind[0]
    rail = PORTS_BY_KIND[kind][3]
    cell = Cell(name)

    # MIRROR ROW
    # M1 and M2 share the gate bar on iin; sources on even strips, drains on odd strips
    pairs = pattern(units, k)
    mirror = draw_row(cell, mos, p["w_nm"], p["l_nm"], 2 * len(pairs), 0, 0, dummies=True)
    drains = {"A": "x1", "B": "x2"}
    mirror_nets = [rail if i % 2 == 0 else drains[pairs[i // 2]]
                   for i in range(len(mirror.sd_m1))]
    mirror_ys = bus_rows(mirror, MIRROR_BUSES)
    strap(cell, mirror.sd_m1, mirror_nets, mirror_ys)
    centre = snap_down((mirror.diff.x0 + mirror.diff.x1) // 2)

    # CASCODE ROW
    # M3 and M4 share no diffusion net, so the row is three diffusions, M4 M3 M4, each
    # with its own dummies; all gates on vcas
    y0 = mirror.outline.y1 + ROW_GAP - mirror.outline.y0
    half = k * units // 2
    segments = [(half, "x2", "iout"), (units, "x1", "iin"), (half, "x2", "iout")]
    scratch = Cell("scratch")
    width = draw_row(scratch, mos, p["wc_nm"], p["lc_nm"], half, dummies=True).diff.w
    middle = draw_row(scratch, mos, p["wc_nm"], p["lc_nm"], units, dummies=True).diff.w
    x = centre - middle // 2 - SEGMENT_GAP - width
    cascodes, cascode_strips, cascode_nets = [], [], []
    for fingers, source, drain in segments:
        row = draw_row(cell, mos, p["wc_nm"], p["lc_nm"], fingers, x, y0, dummies=True)
        cascodes.append(row)
        cascode_strips += row.sd_m1
        cascode_nets += [source if i % 2 == 0 else drain for i in range(len(row.sd_m1))]
        x = row.diff.x1 + SEGMENT_GAP
    cascode_ys = bus_rows(cascodes[0], CASCODE_BUSES)
    strap(cell, cascode_strips, cascode_nets, cascode_ys)

    # gates: M3 and M4 bars joined in metal1
    bars = [row.gate_m1 for row in cascodes]
    vcas_bar = wire(cell, "m1", bars[0], bars[-1])

    # ring around both rows
    inner = bbox(r for layer, r in cell.shapes if layer != "nwell").grown(RING_GAP)
    ring = draw_ring(cell, "ntap" if kind == "pmos" else "ptap", inner, RING_NM)
    outer = inner.grown(RING_NM)

    # rail lines through the dummy gate pads to the ring's sides; mirror sources down to theirs
    for row in [mirror] + cascodes[:1]:
        pad = row.dummy_m1[0]
        cell.paint("m1", Rect(inner.x0, pad.y0, inner.x1, pad.y1))
    line_top = mirror.dummy_m1[0].y1
    for strip, net in zip(mirror.sd_m1, mirror_nets):
        if net == rail:
            cell.paint("m1", Rect(strip.x0, line_top - R.M1_W, strip.x1, strip.y0 + R.M1_W))

    # x1 and x2 up in metal3, one each side of the centre
    reach = min(centre - mirror.sd_m1[0].x1, centre - cascode_strips[0].x1)
    offset = snap_down(reach // 2)
    for net, column in (("x1", centre - offset - VIA2_W // 2),
                        ("x2", centre + offset - VIA2_W // 2)):
        low = via2(cell, column, mirror_ys[net][0] + (BUS_W - VIA2_W) // 2, vertical=False)
        high = via2(cell, column, cascode_ys[net][0] + (BUS_W - VIA2_W) // 2, vertical=False)
        wire(cell, "m3", low.grown(VIA2_M3), high.grown(VIA2_M3))

    # M1 and M2 gates up to iin in metal2
    gate_y = (mirror.gate_m1.y0 + mirror.gate_m1.y1 - VIA1_W) // 2 // 5 * 5
    tie = via1(cell, centre - VIA1_W // 2, gate_y, vertical=False)
    cell.paint("m2", Rect(tie.x0, tie.y0, tie.x1, cascode_ys["iin"][1]))

    # ports: iin out to the left, iout to the right, vcas up, the rail on the ring
    iin_y0, iin_y1 = cascode_ys["iin"]
    iout_y0, iout_y1 = cascode_ys["iout"]
    cell.paint("m2", cell.mark("iin", Rect(outer.x0, iin_y0, cascode_strips[0].x0, iin_y1)))
    cell.paint("m2", cell.mark("iout", Rect(cascode_strips[-1].x1, iout_y0, outer.x1, iout_y1)))
    vcas_y = (vcas_bar.y0 + vcas_bar.y1 - VIA1_W) // 2 // 5 * 5
    top = via1(cell, centre - VIA1_W // 2, vcas_y, vertical=False)
    vcas = Rect(top.x0 - VIA1_EXT, top.y0, top.x1 + VIA1_EXT, outer.y1)
    cell.paint("m2", cell.mark("vcas", vcas))
    cell.mark("ring", outer)
    cell.port("iin", "m2", Rect(outer.x0, iin_y0, outer.x0 + BUS_W, iin_y1))
    cell.port("iout", "m2", Rect(outer.x1 - BUS_W, iout_y0, outer.x1, iout_y1))
    cell.port("vcas", "m2", Rect(vcas.x0, outer.y1 - BUS_W, vcas.x1, outer.y1))
    cell.port(rail, "m1", ring[1])
    return cell

