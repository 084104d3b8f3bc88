import random
from dataclasses import dataclass
from pathlib import Path

from .. import rules as R
from ..geometry import Cell, Rect, snap_down
from ..mos import draw_row
from ..primitives import BY_SYMBOL
from ..primitives.caparray import BOTTOM_SURROUND, CONTACT_INSET, TAB, TOP_SURROUND, draw_unit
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
# Node s's bw moves while the u bits float, so bw holds the middle columns of its region, on
# its own bus, and the u bits the outer ones, behind grounded shields. Node r's bf, which
# never moves, takes the same middle columns.
CENTRE = {"s": "bw", "r": "bf"}
OUTER = {"s": ["bu0", "bu1", "bu2", "bu3"], "r": ["bf", "br"]}   # outer buses, top down


def u_switches(k):
    return [(f"MUP{k}", f"bu{k}", "vin", f"su{k}"), (f"MUD{k}", f"bu{k}", f"bu{k}", "pw"),
            (f"MUZ{k}", f"bu{k}", "vcm", f"zu{k}")]


# each node's banks, left to right, in their own tap rings: switch, bottom plate, other side,
# gate
BANKS = {
    "s": [u_switches(0) + u_switches(1),
          [("MWP", "bw", "w", "pw"), ("MWZ", "bw", "vcm", "zw")],
          u_switches(2) + u_switches(3)],
    "r": [[("MRZ", "br", "vcm", "rz"), ("MRP", "br", "vrefp", "rp"), ("MRN", "br", "vrefn", "rn"),
           ("MFZ", "bf", "vcm", "vdd"), ("MFD", "bf", "vcm", "vss")]],
}
# rails over the banks, the first two in both halves and on the side lines; the rails that are
# ports, each with the bank its stub goes down in
RAILS = {"s": ["vrefn", "vcm", "vin", "w"], "r": ["vrefn", "vcm", "vrefp"]}
STUBS = {"s": {"vcm": 0, "vin": 0, "w": 1}, "r": {"vrefn": 0, "vrefp": 0}}
SEED = 1                # the placement's shuffled starts, fixed so that it never changes
STARTS = 100

# ARRAY (nm)
ROW_GAP = 1200          # metal3 to metal3 between rows, as in caparray
PLAIN_GAP = 1200        # metal3 to metal3 across a column gap
SHIELD_SPACE = 1250     # a bottom plate to a metal3 shield (capm.2b: 1.2 um)
SHIELD_W = 400          # metal3 and metal2 shield lines
CENTRE_M4_W = 1000      # metal4 shield between the regions
LANE_W = 300
LANE_PITCH = 600
TAB_PAD = -TAB + R.VIA2_M3_ENC + VIA2_W + VIA2_EXT    # a tab's via2 pad in metal2, from the cap
ROW_LINE_W = 600        # metal4 along a row of top plates
STREET_W = 600
STRAP_W = 600
HALO = 8500             # a top plate to the first bus, past Magic's 8 um side halo
BUS_W = 400
BUS_PITCH = 700
CROSS_W = 600           # the middle group's metal3 over the outer buses
CROSS_SHIELD = 700      # the metal2 shield beyond that metal3 on each side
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
LOCAL_TOP = 700         # bank's inner top edge to the centre of the middle group's bus
RAIL_TOP = 1600         # bank's inner top edge to the first rail's centre
DEVICE_GAP = 700        # last rail's centre to the top of the switches
SLOT_PITCH = 1600       # switch to switch
STUB_PITCH = 700
CROSS_IN = 700          # the middle bank's metal3 drop to its first stub
BANK_GAP = 1200         # ring to ring between banks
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
    return [TOP[node][0] for node in TOP] + [device[0] for node in BANKS
                                             for bank in BANKS[node] for device in bank]


