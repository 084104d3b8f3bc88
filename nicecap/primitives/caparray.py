from .. import rules as R
from ..geometry import Cell, Rect, bbox, snap_down
from ..route import VIA1_W, VIA2_EXT, VIA2_W, via1, via2
from . import params as P
from .guardring import draw_ring

NAME = "caparray"
SYMBOLS = {"caparray4.sym": {"bits": "4"}, "caparray6.sym": {"bits": "6"}}
PARAMS = {
    "unit_um": ("um", "18"),
    "bits": ("choice:2,3,4,5,6", "4"),
}

BOTTOM_SURROUND = 200   # metal3 beyond the cap (capm.3 is 0.14)
TAB = 600               # metal3 to the left of the cap, for the via2 and a dummy's via3
CONTACT_INSET = 200     # cap contact inside the cap (capm.4 is 0.08)
TOP_SURROUND = 5        # metal4 beyond the cap contact
GAP = 1200              # metal3 to metal3 between units (capm.11: 1.34 to the next cap)
LANE_W = 300            # metal2 lanes from each unit's via2 down to the buses
LANE_PITCH = 600
BRIDGE_W = 1000         # metal4 between top plates
BUS_W = 400             # metal1 buses below the array
BUS_PITCH = 700
VIA3_W = 320            # Magic's drawn via3
RING_NM = 500
RING_GAP = 300
UNIT_MIN = 2000         # Magic's generator draws cap_mim_m3_1 from 2 um


def ports(fixed):
    return ["top"] + [f"b{k}" for k in range(int(fixed["bits"]))] + ["vss"]


PORTS = ports({"bits": "4"})


def bit_units(bits):
    """Units of each bit: 1, 1, 2, 4, ..."""
    return [1] + [2 ** k for k in range(bits - 1)]


