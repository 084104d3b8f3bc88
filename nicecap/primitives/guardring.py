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


def draw_ring(cell, kind, inner, ring_nm):
    """Paint a tap ring ring_nm wide around `inner`; return its metal1 bottom, top, left, right."""
    tap, cont = LAYERS[kind]
    r = ring_nm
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
        cell.paint("nwell", inner.grown(r + R.NWELL_ENC_NTAP))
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