def node_groups(units, node):
    return {CAPS[name][1]: n for name, n in units.items() if name in CAPS and CAPS[name][0] == node}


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

    per_node = {node: sum(node_groups(units, node).values()) for node in TOP}
    if per_node["s"] != per_node["r"]:
        raise ParamError(f"{path}: node s holds {per_node['s']} units and node r "
                         f"{per_node['r']}; the layout draws two equal regions")
    groups = {node: node_groups(units, node) for node in TOP}
    rows, columns, centre = grid(per_node["s"], groups["s"][CENTRE["s"]])
    held = rows * centre
    if groups["r"][CENTRE["r"]] < held:
        raise ParamError(f"{path}: node r's {CENTRE['r']} holds {groups['r'][CENTRE['r']]} "
                         f"units, fewer than the {held} of the middle columns")
    ring = 2 * (2 * rows + 2) + 2 * columns
    if units[DUMMY] != ring:
        raise ParamError(f"{path}: {DUMMY} has MF={units[DUMMY]}; the ring around "
                         f"{2 * rows} x {columns} units holds {ring} dummies")
    if unit % 10 or lane_left(unit, rows + 1, 0) < TAB_PAD + R.M2_SPACE:
        raise ParamError(f"{path}: a unit of {unit / 1000:g} um leaves no room under it for the "
                         f"lanes of a column of {rows + 1} units, or is not a whole number of "
                         f"10 nm")
    return Sizes(unit, units, switches)


def lane_left(unit, tracks, track):
    """Left edge of lane `track` from its unit's left edge. Every unit of a column in a region,
    the ring's included, has its own lane under the column, and the lanes are symmetric about
    the column's centre line."""
    return unit // 2 - ((tracks - 1) * LANE_PITCH + LANE_W) // 2 + track * LANE_PITCH


def grid(per_node, centre_units):
    """Rows and columns of one node's region, and how many middle columns its centre group
    fills: an odd number of columns, so that the middle ones sit about the region's centre
    line, as square as possible."""
    best = None
    for rows in range(1, per_node + 1):
        if per_node % rows or centre_units % rows:
            continue
        columns, centre = per_node // rows, centre_units // rows
        if columns % 2 == 0 or centre % 2 == 0 or centre > columns - 2:
            continue
        if best is None or abs(columns - 2 * rows) < abs(best[1] - 2 * best[0]):
            best = (rows, columns, centre)
    if best is None:
        raise ParamError(f"{per_node} units a node with {centre_units} in the middle make no "
                         f"region of an odd number of columns with whole middle columns")
    return best


# PLACEMENT

@dataclass
class Plan:
    """Node s's region below the centre line, rows 0 to rows - 1, with the ring's row -1 and
    its columns -1 and `columns`; node r's region is the same turned half a turn."""
    unit: int
    rows: int
    columns: int
    centre: int         # middle columns

    @property
    def centre_columns(self):
        first = (self.columns - self.centre) // 2
        return range(first, first + self.centre)

    @property
    def shield_gaps(self):
        """Column gaps (c, c + 1) with a shield: between the middle and outer columns, and
        under the streets beyond the region."""
        first = self.centre_columns[0]
        return [-1, first - 1, first + self.centre - 1, self.columns - 1]

    def gap(self, c):
        """Cap to cap between columns c and c + 1."""
        m3 = 2 * SHIELD_SPACE + SHIELD_W if c in self.shield_gaps else PLAIN_GAP
        return m3 + TAB + BOTTOM_SURROUND

    def x(self, c):
        """Left edge of column c's caps."""
        if c >= 0:
            return sum(self.unit + self.gap(k) for k in range(c))
        return -(self.unit + self.gap(-1))

    def y(self, i):
        return i * self.y_pitch

    @property
    def y_pitch(self):
        return self.unit + 2 * BOTTOM_SURROUND + ROW_GAP

    @property
    def centre_gap(self):
        """Cap to cap between the two regions: metal3 shield, metal4 shield."""
        return 2 * (BOTTOM_SURROUND + SHIELD_SPACE) + SHIELD_W

    @property
    def x2(self):
        """Twice the array's centre: the half turn takes x to x2 - x."""
        return self.x(self.columns - 1) + self.unit

    @property
    def y2(self):
        return 2 * (self.y(self.rows - 1) + self.unit) + self.centre_gap

    def turn(self, r):
        return Rect(self.x2 - r.x1, self.y2 - r.y1, self.x2 - r.x0, self.y2 - r.y0)

    @property
    def tracks(self):
        """Lanes under a column of a region: one for each unit, the ring's included."""
        return self.rows + 1

    def lane_x(self, column, track):
        return self.x(column) + lane_left(self.unit, self.tracks, track)