def grid(bits):
    """Rows and columns of the active units."""
    total = 2 ** (bits - 1)
    rows = 2 ** ((bits - 1) // 2)
    return rows, total // rows


def placement(bits):
    """{(row, column): bit} of the active units, every bit about the array's centre: cells
    come in pairs mirrored through the centre, the two one-unit bits share the innermost
    pair, and the other pairs go out from the centre to the bit furthest behind its share."""
    rows, columns = grid(bits)
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    pairs = []
    for r, c in cells:
        mate = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mate:
            pairs.append(((r, c), mate))
    pairs.sort(key=lambda p: ((2 * p[0][0] - rows + 1) ** 2 + (2 * p[0][1] - columns + 1) ** 2,
                              p[0]))
    units = bit_units(bits)
    first = pairs.pop(0)
    out = {first[0]: 0, first[1]: 1}
    want = {k: units[k] // 2 for k in range(2, bits)}
    given = {k: 0 for k in want}
    for pair in pairs:
        k = min(want, key=lambda k: (given[k] / want[k], -k))
        given[k] += 1
        for cell in pair:
            out[cell] = k
    return out


def draw_unit(cell, x0, y0, unit, dummy):
    """One cap_mim_m3_1 with its cap at (x0, y0); returns its via2."""
    cap = Rect(x0, y0, x0 + unit, y0 + unit)
    bottom = Rect(x0 - TAB, y0 - BOTTOM_SURROUND, x0 + unit + BOTTOM_SURROUND,
                  y0 + unit + BOTTOM_SURROUND)
    cell.paint("m3", bottom)
    cell.paint("mimcap", cap)
    contact = cap.grown(-CONTACT_INSET)
    cell.paint("mimcc", contact)
    cell.paint("m4", contact.grown(TOP_SURROUND))
    v = via2(cell, bottom.x0 + R.VIA2_M3_ENC, y0, vertical=False)
    if dummy:
        # the top plate down to the bottom plate through a via3 on the tab
        mid = y0 + snap_down(unit // 2)
        v3 = Rect(bottom.x0 + 100, mid - VIA3_W // 2, bottom.x0 + 100 + VIA3_W, mid + VIA3_W // 2)
        cell.paint("via3", v3)
        cell.paint("m4", Rect(v3.x0 - TOP_SURROUND, mid - BRIDGE_W // 2,
                              contact.x0 + TOP_SURROUND, mid + BRIDGE_W // 2))
    return v


def check(p):
    if p["unit_nm"] < UNIT_MIN:
        raise P.ParamError(f"unit_um = {p['unit_nm'] / 1000:g} is below {UNIT_MIN / 1000:g} um, "
                           f"the smallest cap_mim_m3_1")
    if p["unit_nm"] - 2 * CONTACT_INSET < VIA3_W:
        raise P.ParamError(f"unit_um = {p['unit_nm'] / 1000:g} leaves no room for the cap contact")


def draw(name, **values):
    p = P.parse(PARAMS, values)
    check(p)
    unit, bits = p["unit_nm"], int(p["bits"])
    rows, columns = grid(bits)
    where = placement(bits)
    x_pitch = unit + TAB + BOTTOM_SURROUND + GAP
    y_pitch = unit + 2 * BOTTOM_SURROUND + GAP
    cell = Cell(name)

    # units, the ring of dummies around the active grid
    lanes = {}                  # (row, column) of the grid with its ring: net, lane
    for r in range(rows + 2):
        for c in range(columns + 2):
            x0, y0 = c * x_pitch, r * y_pitch
            active = (r - 1, c - 1) in where
            net = f"b{where[(r - 1, c - 1)]}" if active else "vss"
            v = draw_unit(cell, x0, y0, unit, not active)

            # metal2 from the via2 to this row's lane, which runs down past the rows below
            lane_x = v.x0 - (LANE_W - VIA2_W) // 2 + r * LANE_PITCH
            cell.paint("m2", Rect(v.x0, v.y0 - VIA2_EXT, lane_x + LANE_W, v.y1 + VIA2_EXT))
            lanes[(r, c)] = (net, lane_x, v.y1 + VIA2_EXT)

    # top plates: metal4 between neighbouring active units
    for (r, c) in where:
        x0, y0 = (c + 1) * x_pitch, (r + 1) * y_pitch
        mid_x, mid_y = x0 + snap_down(unit // 2), y0 + snap_down(unit // 2)
        if (r, c + 1) in where:
            cell.paint("m4", Rect(x0 + unit - CONTACT_INSET, mid_y - BRIDGE_W // 2,
                                  x0 + x_pitch + CONTACT_INSET, mid_y + BRIDGE_W // 2))
        if (r + 1, c) in where:
            cell.paint("m4", Rect(mid_x - BRIDGE_W // 2, y0 + unit - CONTACT_INSET,
                                  mid_x + BRIDGE_W // 2, y0 + y_pitch + CONTACT_INSET))

    # metal1 buses below the array, every lane down across all of them
    nets = [f"b{k}" for k in range(bits)] + ["vss"]
    top_bus = -BOTTOM_SURROUND - GAP
    buses = {}
    right = (columns + 2) * x_pitch
    for i, net in enumerate(nets):
        y1 = top_bus - i * BUS_PITCH
        buses[net] = Rect(-TAB, y1 - BUS_W, right, y1)
        cell.paint("m1", buses[net])
    bottom = buses[nets[-1]].y0
    for net, lane_x, top in lanes.values():
        cell.paint("m2", Rect(lane_x, bottom, lane_x + LANE_W, top))
        bus = buses[net]
        via1(cell, lane_x + (LANE_W - VIA1_W) // 2, bus.y0 + (BUS_W - VIA1_W) // 2)

    # guard ring, vss bus into it
    inner = bbox(r for layer, r in cell.shapes).grown(RING_GAP)
    ring = draw_ring(cell, "ptap", inner, RING_NM)
    vss = buses["vss"]
    cell.paint("m1", Rect(inner.x0, vss.y0, vss.x0, vss.y1))

    first = min(where)
    fx, fy = (first[1] + 1) * x_pitch, (first[0] + 1) * y_pitch
    cell.port("top", "m4", Rect(fx + CONTACT_INSET, fy + CONTACT_INSET,
                                fx + unit - CONTACT_INSET, fy + unit - CONTACT_INSET))
    for net in nets[:-1]:
        bus = buses[net]
        cell.port(net, "m1", Rect(bus.x0, bus.y0, bus.x0 + BUS_W, bus.y1))
    cell.port("vss", "m1", ring[1])
    return cell
