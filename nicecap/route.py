"""Straps and vias between metal1 and metal2; architecture section 4 (route.py)."""
from . import rules as R
from .geometry import Rect

# One via1 as Magic draws it (cut plus the metal1 enclosure of via.4a), square.
VIA1_W = R.VIA1_DRAWN
# Metal1 and metal2 run this far beyond Magic's via1 on two opposite sides (via.5a, m2.5).
VIA1_EXT = R.VIA1_EXTRA_1D


def via1(cell, x0, y0, vertical=True):
    """A via1 with lower-left corner (x0, y0), and metal1 and metal2 pads that run
    VIA1_EXT beyond it upright (vertical=True) or sideways. Returns the via's Rect."""
    v = Rect(x0, y0, x0 + VIA1_W, y0 + VIA1_W)
    pad = v.grown(0, VIA1_EXT) if vertical else v.grown(VIA1_EXT, 0)
    cell.paint("m1", pad)
    cell.paint("m2", pad)
    cell.paint("via1", v)
    return v


def wire(cell, layer, a, b):
    """Paint the bounding box of two rectangles on `layer`: a straight strap between them
    when they share a row or a column."""
    r = a.union(b)
    cell.paint(layer, r)
    return r
