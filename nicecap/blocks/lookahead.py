import random
from dataclasses import dataclass
from pathlib import Path

from .. import rules as R
from ..geometry import Cell, Rect, snap_down
from ..mos import draw_row
from ..primitives import BY_SYMBOL
from ..primitives.caparray import BOTTOM_SURROUND, TAB, draw_unit
from ..primitives.guardring import draw_ring
from ..primitives.params import ParamError
from ..route import VIA1_EXT, VIA1_W, VIA2_EXT, VIA2_W, via1, via2
from . import schematic
from .gates import flipped
from .opamp import middle, via1_at, via2_at, via3_at

NAME = "lookahead"
CELLS = ("lookahead_hi", "lookahead_lo")     # each drawn from xschem/NAME.sch

# the symbol's pin order
PORTS = ["s", "r", "w", "vin", "vcm", "vrefp", "vrefn", "pts", "ptr", "pw", "zw",
         "su0", "su1", "su2", "su3", "zu0", "zu1", "zu2", "zu3", "rz", "rn", "rp", "vdd", "vss"]

# CIRCUIT of xschem/lookahead_hi.sch and lookahead_lo.sch
CAPS = {"CW": ("s", "bw"), "CU0": ("s", "bu0"), "CU1": ("s", "bu1"), "CU2": ("s", "bu2"),
        "CU3": ("s", "bu3"), "CR": ("r", "br"), "CF": ("r", "bf")}
DUMMY = "CD"                                    # the dummy ring, both plates on vss
TOP = {"s": ("MTS", "pts"), "r": ("MTR", "ptr")}   # a node's top plate to vrefn
# each node's bank: switch, bottom plate, other side, gate
BANK = {
    "s": [("MWP", "bw", "w", "pw"), ("MWZ", "bw", "vcm", "zw")]
    + [device for k in range(4) for device in (
        (f"MUP{k}", f"bu{k}", "vin", f"su{k}"), (f"MUD{k}", f"bu{k}", f"bu{k}", "pw"),
        (f"MUZ{k}", f"bu{k}", "vcm", f"zu{k}"))],
    "r": [("MRZ", "br", "vcm", "rz"), ("MRP", "br", "vrefp", "rp"), ("MRN", "br", "vrefn", "rn"),
          ("MFZ", "bf", "vcm", "vdd"), ("MFD", "bf", "vcm", "vss")],
}
# rails over each bank, the first two in both banks and on the side lines; the stubs of the
# rails that are ports
RAILS = {"s": ["vrefn", "vcm", "w", "vin"], "r": ["vrefn", "vcm", "vrefp"]}
STUBS = {"s": ["vcm", "w", "vin"], "r": ["vrefn", "vrefp"]}
SEED = 1                # the placement's shuffled starts, fixed so that it never changes
STARTS = 100

# ARRAY (nm)
# Each column gap holds one metal4 street of each top plate, 1.8 um apart. Closer streets
# couple s to r strongly (54 fF at 0.4 um), which shrinks the difference the comparator sees.
STREET_ROOM = 4200      # cap to cap across a column gap
STREET_IN = 900         # a cap's edge to the street of its own top plate, 0.3 um past a tab
STREET_W = 300
BRIDGE_W = 600          # a unit's top plate out to its street
BRIDGE_IN = 400         # bridge over the top plate
ROW_GAP = 1200          # metal3 to metal3 between rows, as in caparray
LANE_W = 300
LANE_PITCH = 600
TAB_PAD = -TAB + R.VIA2_M3_ENC + VIA2_W + VIA2_EXT    # a tab's via2 pad in metal2, from the cap
STRAP_GAP = 1500        # the outer dummy row's metal3 to a strap
STRAP_W = 600
HALO = 8500             # the other node's strap to the first bus, past Magic's 8 um side halo
BUS_W = 400
BUS_PITCH = 700
RING = 500
RING_GAP = 300

