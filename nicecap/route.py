from . import rules as R
from .geometry import Rect

VIA1_W = R.VIA1_DRAWN           # square, cut plus via.4a enclosure
VIA1_EXT = R.VIA1_EXTRA_1D      # metal beyond the via1 on two opposite sides (via.5a, m2.5)


def via1(cell, x0, y0, vertical=True):
    """Paint a via1 at (x0, y0) with metal1 and metal2 pads upright or sideways; return the via."""
    v = Rect(x0, y0, x0 + VIA1_W, y0 + VIA1_W)
    pad = v.grown(0, VIA1_EXT) if vertical else v.grown(VIA1_EXT, 0)
    cell.paint("m1", pad)
    cell.paint("m2", pad)
    cell.paint("via1", v)
    return v


def wire(cell, layer, a, b):
    """Paint the bounding box of `a` and `b` on `layer`, a strap if they share a row or column."""
    r = a.union(b)
    cell.paint(layer, r)
    return r
