from dataclasses import dataclass, field, replace

from .. import rules as R
from ..geometry import Cell, Rect, snap_down
from ..mos import GATE_BAR_GAP, check_size, draw_row
from ..primitives.params import ParamError
from ..route import VIA1_EXT, VIA1_W, via1
from . import schematic

# FRAME, in nm from the cell's lower-left corner. Every gate has the same height, its vss
# rail along the bottom and its vdd rail along the top, so gates abut side by side.
RAIL = 520              # metal1 rails
TAP_EDGE = 180          # tap strip to the cell's top or bottom edge (difftap.10 in the n-well)
TAP_END = 180           # tap strip to the cell's sides, so it keeps difftap.10 alone too
TAP_H = 410             # licon with licon.7 above and below
TAP_LICON = 120         # tap beyond its licon strip
TAP_GAP = 310           # tap to the nearest diffusion (difftap.3, with room for the implants)
X_EDGE = 180            # diffusion to the cell's sides: the n-well's enclosure, so wells abut
COLUMN_GAP = R.DIFF_SPACE
N_Y0 = TAP_EDGE + TAP_H + TAP_GAP     # lower edge of every nfet diffusion
WN_MAX = 650            # widest nfet finger the frame holds
WP_MAX = 1260           # widest pfet finger
TRACKS = 7              # metal1 tracks in the channel between the rows
TRACK_W = VIA1_W
TRACK_PITCH = 400       # track to track: a via1 pad and m2.2, or m1.2
PAD_REACH = GATE_BAR_GAP + R.LICON + R.M1_ENC_MCON     # diffusion to the far edge of its gate pad
BAR_REACH = GATE_BAR_GAP + R.LICON + R.POLY_ENC_LICON_1D   # diffusion to the far edge of its bar
TRACK_CLEAR = PAD_REACH + R.M1_SPACE + TRACK_W // 2      # diffusion to the nearest track's centre
TRACK_Y0 = N_Y0 + WN_MAX + TRACK_CLEAR
P_Y1 = TRACK_Y0 + (TRACKS - 1) * TRACK_PITCH + TRACK_CLEAR + WP_MAX   # upper edge of every pfet
HEIGHT = P_Y1 + TAP_GAP + TAP_H + TAP_EDGE
NWELL_Y0 = P_Y1 - WP_MAX - R.NWELL_ENC_PDIFF

# metal2 and the poly contacts on the tracks
M2_LINE = R.M2_W
M2_CLEAR = VIA1_W + R.M2_SPACE          # different nets' m2 verticals closer than this collide
SEGMENT_END = 165       # a track beyond its outermost via or contact, as far as the contact's li
SEGMENT_GAP = max(R.M1_SPACE, R.LI_SPACE)   # between two routes on one track
POLY_PAD = R.LICON // 2 + R.POLY_ENC_LICON_1D   # a poly contact's pad beyond its centre, up and down
SAME_NET_FILL = VIA1_W + 2 * VIA1_EXT + R.M2_SPACE   # m2 pads closer than this are joined
SUPPLIES = {"n": "vss", "p": "vdd"}


@dataclass
class Column:
    """An nfet under a pfet with the same fingers and gate length. `gate` is the one gate net
    of both, or gate_n and gate_p the gates of each. n_nets and p_nets name the net on each
    source or drain, left to right."""
    name: str
    n_nets: list
    p_nets: list
    wn_nm: int
    wp_nm: int
    l_nm: int
    fingers: int = 1
    gate: str = None
    gate_n: str = None
    gate_p: str = None


@dataclass
class Pin:
    net: str
    kind: str           # bottom, top, both, gate, gate_n or gate_p
    x: int
    column: str
    y: tuple = ()       # via centres at the diffusions


@dataclass
class Route:
    net: str
    pins: list
    track: int = None

    @property
    def span(self):
        xs = [p.x for p in self.pins]
        return min(xs) - SEGMENT_END, max(xs) + SEGMENT_END