# SIDES, BANKS AND PORTS (nm)
SIDE_GAP = 1000         # ring to side line, side line to the top switch's ring
LINE_W = 400
LINE_GAP = 800          # between the two side lines
TOP_ROOM = 500          # top switch to its ring
STACK_OUT = 700         # top switch's drain strip to its via stack
STACK_M3 = 300          # the stack's metal3 pad beyond its centre (met3.6)
STRIP_IN = R.DIFF_ENC_LICON_1D + R.LICON // 2  # a row's edge to its first strip's centre
RAIL_W = 400
RAIL_PITCH = 800
RAIL_TOP = 900          # bank's inner top edge to the first rail's centre
DEVICE_GAP = 700        # last rail's centre to the top of the switches
SLOT_PITCH = 1600       # switch to switch under a column gap
SLOT_IN = 100           # the lanes' clearance to the first switch's strip
STUB_PITCH = 700
GATE_RAIL_GAP = 700     # lowest gate to the first gate rail's centre
BANK_ROOM = 600         # bank contents to its ring
EDGE = 200
WIRE = VIA1_W           # metal2 lines of one via's width
PAD = VIA1_W // 2 + VIA1_EXT    # a via1's pad beyond its centre, along its long side
STRIP_VIA = 210         # a switch's top edge to the centre of the via1 on each strip
DUMMY_STRAP = 300       # metal1 over a shorted switch, strip to strip


# SIZES

@dataclass
class Sizes:
    unit_nm: int
    units: dict         # capacitor instance: units
    switches: dict      # nfet instance: {w_nm, l_nm, nf, finger_nm, kind}


def switch_names():
    return [TOP[node][0] for node in TOP] + [device[0] for node in BANK for device in BANK[node]]


def sizes(path):
    """Unit size, unit counts and switch sizes from the schematic, checked against what the
    layout can draw."""
    found = schematic.instances(path)
    mims = {name for name, (symbol, _) in found.items()
            if schematic.KIT_SYMBOLS.get(symbol) == "mim"}
    wanted = set(CAPS) | {DUMMY}
    extra = sorted(mims - wanted)
    if extra:
        raise ParamError(f"{path} places {', '.join(extra)}, which the layout does not draw")
    missing = sorted(wanted - mims)
    if missing:
        raise ParamError(f"{path} has no {', '.join(missing)}")
    others = sorted(name for name, (symbol, attrs) in found.items()
                    if Path(symbol).name in BY_SYMBOL and Path(symbol).name != "guardring.sym")
    if others:
        raise ParamError(f"{path} places {', '.join(others)}, which the layout does not draw")
    for name, (symbol, attrs) in found.items():
        if Path(symbol).name == "guardring.sym" and attrs.get("kind") != "ptap":
            raise ParamError(f"{path}: {name} is a {attrs.get('kind')} ring; the switches sit in "
                             f"p-tap rings")
    switches = schematic.kit_devices(
        path, {k: v for k, v in found.items() if k not in mims},
        {name: "nfet" for name in switch_names()})
    for name, device in switches.items():
        if device["nf"] != 1:
            raise ParamError(f"{path}: {name} has nf={device['nf']}; the layout draws every "
                             f"switch as one finger")

    units, unit = {}, None
    for name in sorted(wanted):
        attrs = found[name][1]
        w = schematic.length(path, name, attrs, "W")
        l_nm = schematic.length(path, name, attrs, "L")
        if w != l_nm:
            raise ParamError(f"{path}: {name} is {w / 1000:g} x {l_nm / 1000:g} um; the layout "
                             f"draws square MIM units")
        if unit is not None and w != unit:
            raise ParamError(f"{path}: {name} is {w / 1000:g} um, the other units "
                             f"{unit / 1000:g} um; every unit is one size")
        unit = w
        units[name] = schematic.whole(path, name, attrs, "MF")

    per_node = {node: sum(n for name, n in units.items() if name in CAPS and CAPS[name][0] == node)
                for node in TOP}
    if per_node["s"] != per_node["r"]:
        raise ParamError(f"{path}: node s holds {per_node['s']} units and node r "
                         f"{per_node['r']}; the layout interleaves equal nodes")
    rows, columns = grid(per_node["s"])
    ring = (rows + 2) * (columns + 2) - rows * columns
    if units[DUMMY] != ring:
        raise ParamError(f"{path}: {DUMMY} has MF={units[DUMMY]}; the ring around "
                         f"{rows} x {columns} units holds {ring} dummies")
    if unit % 10 or lane_left(unit, rows + 2, 0) < TAB_PAD + R.M2_SPACE:
        raise ParamError(f"{path}: a unit of {unit / 1000:g} um leaves no room under it for the "
                         f"lanes of a column of {rows + 2} units, or is not a whole number of "
                         f"10 nm")
    return Sizes(unit, units, switches)


