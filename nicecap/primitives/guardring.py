from .. import rules as R
from ..geometry import Cell, Rect
from . import params as P

NAME = "guardring"
SYMBOL = "guardring.sym"
PARAMS = {
    # name: (kind of value, default)
    "kind": ("choice:ptap,ntap", "ptap"),
    "inner_w_um": ("um", "4"),
    "inner_h_um": ("um", "3"),
    "ring_um": ("um", "0.5"),
}
PORTS = ["tap"]

LAYERS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}
# Stop the contacts this far short of each inner corner to meet licon.2 and ct.2 across it.
CORNER_INSET = 100
RING_MIN = R.LICON + 2 * R.DIFF_ENC_LICON_1D        # a contact with tap either side
INNER_MIN = R.LICON + 2 * CORNER_INSET              # room for one contact on each side


def check(p):
    """Refuse a ring the kit cannot draw."""
    if p["ring_nm"] < RING_MIN:
        raise P.ParamError(f"ring_um = {p['ring_nm'] / 1000:g} is below the smallest tap ring "
                         f"{RING_MIN / 1000:g} um (licon.1 with licon.5c either side)")
    for key in ("inner_w_nm", "inner_h_nm"):
        if p[key] < INNER_MIN:
            raise P.ParamError(f"{key[:-3]}_um = {p[key] / 1000:g} is below "
                             f"{INNER_MIN / 1000:g} um")


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def uncovered(rect, covers):
    """The pieces of `rect` that no rectangle of `covers` overlaps."""
    pieces = [rect]
    for c in covers:
        rest = []
        for p in pieces:
            if not overlaps(p, c):
                rest.append(p)
                continue
            xa, xb = max(p.x0, c.x0), min(p.x1, c.x1)
            if p.x0 < c.x0:
                rest.append(Rect(p.x0, p.y0, c.x0, p.y1))
            if c.x1 < p.x1:
                rest.append(Rect(c.x1, p.y0, p.x1, p.y1))
            if p.y0 < c.y0:
                rest.append(Rect(xa, p.y0, xb, c.y0))
            if c.y1 < p.y1:
                rest.append(Rect(xa, c.y1, xb, p.y1))
        pieces = rest
    return pieces


def well_of(rect, wells):
    """The n-well pieces joined to those under `rect`."""
    found = [w for w in wells if overlaps(w, rect)]
    rest = [w for w in wells if w not in found]
    grew = True
    while grew:
        grew = False
        for w in list(rest):
            if any(touches(w, f) for f in found):
                found.append(w)
                rest.remove(w)
                grew = True
    return found


def check_devices(cell, kind, inner, well):
    """Refuse a ring of the wrong kind for the devices already painted inside it: an n-tap
    ring's n-well over an nfet, or a p-tap ring round a pfet whose n-well has no n-tap."""
    def where(r):
        return f"({r.x0 / 1000:g}, {r.y0 / 1000:g}) um"

    if kind == "ntap":
        for layer, r in cell.shapes:
            if layer in ("ndiff", "nfet") and overlaps(r, well):
                raise ValueError(f"an ntap ring in {cell.name} would put its n-well over the "
                                 f"{layer} at {where(r)}: an nfet row takes a ptap ring")
        return
    wells = [r for layer, r in cell.shapes if layer == "nwell"]
    taps = [r for layer, r in cell.shapes if layer == "nsd"]
    for layer, r in cell.shapes:
        if layer not in ("pdiff", "pfet") or not overlaps(r, inner):
            continue
        if uncovered(r, wells):
            raise ValueError(f"the {layer} at {where(r)} inside a ptap ring in {cell.name} has "
                             f"no n-well: a pfet row takes an ntap ring")
        if not any(overlaps(t, w) for t in taps for w in well_of(r, wells)):
            raise ValueError(f"the {layer} at {where(r)} inside a ptap ring in {cell.name} sits "
                             f"in an n-well with no n-tap: a pfet row takes an ntap ring, drawn "
                             f"before any substrate ring round it")


def draw_ring(cell, kind, inner, ring_nm):
    """Paint a tap ring ring_nm wide around `inner`; return its metal1 bottom, top, left, right.
    A ring of the wrong kind for the devices already inside it is refused."""
    tap, cont = LAYERS[kind]
    r = ring_nm
    well = inner.grown(r + R.NWELL_ENC_NTAP)
    check_devices(cell, kind, inner, well)
    x0, y0, x1, y1 = inner.x0, inner.y0, inner.x1, inner.y1
    sides = [
        Rect(x0 - r, y0 - r, x1 + r, y0),      # bottom, over the corners
        Rect(x0 - r, y1, x1 + r, y1 + r),      # top, over the corners
        Rect(x0 - r, y0, x0, y1),              # left
        Rect(x1, y0, x1 + r, y1),              # right
    ]
    e = (r - R.LICON) // 2 // 5 * 5            # contact strip inset from the ring's edges
    e = max(e, R.DIFF_ENC_LICON_1D)
    c = CORNER_INSET
    strips = [
        Rect(x0 + c, y0 - r + e, x1 - c, y0 - e),
        Rect(x0 + c, y1 + e, x1 - c, y1 + r - e),
        Rect(x0 - r + e, y0 + c, x0 - e, y1 - c),
        Rect(x1 + e, y0 + c, x1 + r - e, y1 - c),
    ]
    for s in sides:
        cell.paint(tap, s)
    for s in strips:
        cell.paint(cont, s)
    for s in sides:
        cell.paint("li", s)
    for s in strips:
        cell.paint("mcon", s)
    for s in sides:
        cell.paint("m1", s)
    if kind == "ntap":
        cell.paint("nwell", well)
    return sides


def draw(name, **values):
    """The signed-off guard ring: a ring around an inner box whose lower-left is (0, 0)."""
    p = P.parse(PARAMS, values)
    check(p)
    cell = Cell(name)
    inner = Rect(0, 0, p["inner_w_nm"], p["inner_h_nm"])
    sides = draw_ring(cell, p["kind"], inner, p["ring_nm"])
    cell.port("tap", "m1", sides[0])
    return cell