def assign(plan, positions, groups):
    """{position: group} for one node's outer columns: every group's centroid as near the
    region's centre as the positions allow, by the sum of the squared distances. Swap descent
    from STARTS shuffled starts with a fixed seed, so the result never changes."""
    names = list(groups)
    points = sorted(positions)
    xs = [plan.x(c) for _, c in points]
    ys = [plan.y(i) for i, _ in points]
    counts = [groups[g] for g in names]

    # twice the centre of the units' lower-left corners
    centre_x2, centre_y2 = plan.x2 - plan.unit, plan.y(plan.rows - 1)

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
    """{node: {(row, column): bottom net}} of each node's units in its own region's frame: the
    centre group on the middle columns, the other groups about the region's centre on the
    outer ones."""
    out = {}
    for node in TOP:
        groups = node_groups(units, node)
        centre = CENTRE[node]
        here = {(i, c): centre for i in range(plan.rows) for c in plan.centre_columns}
        rest = {net: n for net, n in groups.items() if net != centre}
        if groups[centre] > len(here):
            rest[centre] = groups[centre] - len(here)
        outer = [(i, c) for i in range(plan.rows) for c in range(plan.columns)
                 if c not in plan.centre_columns]
        here.update(assign(plan, outer, rest))
        out[node] = here
    return out


def local_units(plan, where):
    """{(row, column): net} of one node's half: its units, and the ring's dummies below and
    beside its region (net None)."""
    out = {}
    for i in range(-1, plan.rows):
        for c in range(-1, plan.columns + 1):
            out[(i, c)] = where.get((i, c))
    return out


# GEOMETRY OF A HALF, in the frame in which its node is s

@dataclass
class Frame:
    plan: Plan
    bus_top: dict           # bus slot: its upper edge
    ring_inner: Rect        # the array's tap ring
    lines: dict             # side line: (x0, x1)
    rail_y: dict            # rail on the side lines: its centre
    strap_y: int            # the top plate's strap to its switch: centre
    streets: tuple          # the top plate's streets beyond its region: left edges
    x_edge: int             # the cell's left edge


def bus_slots():
    """The buses below a region, top down: the centre group's, vss, the outer groups', vss."""
    outer = max(len(nets) for nets in OUTER.values())
    return ["centre", "vss_a"] + [f"outer{k}" for k in range(outer)] + ["vss_b"]