def lane_left(unit, tracks, track):
    """Left edge of lane `track` from its unit's left edge. Every unit of a column, dummies
    included, has its own lane under the column, and the lanes are symmetric about the
    column's centre line."""
    return unit // 2 - ((tracks - 1) * LANE_PITCH + LANE_W) // 2 + track * LANE_PITCH


def grid(per_node):
    """Rows and columns of the active units: 2 per_node of them, an odd number of rows plus
    columns, so that the half turn swaps the two colours of the checkerboard, as square as
    possible with no more rows than columns."""
    total = 2 * per_node
    best = None
    for rows in range(1, total + 1):
        if total % rows:
            continue
        columns = total // rows
        if rows > columns or (rows + columns) % 2 == 0:
            continue
        if best is None or columns - rows < best[1] - best[0]:
            best = (rows, columns)
    if best is None or best[0] < 2:
        raise ParamError(f"{total} units make no checkerboard that a half turn swaps")
    return best


# PLACEMENT

@dataclass
class Plan:
    unit: int
    rows: int
    columns: int

    @property
    def x_pitch(self):
        return self.unit + STREET_ROOM

    @property
    def y_pitch(self):
        return self.unit + 2 * BOTTOM_SURROUND + ROW_GAP

    @property
    def x2(self):
        """Twice the array's centre: the half turn takes x to x2 - x."""
        return (self.columns - 1) * self.x_pitch + self.unit

    @property
    def y2(self):
        return (self.rows - 1) * self.y_pitch + self.unit

    def turn(self, r):
        return Rect(self.x2 - r.x1, self.y2 - r.y1, self.x2 - r.x0, self.y2 - r.y0)

    @property
    def tracks(self):
        """Lanes under a column: one for each unit, the ring's two included."""
        return self.rows + 2

    def node_at(self, i, c):
        return "s" if (i + c) % 2 == 0 else "r"


def assign(plan, positions, groups):
    """{position: group} for one node: every group's centroid as near the array's centre as
    the positions allow, by the sum of the squared distances. Swap descent from STARTS
    shuffled starts with a fixed seed, so the result never changes."""
    names = list(groups)
    points = sorted(positions)
    xs = [c * plan.x_pitch for _, c in points]
    ys = [i * plan.y_pitch for i, _ in points]
    counts = [groups[g] for g in names]

    # twice the centre of the units' lower-left corners
    centre_x2, centre_y2 = plan.x2 - plan.unit, plan.y2 - plan.unit

    def cost(sx, sy, k):
        """Squared distance of group k's centroid from the centre, times 4, from its sums."""
        dx, dy = 2 * sx - counts[k] * centre_x2, 2 * sy - counts[k] * centre_y2
        return (dx * dx + dy * dy) / (counts[k] * counts[k])

    rng = random.Random(SEED)
    best = None
    for _ in range(STARTS):
        label = [k for k in range(len(names)) for _ in range(counts[k])]
        rng.shuffle(label)
        sx, sy = [0] * len(names), [0] * len(names)
        for p, k in enumerate(label):
            sx[k] += xs[p]
            sy[k] += ys[p]
        total = sum(cost(sx[k], sy[k], k) for k in range(len(names)))
        improved = True
        while improved:
            improved = False
            for a in range(len(points)):
                for b in range(a + 1, len(points)):
                    ka, kb = label[a], label[b]
                    if ka == kb:
                        continue
                    dx, dy = xs[b] - xs[a], ys[b] - ys[a]
                    old = cost(sx[ka], sy[ka], ka) + cost(sx[kb], sy[kb], kb)
                    new = cost(sx[ka] + dx, sy[ka] + dy, ka) + cost(sx[kb] - dx, sy[kb] - dy, kb)
                    if new < old - 1e-6:
                        sx[ka], sy[ka] = sx[ka] + dx, sy[ka] + dy
                        sx[kb], sy[kb] = sx[kb] - dx, sy[kb] - dy
                        label[a], label[b] = kb, ka
                        total += new - old
                        improved = True
        if best is None or total < best[0] - 1e-6:
            best = (total, list(label))
    return {p: names[k] for p, k in zip(points, best[1])}