@dataclass
class Placed:
    column: Column
    n: object           # MosRow
    p: object
    gate_x: list = field(default_factory=list)


# GEOMETRY

def flipped(cell, kind, w_nm, l_nm, fingers, x0, y1):
    """A row drawn upside down, its diffusion's upper edge at y1 and its gate bar below."""
    scratch = Cell("scratch")
    row = draw_row(scratch, kind, w_nm, l_nm, fingers, x0, 0)

    def flip(r):
        return Rect(r.x0, y1 - r.y1, r.x1, y1 - r.y0)

    for layer, r in scratch.shapes:
        cell.paint(layer, flip(r))
    return replace(row, diff=flip(row.diff), sd_m1=[flip(r) for r in row.sd_m1],
                   gates=[flip(r) for r in row.gates], gate_m1=flip(row.gate_m1),
                   outline=flip(row.outline))


def centre_x(r):
    return snap_down((r.x0 + r.x1) // 2)


def centre_y(r):
    return snap_down((r.y0 + r.y1) // 2)


def track_y(track):
    return TRACK_Y0 + track * TRACK_PITCH


def via_at(cell, x, y, vertical=True):
    return via1(cell, x - VIA1_W // 2, y - VIA1_W // 2, vertical=vertical)


def poly_contact(cell, x, y):
    """A contact from a poly strip of a gate to metal1 at (x, y), on the strip's centre."""
    half = R.LICON // 2
    pc = Rect(x - half, y - half, x + half, y + half)
    cell.paint("pc", pc)
    cell.paint("li", pc.grown(R.LI_ENC_LICON_1D, 0))
    cell.paint("mcon", pc)


# CHECKS

def check_columns(cell_name, columns):
    for c in columns:
        for kind, nets, width, limit in (("n", c.n_nets, c.wn_nm, WN_MAX),
                                         ("p", c.p_nets, c.wp_nm, WP_MAX)):
            try:
                check_size(kind, width, c.l_nm, c.fingers)
            except ValueError as e:
                raise ParamError(f"{cell_name}: {c.name} {kind}fet: {e}") from None
            if width > limit:
                raise ParamError(f"{cell_name}: {c.name} {kind}fet finger of {width / 1000:g} um "
                                 f"is wider than the cell frame's {limit / 1000:g} um")
            if len(nets) != c.fingers + 1:
                raise ParamError(f"{cell_name}: {c.name} names {len(nets)} {kind} nets for "
                                 f"{c.fingers} fingers")
            other = SUPPLIES["p" if kind == "n" else "n"]
            if other in nets:
                raise ParamError(f"{cell_name}: {c.name} puts {other} on an {kind}fet")
        shared, apart = c.gate is not None, (c.gate_n, c.gate_p) != (None, None)
        if shared == apart or (apart and None in (c.gate_n, c.gate_p)):
            raise ParamError(f"{cell_name}: {c.name} needs one gate net, or one for each row")


# ROUTER

def pins_of(placed):
    """{net: [Pin]} and the metal1 bridges. A strip that faces a strip of the same net in the
    next column is bridged in metal1, and the bridge is the pin. A net's pins at one x in both
    rows make one pin of kind both."""
    found = {}          # (net, x): {row: (via y, column)}
    bridges = []
    for row, kind in (("n", "bottom"), ("p", "top")):
        strips = [[(net, s, pl.column.name) for net, s in
                   zip(getattr(pl.column, f"{row}_nets"), getattr(pl, row).sd_m1)]
                  for pl in placed]
        joined = set()
        for i in range(len(strips) - 1):
            (net, a, column), (other, b, _) = strips[i][-1], strips[i + 1][0]
            if net == other and net != SUPPLIES[row]:
                bridge = Rect(a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
                bridges.append(bridge)
                joined |= {(i, len(strips[i]) - 1), (i + 1, 0)}
                found.setdefault((net, centre_x(bridge)), {})[kind] = (centre_y(bridge), column)
        for i, column_strips in enumerate(strips):
            for j, (net, s, column) in enumerate(column_strips):
                if (i, j) not in joined and net != SUPPLIES[row]:
                    found.setdefault((net, centre_x(s)), {})[kind] = (centre_y(s), column)

    pins = {}
    for (net, x), rows in found.items():
        if len(rows) == 2:
            pin = Pin(net, "both", x, rows["bottom"][1], (rows["bottom"][0], rows["top"][0]))
        else:
            (kind, (y, column)), = rows.items()
            pin = Pin(net, kind, x, column, (y,))
        pins.setdefault(net, []).append(pin)
    for pl in placed:
        c = pl.column
        gates = [("gate", c.gate)] if c.gate else [("gate_n", c.gate_n), ("gate_p", c.gate_p)]
        for kind, net in gates:
            pins.setdefault(net, []).append(Pin(net, kind, pl.gate_x[0], c.name))
    return pins, bridges


def routes_of(pins, split):
    """One route (one track) for each net with two or more pins, or more where `split` gives a
    net's gate pins in groups of columns; its other pins then join every group's track."""
    routes = []
    for net, found in pins.items():
        if len(found) < 2:
            continue
        if net not in split:
            routes.append(Route(net, found))
            continue
        shared = [p for p in found if not p.kind.startswith("gate")]
        gates = [p for p in found if p.kind.startswith("gate")]
        groups = split[net]
        for group in groups:
            routes.append(Route(net, shared + [p for p in gates if p.column in group]))
        lost = [p.column for p in gates if not any(p.column in g for g in groups)]
        if lost:
            raise ParamError(f"the split of {net} leaves out the gates of {', '.join(lost)}")
    return routes


def below(routes):
    """{index: {index below it: least track difference}}: a net that comes up from the nfets
    under a net that comes down from the pfets at the same x runs on a lower track, and an
    nfet gate's poly stops two tracks under a pfet gate's in the same column."""
    rising = ("bottom", "both")
    falling = ("top", "both")
    need = {i: {} for i in range(len(routes))}
    for i, a in enumerate(routes):
        for j, b in enumerate(routes):
            if i == j or a.net == b.net:
                continue
            for pa in a.pins:
                for pb in b.pins:
                    if pa.kind == "gate_n" and pb.kind == "gate_p" and pa.column == pb.column:
                        need[j][i] = max(need[j].get(i, 0), 2)
                    if abs(pa.x - pb.x) >= M2_CLEAR:
                        continue
                    if {pa.kind, pb.kind} <= set(rising) or {pa.kind, pb.kind} <= set(falling):
                        raise ParamError(f"{a.net} and {b.net} meet in metal2 at x = "
                                         f"{pa.x / 1000:g} um")
                    if pa.kind in rising and pb.kind in falling:
                        need[j][i] = max(need[j].get(i, 0), 1)
    return need


def assign(routes, tracks=TRACKS):
    """Tracks from the bottom up: on each, the routes whose lower neighbours are placed, by
    their left ends, each where it clears the last one on that track."""
    need = below(routes)
    left = sorted(range(len(routes)), key=lambda i: routes[i].span)
    track, idle = 0, 0
    while any(r.track is None for r in routes):
        waiting = ", ".join(sorted({r.net for r in routes if r.track is None}))
        # a route waits at most two tracks for the one under it
        if idle > 2:
            raise ParamError(f"{waiting} each need another of them on a lower track")
        if track >= tracks:
            raise ParamError(f"the channel's {tracks} tracks do not hold {waiting}")
        idle += 1
        end = None
        for i in left:
            r = routes[i]
            if r.track is not None:
                continue
            ready = all(routes[k].track is not None and routes[k].track + d <= track
                        for k, d in need[i].items())
            x0, x1 = r.span
            if ready and (end is None or x0 >= end + SEGMENT_GAP):
                r.track = track
                end = x1
                idle = 0
        track += 1
    return routes


# DRAW

def place(cell, columns):
    """The columns' rows side by side from the cell's left edge: ([Placed], cell width)."""
    placed = []
    x = X_EDGE
    for c in columns:
        n = draw_row(cell, "n", c.wn_nm, c.l_nm, c.fingers, x, N_Y0)
        p = flipped(cell, "p", c.wp_nm, c.l_nm, c.fingers, x, P_Y1)
        # gate contacts' centres, as draw_row puts them
        gate_x = [snap_down(g.x0 + c.l_nm // 2 - R.LICON // 2) + R.LICON // 2 for g in n.gates]
        # a shared gate's poly from the nfet bar to the pfet bar, at its first finger
        if c.gate:
            gx = gate_x[0]
            cell.paint("poly", Rect(gx - R.LICON // 2 - R.POLY_ENC_LICON, n.diff.y1 + BAR_REACH,
                                    gx + R.LICON // 2 + R.POLY_ENC_LICON, p.diff.y0 - BAR_REACH))
        placed.append(Placed(c, n, p, gate_x))
        x = n.diff.x1 + COLUMN_GAP
    return placed, x - COLUMN_GAP + X_EDGE


def draw_columns(name, columns, ports, split=None):
    """The gate whose columns are `columns`, left to right, with `ports` labelled."""
    check_columns(name, columns)
    cell = Cell(name)
    placed, width = place(cell, columns)

    # RAILS AND TAPS
    cell.paint("nwell", Rect(0, NWELL_Y0, width, HEIGHT))
    vss = cell.paint("m1", Rect(0, 0, width, RAIL))
    vdd = cell.paint("m1", Rect(0, HEIGHT - RAIL, width, HEIGHT))
    for tap, contact, y0 in (("psd", "psc", TAP_EDGE), ("nsd", "nsc", HEIGHT - TAP_EDGE - TAP_H)):
        strip = Rect(TAP_END, y0, width - TAP_END, y0 + TAP_H)
        cut = strip.grown(-TAP_LICON)
        cell.paint(tap, strip)
        cell.paint(contact, cut)
        cell.paint("li", cut.grown(R.LI_ENC_LICON_1D, 0))
        cell.paint("mcon", cut)
    for pl in placed:
        for row in ("n", "p"):
            for net, s in zip(getattr(pl.column, f"{row}_nets"), getattr(pl, row).sd_m1):
                if net == SUPPLIES[row]:
                    reach = Rect(s.x0, RAIL // 2, s.x1, s.y0) if row == "n" else \
                        Rect(s.x0, s.y1, s.x1, HEIGHT - RAIL // 2)
                    cell.paint("m1", reach)

    # ROUTES
    pins, bridges = pins_of(placed)
    for bridge in bridges:
        cell.paint("m1", bridge)
    routes = assign(routes_of(pins, split or {}))
    labels = {}
    drawn = set()
    for r in routes:
        y = track_y(r.track)
        x0, x1 = r.span
        segment = cell.paint("m1", Rect(x0, y - TRACK_W // 2, x1, y + TRACK_W // 2))
        labels.setdefault(r.net, ("m1", segment))
        vias = []
        for pin in r.pins:
            if pin.kind.startswith("gate"):
                draw_gate_pin(cell, placed, pin, y)
                continue
            vias.append(pin.x)
            draw_m2_pin(cell, pin, drawn)
            extend_m2(cell, pin, y)
            via_at(cell, pin.x, y, vertical=False)
        for a, b in zip(sorted(vias), sorted(vias)[1:]):
            if b - a < SAME_NET_FILL:
                cell.paint("m2", Rect(a - VIA1_W // 2, y - VIA1_W // 2, b + VIA1_W // 2,
                                      y + VIA1_W // 2))

    # nets of one pin: a strip pair joined in metal2, or a gate
    routed = {r.net for r in routes}
    for net, found in pins.items():
        if net in routed or len(found) != 1:
            continue
        pin = found[0]
        if pin.kind == "both":
            labels.setdefault(net, ("m2", draw_m2_pin(cell, pin, drawn)))
        elif pin.kind.startswith("gate"):
            pl = next(pl for pl in placed if pl.column.name == pin.column)
            bar = pl.p.gate_m1 if pin.kind == "gate_p" else pl.n.gate_m1
            labels.setdefault(net, ("m1", bar))
    labels["vss"] = ("m1", vss)
    labels["vdd"] = ("m1", vdd)

    for port in ports:
        if port not in labels:
            raise ParamError(f"{name}: port {port} reaches no metal")
        cell.port(port, *labels[port])
    return cell


def draw_m2_pin(cell, pin, drawn):
    """The via1 on each diffusion a pin has, and metal2 between them for a pin of both rows."""
    key = (pin.net, pin.x)
    if key not in drawn:
        drawn.add(key)
        for y in pin.y:
            via_at(cell, pin.x, y)
    if pin.kind == "both":
        return cell.paint("m2", Rect(pin.x - M2_LINE // 2, min(pin.y), pin.x + M2_LINE // 2,
                                     max(pin.y)))
    return None


def extend_m2(cell, pin, y):
    """Metal2 from a pin's via at its diffusion to the track at y."""
    if pin.kind == "both":
        return
    start = pin.y[0]
    cell.paint("m2", Rect(pin.x - M2_LINE // 2, min(start, y), pin.x + M2_LINE // 2,
                          max(start, y)))


def draw_gate_pin(cell, placed, pin, y):
    pl = next(pl for pl in placed if pl.column.name == pin.column)
    half = R.LICON // 2 + R.POLY_ENC_LICON
    if pin.kind == "gate_n":
        cell.paint("poly", Rect(pin.x - half, pl.n.diff.y1 + BAR_REACH, pin.x + half,
                                y + POLY_PAD))
    elif pin.kind == "gate_p":
        cell.paint("poly", Rect(pin.x - half, y - POLY_PAD, pin.x + half,
                                pl.p.diff.y0 - BAR_REACH))
    poly_contact(cell, pin.x, y)


# GATES
# Each reads its devices' sizes from its schematic. A device's nf is its fingers, and its W
# the total over them.

class Gate:
    def __init__(self, name, ports, devices, columns, split=None):
        self.NAME = name
        self.PORTS = ports
        self.DEVICES = devices
        self.columns = columns
        self.split = split or {}

    def sizes(self, path):
        found = schematic.instances(path)
        others = sorted(n for n, (symbol, _) in found.items()
                        if symbol not in schematic.KIT_SYMBOLS and not symbol.startswith("devices/"))
        if others:
            raise ParamError(f"{path} places {', '.join(others)}, which the layout does not draw")
        return schematic.kit_devices(path, found, self.DEVICES)

    def draw(self, name, schematic_path):
        return draw_columns(name, self.columns(schematic_path, self.sizes(schematic_path)),
                            self.PORTS, self.split)


def pair(path, d, n, p, nf=None):
    """(finger widths, l, fingers) of nfet n and pfet p, which share a column."""
    if d[n]["l_nm"] != d[p]["l_nm"]:
        raise ParamError(f"{path}: {n} and {p} share a column, so they need one L")
    if d[n]["nf"] != d[p]["nf"]:
        raise ParamError(f"{path}: {n} has nf={d[n]['nf']} and {p} nf={d[p]['nf']}; they share "
                         f"a column, so they need one nf")
    if nf is not None and d[n]["nf"] != nf:
        raise ParamError(f"{path}: {n} has nf={d[n]['nf']}; the layout draws it as {nf} finger")
    return dict(wn_nm=d[n]["finger_nm"], wp_nm=d[p]["finger_nm"], l_nm=d[n]["l_nm"],
                fingers=d[n]["nf"])


def inverter_columns(path, d):
    sizes = pair(path, d, "MN", "MP")
    f = sizes["fingers"]
    n_nets = ["vss" if i % 2 == 0 else "y" for i in range(f + 1)]
    p_nets = ["vdd" if i % 2 == 0 else "y" for i in range(f + 1)]
    return [Column("MN/MP", n_nets, p_nets, gate="a", **sizes)]


def nand2_columns(path, d):
    return [Column("MNA/MPA", ["y", "m"], ["vdd", "y"], gate="a", **pair(path, d, "MNA", "MPA", 1)),
            Column("MNB/MPB", ["m", "vss"], ["y", "vdd"], gate="b", **pair(path, d, "MNB", "MPB", 1))]


def nor2_columns(path, d):
    return [Column("MNA/MPA", ["vss", "y"], ["vdd", "x"], gate="a", **pair(path, d, "MNA", "MPA", 1)),
            Column("MNB/MPB", ["y", "vss"], ["x", "y"], gate="b", **pair(path, d, "MNB", "MPB", 1))]


# The flip-flop's columns, left to right: (nfet, pfet, nfet nets, pfet nets, gate or gates).
# A switch's nfet and pfet share a column and their nets, each gate on its own track.
DFFR_COLUMNS = [
    ("MCN", "MCP", ["vss", "clkb"], ["vdd", "clkb"], "clk"),          # clock inverter
    ("MTN1", "MTP1", ["d", "ma"], ["d", "ma"], ("clkb", "clk")),     # master input switch
    ("MFN1", "MFP1", ["ma", "mc"], ["ma", "mc"], ("clk", "clkb")),   # master feedback switch
    ("MRN1", "MRP1", ["mc", "vss"], ["mc", "x1"], "rst"),            # master NOR, rst side
    ("MNN1", "MNP1", ["vss", "mc"], ["x1", "vdd"], "mb"),            # master NOR, mb side
    ("MIN1", "MIP1", ["vss", "mb"], ["vdd", "mb"], "ma"),            # master inverter
    ("MTN2", "MTP2", ["mb", "sa"], ["mb", "sa"], ("clk", "clkb")),   # slave input switch
    ("MFN2", "MFP2", ["sa", "qb"], ["sa", "qb"], ("clkb", "clk")),   # slave feedback switch
    ("MNN2", "MNP2", ["vss", "q"], ["vdd", "x2"], "sa"),             # slave NOR, sa side
    ("MRN2", "MRP2", ["q", "vss"], ["x2", "q"], "rst"),              # slave NOR, rst side
    ("MIN2", "MIP2", ["vss", "qb"], ["vdd", "qb"], "q"),             # output inverter
]


def dffr_columns(path, d):
    columns = []
    for n, p, n_nets, p_nets, gate in DFFR_COLUMNS:
        gates = {"gate": gate} if isinstance(gate, str) else {"gate_n": gate[0], "gate_p": gate[1]}
        columns.append(Column(f"{n}/{p}", n_nets, p_nets, **gates, **pair(path, d, n, p, 1)))
    return columns


def kinds(columns):
    out = {}
    for n, p, *_ in columns:
        out[n], out[p] = "nfet", "pfet"
    return out


INVERTER = Gate("inv", ["a", "y", "vdd", "vss"], {"MN": "nfet", "MP": "pfet"}, inverter_columns)
NAND2 = Gate("nand2", ["a", "b", "y", "vdd", "vss"],
             {"MNA": "nfet", "MNB": "nfet", "MPA": "pfet", "MPB": "pfet"}, nand2_columns)
NOR2 = Gate("nor2", ["a", "b", "y", "vdd", "vss"],
            {"MNA": "nfet", "MNB": "nfet", "MPA": "pfet", "MPB": "pfet"}, nor2_columns)
# clkb runs on two tracks, joined at the clock inverter: one under clk for the nfet gates of
# the clkb switches, one over it for their pfet gates
DFFR = Gate("dffr", ["d", "clk", "rst", "q", "qb", "vdd", "vss"], kinds(DFFR_COLUMNS),
            dffr_columns,
            split={"clkb": [("MTN1/MTP1", "MFN2/MFP2"), ("MFN1/MFP1", "MTN2/MTP2")]})

# the signed-off logic cells, each drawn from xschem/NAME.sch
CELLS = {"inv1": INVERTER, "inv4": INVERTER, "nand2": NAND2, "nor2": NOR2, "dffr": DFFR}