def frame(plan, top_w):
    """Where the halves' shared parts sit; the top switch's ring `top_w` wide inside."""
    u = plan.unit
    lowest_top = CONTACT_INSET - TOP_SURROUND       # the region's lowest top plate metal4
    first = snap_down(lowest_top - HALO)
    bus_top = {slot: first - k * BUS_PITCH for k, slot in enumerate(bus_slots())}
    inner_y0 = bus_top["vss_b"] - BUS_W - RING_GAP
    inner_x0 = plan.x(-1) - TAB - RING_GAP
    ring_inner = Rect(inner_x0, inner_y0, plan.x2 - inner_x0, plan.y2 - inner_y0)
    outer_x0 = inner_x0 - RING
    vrefn_x1 = outer_x0 - SIDE_GAP
    vcm_x1 = vrefn_x1 - LINE_W - LINE_GAP
    lines = {"vrefn": (vrefn_x1 - LINE_W, vrefn_x1), "vcm": (vcm_x1 - LINE_W, vcm_x1)}
    bank_top = inner_y0 - RING
    rail_y = {net: bank_top - RAIL_TOP - k * RAIL_PITCH for k, net in enumerate(("vrefn", "vcm"))}
    top_inner_x1 = vcm_x1 - LINE_W - SIDE_GAP - RING
    x_edge = top_inner_x1 - top_w - RING - EDGE
    # the strap leaves through the row gap in the middle of the region
    k = plan.rows // 2
    strap_y = snap_down((plan.y(k - 1) + u + plan.y(k)) // 2)
    streets = tuple(gap_centre(plan, c) - STREET_W // 2 for c in (-1, plan.columns - 1))
    return Frame(plan, bus_top, ring_inner, lines, rail_y, strap_y, streets, x_edge)


def diff_width(device):
    """A one-finger row with its end contacts."""
    return 2 * R.DIFF_ENC_LICON_1D + 2 * R.LICON + 2 * R.LICON_GATE_SPACE + device["l_nm"]


def top_switch_width(device):
    """Inner width of the top switch's ring: room, via stack, drain jog, the device, room."""
    return TOP_ROOM + STACK_M3 + STACK_OUT - STRIP_IN + diff_width(device) + TOP_ROOM


def gap_centre(plan, c):
    """Centre of the metal3 free between columns c and c + 1, the tab being on the left."""
    return snap_down((plan.x(c) + plan.unit + BOTTOM_SURROUND + plan.x(c + 1) - TAB) // 2)


def cross_x(plan):
    """The centre group's metal3 down over the outer buses: in the column gap left of the
    middle column, where no lane comes down."""
    c = plan.centre_columns[plan.centre // 2]
    return snap_down((plan.x(c - 1) + plan.unit + plan.x(c)) // 2)


def draw_half(f, node, units, switches, names):
    """One node's half, drawn as node s: its units and dummies (`units`, from local_units),
    their lanes, shields and buses, its top plate's lines and strap, its top switch, the side
    lines and its banks. `names` maps the ports s and pts to the node's."""
    plan = f.plan
    u = plan.unit
    cell = Cell(f"half_{node}")
    ports = {}
    mid = snap_down(u // 2)

    # BUSES below the array
    ring = f.ring_inner
    spans = {"centre": (plan.lane_x(plan.centre_columns[0], 0),
                        plan.lane_x(plan.centre_columns[-1], plan.tracks - 1) + LANE_W),
             "vss_a": (ring.x0, plan.x2 - ring.x0), "vss_b": (ring.x0, plan.x2 - ring.x0)}
    nets = {"centre": CENTRE[node], "vss_a": "vss", "vss_b": "vss"}
    for k, net in enumerate(OUTER[node]):
        spans[f"outer{k}"] = (plan.x(-1) - TAB, plan.x2 - plan.x(-1) + TAB)
        nets[f"outer{k}"] = net
    buses = {}
    for slot, (x0, x1) in spans.items():
        top = f.bus_top[slot]
        buses[slot] = cell.paint("m1", Rect(x0, top - BUS_W, x1, top))
        if nets[slot] != "vss":
            cell.label(nets[slot], "m1", buses[slot])
    outer_bus = {net: buses[f"outer{k}"] for k, net in enumerate(OUTER[node])}

    # UNITS AND LANES, each lane down to its bus
    for (i, c), net in units.items():
        x0, y0 = plan.x(c), plan.y(i)
        v = draw_unit(cell, x0, y0, u, net is None)
        left = plan.lane_x(c, i + 1)
        cell.paint("m2", Rect(v.x0, v.y0 - VIA2_EXT, left + LANE_W, v.y1 + VIA2_EXT))
        if net is None:
            bus = buses["vss_a"]
        elif c in plan.centre_columns:
            bus = buses["centre"]
        else:
            bus = outer_bus[net]
        cell.paint("m2", Rect(left, bus.y0, left + LANE_W, v.y1 + VIA2_EXT))
        via1(cell, left + (LANE_W - VIA1_W) // 2, bus.y0 + (BUS_W - VIA1_W) // 2)

    # SHIELDS between the middle and outer columns: metal3 up to the centre shield, metal2
    # down to the first vss bus
    top_m3 = plan.y(plan.rows - 1) + u + BOTTOM_SURROUND + SHIELD_SPACE + SHIELD_W
    bottom_m3 = plan.y(-1) - BOTTOM_SURROUND
    vss_a = buses["vss_a"]
    for c in plan.shield_gaps:
        x = gap_centre(plan, c)
        x0, x1 = x - SHIELD_W // 2, x + SHIELD_W // 2
        cell.paint("m3", Rect(x0, bottom_m3, x1, top_m3))
        cell.paint("m2", Rect(x0, vss_a.y0, x1, plan.y(plan.rows - 1) + u + BOTTOM_SURROUND))
        via2_at(cell, x, bottom_m3 + SHIELD_W // 2)
        via1_at(cell, x, (vss_a.y0 + vss_a.y1) // 2)

    # TOP PLATE: a line along each row, streets beyond the region, the strap out left
    left_street, right_street = f.streets
    lines_y = [plan.y(i) + mid for i in range(plan.rows)]
    for y in lines_y:
        cell.paint("m4", Rect(left_street, y - ROW_LINE_W // 2, right_street + STREET_W,
                              y + ROW_LINE_W // 2))
    for x in f.streets:
        cell.paint("m4", Rect(x, lines_y[0] - ROW_LINE_W // 2, x + STREET_W,
                              lines_y[-1] + ROW_LINE_W // 2))
    strap = cell.paint("m4", Rect(f.x_edge, f.strap_y - STRAP_W // 2, left_street + STREET_W,
                                  f.strap_y + STRAP_W // 2))
    ports[names["s"]] = ("m4", Rect(f.x_edge, strap.y0, f.x_edge + WIRE, strap.y1))

    # SIDE LINES from this bank's rails to the other's
    vrefn_x0, vrefn_x1 = f.lines["vrefn"]
    vcm_x0, vcm_x1 = f.lines["vcm"]
    y_lo = f.rail_y["vrefn"] - RAIL_W // 2
    cell.paint("m2", Rect(vrefn_x0, y_lo, vrefn_x1, plan.y2 - y_lo))
    y_lo = f.rail_y["vcm"] - RAIL_W // 2
    cell.paint("m3", Rect(vcm_x0, y_lo, vcm_x1, plan.y2 - y_lo))

    # TOP SWITCH beside the strap: drain up to it, source to the vrefn line, gate out left
    device = switches[TOP[node][0]]
    y_m = f.strap_y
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

    # BANKS below the buses
    draw_banks(cell, f, node, switches, buses, outer_bus, ports)
    return cell, ports


@dataclass
class Bank:
    devices: list
    stubs: list         # rails whose port stub goes down in this bank
    slots: list         # each switch's left strip: centre
    cross: bool         # the centre group's metal3 comes down at its left

    def stub_x(self):
        return [self.slots[0] - STRIP_IN - STUB_PITCH * (k + 1) for k in range(len(self.stubs))]

    def cross_x(self):
        return self.slots[0] - STRIP_IN - STUB_PITCH * (len(self.stubs) + 1) - CROSS_IN

    def inner_x(self, switches):
        lefts = [x - WIRE // 2 for x in self.stub_x()] + [self.slots[0] - STRIP_IN]
        if self.cross:
            lefts.append(self.cross_x() - PAD)
        last = self.slots[-1] - STRIP_IN + diff_width(switches[self.devices[-1][0]])
        return min(lefts) - BANK_ROOM, last + BANK_ROOM


def blocked(plan, node):
    """x ranges where no switch's drop can rise to the outer buses: the outer columns' lanes,
    and the centre group's metal2 over them."""
    margin = R.M2_SPACE + PAD
    out = [(plan.lane_x(c, 1) - margin, plan.lane_x(c, plan.tracks - 1) + LANE_W + margin)
           for c in range(plan.columns) if c not in plan.centre_columns]
    x = cross_x(plan)
    half = WIRE // 2 if CENTRE[node] in OUTER[node] else CROSS_W // 2 + CROSS_SHIELD
    out.append((x - half - margin, x + half + margin))
    return out


def free_x(x, ranges, step):
    """x, or the nearest place past it in the direction of `step` outside every range."""
    moved = True
    while moved:
        moved = False
        for lo, hi in ranges:
            if lo < x < hi:
                x = hi if step > 0 else lo
                moved = True
    return x


def slots_from(x, count, ranges, step):
    """`count` drops SLOT_PITCH or more apart from x on, in the direction of `step`; left to
    right."""
    out = [free_x(x, ranges, step)]
    while len(out) < count:
        out.append(free_x(out[-1] + step * SLOT_PITCH, ranges, step))
    return sorted(out)


def place_banks(plan, node, switches):
    """The node's banks side by side: the one that takes the centre group's metal3 with that
    metal3 at its left, the others beyond it with BANK_GAP between the rings; a node with one
    bank has it about the array's centre line. No drop rises through an outer column's lanes."""
    stubs = STUBS[node]
    ranges = blocked(plan, node)
    banks = [Bank(devices, [net for net in stubs if stubs[net] == k], [], False)
             for k, devices in enumerate(BANKS[node])]
    if len(banks) == 1:
        bank = banks[0]
        width = len(bank.devices) * SLOT_PITCH + len(bank.stubs) * STUB_PITCH
        start = snap_down(plan.x2 // 2 - width // 2 + len(bank.stubs) * STUB_PITCH)
        bank.slots = slots_from(start, len(bank.devices), ranges, 1)
        return banks
    left, centre, right = banks
    centre.cross = True
    centre.slots = slots_from(cross_x(plan) + CROSS_IN + STUB_PITCH * (len(centre.stubs) + 1)
                              + STRIP_IN, len(centre.devices), ranges, 1)
    assert centre.cross_x() == cross_x(plan)
    c0, c1 = centre.inner_x(switches)
    last = c0 - 2 * RING - BANK_GAP - BANK_ROOM + STRIP_IN \
        - diff_width(switches[left.devices[-1][0]])
    left.slots = slots_from(last, len(left.devices), ranges, -1)
    right.slots = slots_from(c1 + 2 * RING + BANK_GAP + BANK_ROOM + STRIP_IN
                             + STUB_PITCH * len(right.stubs), len(right.devices), ranges, 1)
    return banks


def draw_banks(cell, f, node, switches, buses, outer_bus, ports):
    plan = f.plan
    banks = place_banks(plan, node, switches)
    bank_top = f.ring_inner.y0 - RING
    rails = RAILS[node]
    rail_y = {net: bank_top - RAIL_TOP - k * RAIL_PITCH for k, net in enumerate(rails)}
    assert all(rail_y[net] == f.rail_y[net] for net in f.rail_y)
    y_top = rail_y[rails[-1]] - DEVICE_GAP
    local_y = bank_top - LOCAL_TOP

    # the centre group onto an outer bus of its own net, or over the outer buses to its bank
    centre = buses["centre"]
    net = CENTRE[node]
    local = {}
    x = cross_x(plan)
    if net in outer_bus:
        bus = outer_bus[net]
        for b in (centre, bus):
            via1_at(cell, x, (b.y0 + b.y1) // 2)
        cell.paint("m2", Rect(x - WIRE // 2, (bus.y0 + bus.y1) // 2, x + WIRE // 2,
                              (centre.y0 + centre.y1) // 2))
    else:
        y_bus = (centre.y0 + centre.y1) // 2
        via1_at(cell, x, y_bus)
        via2_at(cell, x, y_bus)
        via2_at(cell, x, local_y)
        via1_at(cell, x, local_y)
        cell.paint("m3", Rect(x - CROSS_W // 2, local_y - CROSS_W // 2, x + CROSS_W // 2,
                              y_bus + CROSS_W // 2))
        # metal2 shield over the outer buses, from vss bus to vss bus
        first, last = buses["vss_a"], buses["vss_b"]
        half = CROSS_W // 2 + CROSS_SHIELD
        cell.paint("m2", Rect(x - half, last.y0, x + half, first.y1))
        for b in (first, last):
            for side in (-1, 1):
                via1_at(cell, x + side * (half - WIRE // 2 - VIA1_EXT), (b.y0 + b.y1) // 2)
        local[net] = (x, local_y)

    # rails: vrefn and vcm from side line to side line, the others over what they serve
    vrefn_x0, vrefn_x1 = f.lines["vrefn"]
    vcm_x0, _ = f.lines["vcm"]
    spans = {"vrefn": (vrefn_x0, plan.x2 - vrefn_x0), "vcm": (vcm_x0, plan.x2 - vcm_x0)}
    reach = {net: [] for net in rails}
    for bank in banks:
        for net, x in zip(bank.stubs, bank.stub_x()):
            reach[net].append(x)
        for (name, bottom, other, gate), x in zip(bank.devices, bank.slots):
            if other in reach:
                reach[other].append(x - STRIP_IN + diff_width(switches[name]) - STRIP_IN)
    for net in rails:
        if net not in spans:
            spans[net] = (min(reach[net]) - WIRE, max(reach[net]) + WIRE)
        x0, x1 = spans[net]
        cell.paint("m3", Rect(x0, rail_y[net] - RAIL_W // 2, x1, rail_y[net] + RAIL_W // 2))
    line_x = (vrefn_x0 + vrefn_x1) // 2
    for x in (line_x, plan.x2 - line_x):
        via2(cell, x - VIA2_W // 2, rail_y["vrefn"] - VIA2_W // 2, vertical=True)

    # SWITCHES, hanging from y_top with their gates below
    gates = {}
    local_x = {}
    for bank in banks:
        for (name, bottom, other, gate), x in zip(bank.devices, bank.slots):
            device = switches[name]
            row = flipped(cell, "n", device["w_nm"], device["l_nm"], 1, x - STRIP_IN, y_top)
            left, right = row.sd_m1
            # the bottom plate's drop from its bus
            x_left = middle(left)[0]
            if bottom in local:
                y_from = local_y
                local_x.setdefault(bottom, []).append(x_left)
            else:
                y_from = (outer_bus[bottom].y0 + outer_bus[bottom].y1) // 2
            via1_at(cell, x_left, y_from)
            via1(cell, x_left - VIA1_W // 2, y_top - STRIP_VIA - VIA1_W // 2)
            cell.paint("m2", Rect(x_left - WIRE // 2, y_top - STRIP_VIA - PAD, x_left + WIRE // 2,
                                  y_from + WIRE // 2))
            # the other side: strapped to the bottom plate, or up to its rail
            if other == bottom:
                cell.paint("m1", Rect(left.x0, y_top, right.x1, y_top + DUMMY_STRAP))
            else:
                x_right = middle(right)[0]
                via1(cell, x_right - VIA1_W // 2, y_top - STRIP_VIA - VIA1_W // 2)
                cell.paint("m2", Rect(x_right - WIRE // 2, y_top - STRIP_VIA - PAD,
                                      x_right + WIRE // 2, rail_y[other]))
                via2(cell, x_right - VIA2_W // 2, rail_y[other] - VIA2_W // 2, vertical=True)
            gx, gy = middle(row.gate_m1)
            via1_at(cell, gx, gy)
            gates.setdefault(gate, []).append((gx, gy))

    # the centre group's local bus, from its metal3 to its drops
    for net, xs in local_x.items():
        x, y = local[net]
        cell.paint("m1", Rect(min(xs + [x]) - WIRE // 2, y - BUS_W // 2, max(xs + [x]) + WIRE // 2,
                              y + BUS_W // 2))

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

    inners = []
    for bank in banks:
        x0, x1 = bank.inner_x(switches)
        inners.append(draw_ring(cell, "ptap", Rect(x0, floor, x1, bank_top), RING)[0])
    edge = floor - RING - EDGE

    # gates down to the edge, to their rail, or to the ring
    for net, points in gates.items():
        for k, (x, y) in enumerate(points):
            if net == "vss":
                bottom = floor - RING // 2
                via1_at(cell, x, bottom)
                cell.paint("m2", Rect(x - WIRE // 2, bottom - WIRE // 2, x + WIRE // 2, y))
            elif net in gate_rail and k > 0:
                cell.paint("m2", Rect(x - WIRE // 2, gate_rail[net] - WIRE // 2, x + WIRE // 2, y))
            else:
                cell.paint("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, y))
                ports[net] = ("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, edge + WIRE))

    # rails out to the edge
    for bank in banks:
        for net, x in zip(bank.stubs, bank.stub_x()):
            via2(cell, x - VIA2_W // 2, rail_y[net] - VIA2_W // 2, vertical=True)
            cell.paint("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, rail_y[net]))
            ports[net] = ("m2", Rect(x - WIRE // 2, edge, x + WIRE // 2, edge + WIRE))
    if node == "s":
        bottom = inners[len(inners) // 2]
        ports["vss"] = ("m1", cell.paint("m1", Rect(bottom.x0, edge, bottom.x1, bottom.y0)))


# DRAW

def draw_centre_shield(cell, plan):
    """Metal3 and metal4 on vss along the gap between the regions, across the whole array."""
    u = plan.unit
    y3 = plan.y(plan.rows - 1) + u + BOTTOM_SURROUND + SHIELD_SPACE
    x0 = plan.x(-1) - TAB
    cell.paint("m3", Rect(x0, y3, plan.x2 - x0, y3 + SHIELD_W))
    y_mid = plan.y2 // 2
    cell.paint("m4", Rect(x0, y_mid - CENTRE_M4_W // 2, plan.x2 - x0, y_mid + CENTRE_M4_W // 2))
    for c in range(-1, plan.columns):
        x = gap_centre(plan, c)
        for xv in (x, plan.x2 - x):
            via3_at(cell, xv, y3 + SHIELD_W // 2)


def draw(name, schematic_path):
    """The network: node s's half as drawn, node r's the same drawing turned half a turn about
    the array's centre, so that both top plates have the same surroundings."""
    read = sizes(schematic_path)
    per_node = sum(node_groups(read.units, "s").values())
    rows, columns, centre = grid(per_node, read.units["CW"])
    plan = Plan(read.unit_nm, rows, columns, centre)
    where = placement(plan, read.units)
    top_w = max(top_switch_width(read.switches[TOP[node][0]]) for node in TOP)
    f = frame(plan, top_w)

    cell = Cell(name)
    ports = {}
    for node in TOP:
        half, half_ports = draw_half(f, node, local_units(plan, where[node]), read.switches,
                                     {"s": node, "pts": TOP[node][1]})
        turn = (lambda r: r) if node == "s" else plan.turn
        for layer, r in half.shapes:
            cell.paint(layer, turn(r))
        for label in half.labels:
            cell.label(label.text, label.layer, turn(label.rect))
        for net, (layer, r) in half_ports.items():
            if net in ports:
                raise ValueError(f"port {net} drawn twice")
            ports[net] = (layer, turn(r))
    draw_centre_shield(cell, plan)
    draw_ring(cell, "ptap", f.ring_inner, RING)

    for net in PORTS:
        cell.port(net, *ports[net])
    cell.mark("array", f.ring_inner)
    return cell