def placement(plan, units):
    """{(row, column): (node, bottom net)} of the active units. Node s takes the even squares
    of the checkerboard and node r the odd ones, so that every unit has the other node on its
    four sides and a half turn about the centre swaps the nodes."""
    out = {}
    for node in TOP:
        positions = [(i, c) for i in range(plan.rows) for c in range(plan.columns)
                     if plan.node_at(i, c) == node]
        groups = {CAPS[name][1]: n for name, n in units.items()
                  if name in CAPS and CAPS[name][0] == node}
        for p, net in assign(plan, positions, groups).items():
            out[p] = (node, net)
    return out


def local_units(plan, where, node):
    """{(row, column): net} of one node's half in the frame in which it is node s: its
    units, and the dummies on the even squares of the ring (net None)."""
    out = {}
    for i in range(-1, plan.rows + 1):
        for c in range(-1, plan.columns + 1):
            if (i + c) % 2:
                continue
            gi, gc = (i, c) if node == "s" else (plan.rows - 1 - i, plan.columns - 1 - c)
            if (gi, gc) in where:
                assert where[(gi, gc)][0] == node
                out[(i, c)] = where[(gi, gc)][1]
            else:
                out[(i, c)] = None
    return out


# GEOMETRY OF A HALF, in the frame in which its node is s

@dataclass
class Frame:
    plan: Plan
    strap: Rect
    buses_top: int          # upper edge of the first bus
    ring_inner: Rect        # the array's tap ring
    lines: dict             # side line: (x0, x1)
    rail_y: dict            # rail on the side lines: its centre
    x_edge: int             # the cell's left edge


def frame(plan, slots, top_w):
    """Where the halves' shared parts sit: `slots` buses, the top switch's ring `top_w`
    wide inside."""
    u, xp, yp = plan.unit, plan.x_pitch, plan.y_pitch
    strap_y0 = plan.rows * yp + u + BOTTOM_SURROUND + STRAP_GAP
    strap_y1 = strap_y0 + STRAP_W
    buses_top = plan.y2 - strap_y1 - HALO
    inner_y0 = buses_top - (slots - 1) * BUS_PITCH - BUS_W - RING_GAP
    inner_x0 = -xp - TAB - RING_GAP
    ring_inner = Rect(inner_x0, inner_y0, plan.x2 - inner_x0, plan.y2 - inner_y0)
    outer_x0 = inner_x0 - RING
    vrefn_x1 = outer_x0 - SIDE_GAP
    vcm_x1 = vrefn_x1 - LINE_W - LINE_GAP
    lines = {"vrefn": (vrefn_x1 - LINE_W, vrefn_x1), "vcm": (vcm_x1 - LINE_W, vcm_x1)}
    bank_top = inner_y0 - RING
    rail_y = {net: bank_top - RAIL_TOP - k * RAIL_PITCH for k, net in enumerate(("vrefn", "vcm"))}
    top_inner_x1 = vcm_x1 - LINE_W - SIDE_GAP - RING
    x_edge = top_inner_x1 - top_w - RING - EDGE
    strap = Rect(x_edge, strap_y0, (plan.columns - 1) * xp + u + STREET_IN + STREET_W, strap_y1)
    return Frame(plan, strap, buses_top, ring_inner, lines, rail_y, x_edge)


def diff_width(device):
    """A one-finger row with its end contacts."""
    return 2 * R.DIFF_ENC_LICON_1D + 2 * R.LICON + 2 * R.LICON_GATE_SPACE + device["l_nm"]


def top_switch_width(device):
    """Inner width of the top switch's ring: room, via stack, drain jog, the device, room."""
    return TOP_ROOM + STACK_M3 + STACK_OUT - STRIP_IN + diff_width(device) + TOP_ROOM


def lane_x(plan, column, track):
    return column * plan.x_pitch + lane_left(plan.unit, plan.tracks, track)


