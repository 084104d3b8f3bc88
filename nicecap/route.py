from . import rules as R
from .geometry import Rect

VIA1_W = R.VIA1_DRAWN           # square, cut plus via.4a enclosure
VIA1_EXT = R.VIA1_EXTRA_1D      # metal beyond the via1 on two opposite sides (via.5a, m2.5)
VIA2_W = R.VIA2_DRAWN           # square, cut plus via2.4 enclosure
VIA2_EXT = R.VIA2_M2_ENC_1D - R.VIA2_M2_ENC   # metal2 beyond the via2 on two opposite sides
VIA2_M3 = R.VIA2_M3_ENC - R.VIA2_M2_ENC       # metal3 beyond the via2 all round


def via1(cell, x0, y0, vertical=True):
    """Paint a via1 at (x0, y0) with metal1 and metal2 pads upright or sideways; return the via."""
    v = Rect(x0, y0, x0 + VIA1_W, y0 + VIA1_W)
    pad = v.grown(0, VIA1_EXT) if vertical else v.grown(VIA1_EXT, 0)
    cell.paint("m1", pad)
    cell.paint("m2", pad)
    cell.paint("via1", v)
    return v


def via2(cell, x0, y0, vertical=True):
    """Paint a via2 at (x0, y0), its metal2 pad upright or sideways and its metal3 pad; return the via."""
    v = Rect(x0, y0, x0 + VIA2_W, y0 + VIA2_W)
    cell.paint("m2", v.grown(0, VIA2_EXT) if vertical else v.grown(VIA2_EXT, 0))
    cell.paint("m3", v.grown(VIA2_M3))
    cell.paint("via2", v)
    return v


def wire(cell, layer, a, b):
    """Paint the bounding box of `a` and `b` on `layer`, a strap if they share a row or column."""
    r = a.union(b)
    cell.paint(layer, r)
    return r