def slots(plan, count):
    """Left strips' centres of `count` switches under the column gaps, where no lane runs,
    the gaps nearest the centre first; left to right."""
    ranges = []
    for c in range(-1, plan.columns):
        lo = lane_x(plan, c, plan.tracks - 1) + LANE_W + R.M2_SPACE + WIRE // 2
        hi = lane_x(plan, c + 1, 0) - R.M2_SPACE - WIRE // 2
        ranges.append((abs(2 * (lo + hi) - 2 * plan.x2), lo, hi))
    ranges.sort()
    out = []
    for _, lo, hi in ranges:
        x = snap_down(lo + SLOT_IN)
        while x <= hi and len(out) < count:
            out.append(x)
            x += SLOT_PITCH
        if len(out) == count:
            break
    if len(out) < count:
        raise ParamError(f"{count} switches do not fit under the array's column gaps")
    return sorted(out)


def draw_half(f, node, units, bus_nets, switches, names):
    """One node's half, drawn as node s: its units and dummies (`units`, from local_units),
    their lanes and buses, its streets and strap, its top switch, the side lines and its bank.
    `names` maps the ports s and pts to the node's."""
    plan = f.plan
    u, xp, yp = plan.unit, plan.x_pitch, plan.y_pitch
    cell = Cell(f"half_{node}")
    ports = {}
    mid = snap_down(u // 2)

    # buses below the array, slot 0 on vss
    buses = {}
    for k, net in enumerate(["vss"] + bus_nets):
        top = f.buses_top - k * BUS_PITCH
        x0 = f.ring_inner.x0 if net == "vss" else -xp - TAB
        buses[net] = cell.paint("m1", Rect(x0, top - BUS_W, plan.x2 - x0, top))
        if net != "vss":
            cell.label(net, "m1", buses[net])
    bus_bottom = buses[(["vss"] + bus_nets)[-1]].y0

    # UNITS AND LANES
    for c in range(-1, plan.columns + 1):
        column = sorted(i for i, cc in units if cc == c)
        for track, i in enumerate(column):
            net = units[(i, c)]
            x0, y0 = c * xp, i * yp
            v = draw_unit(cell, x0, y0, u, net is None)
            left = lane_x(plan, c, track)
            cell.paint("m2", Rect(v.x0, v.y0 - VIA2_EXT, left + LANE_W, v.y1 + VIA2_EXT))
            cell.paint("m2", Rect(left, bus_bottom, left + LANE_W, v.y1 + VIA2_EXT))
            bus = buses[net or "vss"]
            via1(cell, left + (LANE_W - VIA1_W) // 2, bus.y0 + (BUS_W - VIA1_W) // 2)
            if net is not None:
                cell.paint("m4", Rect(x0 + u - BRIDGE_IN, y0 + mid - BRIDGE_W // 2,
                                      x0 + u + STREET_IN + STREET_W, y0 + mid + BRIDGE_W // 2))

    # TOP PLATE: a street in each column gap right of its units, up to the strap
    for c in range(plan.columns):
        x = c * xp + u + STREET_IN
        cell.paint("m4", Rect(x, -BOTTOM_SURROUND, x + STREET_W, f.strap.y1))
    cell.paint("m4", f.strap)
    ports[names["s"]] = ("m4", Rect(f.x_edge, f.strap.y0, f.x_edge + WIRE, f.strap.y1))

    # SIDE LINES from this bank's rails to the other's
    vrefn_x0, vrefn_x1 = f.lines["vrefn"]
    vcm_x0, vcm_x1 = f.lines["vcm"]
    y_lo = f.rail_y["vrefn"] - RAIL_W // 2
    cell.paint("m2", Rect(vrefn_x0, y_lo, vrefn_x1, plan.y2 - y_lo))
    y_lo = f.rail_y["vcm"] - RAIL_W // 2
    cell.paint("m3", Rect(vcm_x0, y_lo, vcm_x1, plan.y2 - y_lo))

    # TOP SWITCH beside the strap: drain up to it, source to the vrefn line, gate out left
    device = switches[TOP[node][0]]
    y_m = snap_down((f.strap.y0 + f.strap.y1) // 2)
    inner_x1 = vcm_x0 - SIDE_GAP - RING
    x0 = inner_x1 - TOP_ROOM - diff_width(device)
    row = draw_row(cell, "n", device["w_nm"], device["l_nm"], 1, x0,
                   snap_down(y_m - device["w_nm"] // 2))
    drain, source = row.sd_m1
    x_stack = middle(drain)[0] - STACK_OUT
    cell.paint("m1", Rect(x_stack - PAD, y_m - WIRE // 2, middle(drain)[0], y_m + WIRE // 2))
    via1_at(cell, x_stack, y_m)
    via2_at(cell, x_stack, y_m)
    cell.paint("m3", Rect(x_stack - STACK_M3, y_m - STACK_M3, x_stack + STACK_M3, y_m + STACK_M3))
    via3_at(cell, x_stack, y_m)
    xs = middle(source)[0]
    via1_at(cell, xs, y_m)
    cell.paint("m2", Rect(xs - WIRE // 2, y_m - WIRE // 2, vrefn_x1, y_m + WIRE // 2))
    gx, gy = middle(row.gate_m1)
    via1_at(cell, gx, gy)
    cell.paint("m2", Rect(f.x_edge, gy - WIRE // 2, gx + WIRE // 2, gy + WIRE // 2))
    ports[names["pts"]] = ("m2", Rect(f.x_edge, gy - WIRE // 2, f.x_edge + WIRE, gy + WIRE // 2))
    inner = Rect(f.x_edge + EDGE + RING, min(row.diff.y0, y_m - WIRE // 2) - TOP_ROOM - RING_GAP,
                 inner_x1, row.gate_m1.y1 + TOP_ROOM)
    sides = draw_ring(cell, "ptap", inner, RING)
    bottom = sides[0]
    cell.paint("m1", Rect(bottom.x1 - RING, bottom.y0, f.ring_inner.x0, bottom.y1))

    # BANK below the buses
    draw_bank(cell, f, node, switches, buses, ports)
    return cell, ports


def draw_bank(cell, f, node, switches, buses, ports):
    plan = f.plan
    devices = BANK[node]
    bank_top = f.ring_inner.y0 - RING
    rails = RAILS[node]
    rail_y = {net: bank_top - RAIL_TOP - k * RAIL_PITCH for k, net in enumerate(rails)}
    assert all(rail_y[net] == f.rail_y[net] for net in f.rail_y)
    y_top = rail_y[rails[-1]] - DEVICE_GAP
    xs = slots(plan, len(devices))
    stubs = STUBS[node]
    stub_x = [xs[0] - STRIP_IN - STUB_PITCH * (k + 1) for k in range(len(stubs))]

    # vrefn and vcm reach the side lines on both sides, the other rails span the bank
    vrefn_x0, vrefn_x1 = f.lines["vrefn"]
    vcm_x0, _ = f.lines["vcm"]
    spans = {"vrefn": (vrefn_x0, plan.x2 - vrefn_x0), "vcm": (vcm_x0, plan.x2 - vcm_x0)}
    last_x = xs[-1] - STRIP_IN + diff_width(switches[devices[-1][0]])
    for net in rails:
        x0, x1 = spans.get(net, (min(stub_x) - WIRE, last_x))
        cell.paint("m3", Rect(x0, rail_y[net] - RAIL_W // 2, x1, rail_y[net] + RAIL_W // 2))
    line_x = (vrefn_x0 + vrefn_x1) // 2
    for x in (line_x, plan.x2 - line_x):
        via2(cell, x - VIA2_W // 2, rail_y["vrefn"] - VIA2_W // 2, vertical=True)

    # SWITCHES, hanging from y_top with their gates below
    gates = {}
    placed = []
    for (name, bottom, other, gate), x in zip(devices, xs):
        device = switches[name]
        row = flipped(cell, "n", device["w_nm"], device["l_nm"], 1, x - STRIP_IN, y_top)
        left, right = row.sd_m1
        placed.append(row)
        # the bottom plate's drop from its bus
        x_left = middle(left)[0]
        bus = buses[bottom]
        via1(cell, x_left - VIA1_W // 2, bus.y0 + (BUS_W - VIA1_W) // 2)
        via1(cell, x_left - VIA1_W // 2, y_top - STRIP_VIA - VIA1_W // 2)
        cell.paint("m2", Rect(x_left - WIRE // 2, y_top - STRIP_VIA - PAD, x_left + WIRE // 2,
                              bus.y1))
        # the other side: strapped to the bottom plate, or up to its rail
        if other == bottom:
            cell.paint("m1", Rect(left.x0, y_top, right.x1, y_top + DUMMY_STRAP))
        else:
            x_right = middle(right)[0]
            via1(cell, x_right - VIA1_W // 2, y_top - STRIP_VIA - VIA1_W // 2)
            cell.paint("m2", Rect(x_right - WIRE // 2, y_top - STRIP_VIA - PAD, x_right + WIRE // 2,
                                  rail_y[other]))
            via2(cell, x_right - VIA2_W // 2, rail_y[other] - VIA2_W // 2, vertical=True)
        gx, gy = middle(row.gate_m1)
        via1_at(cell, gx, gy)
        gates.setdefault(gate, []).append((gx, gy))

    # gate rails for gates shared by several switches
    lowest = min(gy for points in gates.values() for _, gy in points) - WIRE // 2
    shared = [net for net, points in gates.items() if len(points) > 1]
    gate_rail = {net: lowest - GATE_RAIL_GAP - k * RAIL_PITCH for k, net in enumerate(shared)}
    for net, y in gate_rail.items():
        points = gates[net]
        cell.paint("m3", Rect(min(x for x, _ in points) - RAIL_W, y - RAIL_W // 2,
                              max(x for x, _ in points) + RAIL_W, y + RAIL_W // 2))
        for x, _ in points:
            via2_at(cell, x, y)
    floor = min(list(gate_rail.values()) + [lowest]) - RAIL_W // 2 - BANK_ROOM

    inner = Rect(min(stub_x) - WIRE // 2 - BANK_ROOM, floor,
                 max(row.diff.x1 for row in placed) + BANK_ROOM, bank_top)
    draw_ring(cell, "ptap", inner, RING)
    edge = inner.y0 - RING - EDGE

    # gates down to the edge, to their rail, or to the ring
    for net, points in gates.items():
        for k, (x, y) in enumerate(points):
            if net == "vss":
                bottom = inner.y0 - RING // 2
                via1_at(cell, x, bottom)
                cell.paint("m2", Rect(x - WIRE // 2, bottom - WIRE // 2, x + WIRE // 2, y))
            elif net in gate_rail and k > 0:
                cell.paint("m2", Rect(x - WIRE // 2, gate_rail[net] - WIRE // 2, x + WIRE // 2, y))
            else:
                cell.paint("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, y))
                ports[net] = ("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, edge + WIRE))

    # rails out to the edge
    for net, x in zip(stubs, stub_x):
        via2(cell, x - VIA2_W // 2, rail_y[net] - VIA2_W // 2, vertical=True)
        cell.paint("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, rail_y[net]))
        ports[net] = ("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, edge + WIRE))
    if node == "s":
        ports["vss"] = ("m1", cell.paint("m1", Rect(inner.x0 - RING, edge, inner.x1 + RING,
                                                     inner.y0 - RING)))


# DRAW

def draw(name, schematic_path):
    """The network: node s's half as drawn, node r's the same drawing turned half a turn about
    the array's centre, so that both top plates have the same surroundings."""
    read = sizes(schematic_path)
    rows, columns = grid(sum(n for k, n in read.units.items() if k in CAPS) // 2)
    plan = Plan(read.unit_nm, rows, columns)
    where = placement(plan, read.units)
    bottoms = {node: [net for _, (n, net) in sorted(CAPS.items()) if n == node] for node in TOP}
    # both halves have as many bus slots as the node with more groups
    slot_count = 1 + max(len(nets) for nets in bottoms.values())
    top_w = max(top_switch_width(read.switches[TOP[node][0]]) for node in TOP)
    f = frame(plan, slot_count, top_w)

    cell = Cell(name)
    ports = {}
    for node in TOP:
        half, half_ports = draw_half(f, node, local_units(plan, where, node), bottoms[node],
                                     read.switches, {"s": node, "pts": TOP[node][1]})
        turn = (lambda r: r) if node == "s" else plan.turn
        for layer, r in half.shapes:
            cell.paint(layer, turn(r))
        for label in half.labels:
            cell.label(label.text, label.layer, turn(label.rect))
        for net, (layer, r) in half_ports.items():
            if net in ports:
                raise ValueError(f"port {net} drawn twice")
            ports[net] = (layer, turn(r))
    draw_ring(cell, "ptap", f.ring_inner, RING)

    for net in PORTS:
        cell.port(net, *ports[net])
    cell.mark("array", f.ring_inner)
    return cell


