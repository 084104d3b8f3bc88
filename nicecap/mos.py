from dataclasses import dataclass

from . import rules as R
from .geometry import Rect, bbox, snap_down, snap_up

KINDS = {
    # kind: (diffusion, gate, diffusion contact)
    "n": ("ndiff", "nfet", "ndc"),
    "p": ("pdiff", "pfet", "pdc"),
}

# derived sizes (nm)
SD_M1_W = R.VIA1_DRAWN          # a source/drain metal1 strip is wide enough to land a via1
GATE_BAR_GAP = R.PLICON_PDIFF_SPACE   # diffusion edge to the gate bar's poly contacts
PAD_W = R.LICON + 2 * R.POLY_ENC_LICON  # a gate's own contact pad, without a gate bar


def pads_fit(l_nm):
    """Whether gates of length l_nm, each with its own contact pad, keep poly.2 between the pads."""
    return R.LICON + 2 * R.LICON_GATE_SPACE + l_nm - max(l_nm, PAD_W) >= R.POLY_SPACE


# dummies: (dummy at the left end, at the right end)
DUMMY_ENDS = {False: (0, 0), True: (1, 1), "left": (1, 0), "right": (0, 1)}
PADDED_L_MIN = next(l for l in range(R.MOS_L_MIN, PAD_W + 5, 5) if pads_fit(l))


@dataclass
class MosRow:
    """Where a drawn row put its terminals, for the router."""
    kind: str
    w_nm: int
    l_nm: int
    fingers: int
    diff: Rect                  # the whole diffusion
    sd_m1: list                 # metal1 strip on each source/drain, left to right
    gates: list                 # each gate's poly over the diffusion
    gate_m1: Rect               # metal1 over the gate bar
    outline: Rect               # everything the row painted but its n-well
    dummy_gates: list           # the dummies' poly over the diffusion (none without)
    dummy_m1: list              # the dummies' gate pads in metal1, left then right
    gate_pads: list = None      # each gate's own metal1 pad, when gates are not barred

    @property
    def sources(self):
        """The even strips (0, 2, ...) of the real fingers: one terminal of every finger."""
        return self.sd_m1[0::2]

    @property
    def drains(self):
        """The odd strips (1, 3, ...): the other terminal."""
        return self.sd_m1[1::2]


def check_size(kind, w_nm, l_nm, fingers):
    """Refuse a row the kit cannot draw, with a message naming the limit."""
    if kind not in KINDS:
        raise ValueError(f"MOS kind must be 'n' or 'p', not {kind!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
    if w_nm < R.MOS_W_MIN:
        raise ValueError(f"finger width {w_nm / 1000:g} um is below the kit minimum "
                         f"{R.MOS_W_MIN / 1000:g} um")
    if l_nm < R.MOS_L_MIN:
        raise ValueError(f"gate length {l_nm / 1000:g} um is below the kit minimum "
                         f"{R.MOS_L_MIN / 1000:g} um (poly.1a)")


def draw_row(cell, kind, w_nm, l_nm, fingers, x0=0, y0=0, dummies=False, gate_bar=True):
    """Paint `fingers` upright gates, diffusion lower-left at (x0, y0); return the MosRow.

    With dummies, one more gate at each end has its two sides strapped in metal1 and its
    gate brought to a metal1 pad below the row. The caller must tie that pad off. Dummies
    of "left" or "right" put the dummy at that end only."""
    check_size(kind, w_nm, l_nm, fingers)
    if dummies not in DUMMY_ENDS:
        raise ValueError(f"dummies must be True, False, 'left' or 'right', not {dummies!r}")
    left, right = DUMMY_ENDS[dummies]
    diff_layer, gate_layer, cont_layer = KINDS[kind]
    first_shape = len(cell.shapes)

    gap = R.LICON_GATE_SPACE                      # contact to gate, licon.11
    end = R.DIFF_ENC_LICON_1D                     # diffusion beyond the outer contacts
    pitch = R.LICON + 2 * gap + l_nm              # contact to contact
    assert R.LICON + 2 * gap >= R.DIFF_EXT_GATE      # poly.7 between gates
    assert gap + R.LICON + end >= R.DIFF_EXT_GATE    # poly.7 at the row ends

    if not gate_bar and not pads_fit(l_nm):
        raise ValueError(f"gate length {l_nm / 1000:g} um is too short for a contact on "
                         f"every gate (poly.2 between the pads)")

    slots = fingers + left + right                # gates, dummies included
    cx = [x0 + end + i * pitch for i in range(slots + 1)]   # contact left edges
    diff = Rect(x0, y0, cx[-1] + R.LICON + end, y0 + w_nm)
    cell.paint(diff_layer, diff)

    # source/drain contacts up to metal1
    strips = []
    cy0, cy1 = y0 + R.DIFF_ENC_LICON_1D, y0 + w_nm - R.DIFF_ENC_LICON_1D
    for c in cx:
        cell.paint(cont_layer, Rect(c, cy0, c + R.LICON, cy1))
        cell.paint("li", Rect(c, cy0 - R.LI_ENC_LICON_1D, c + R.LICON, cy1 + R.LI_ENC_LICON_1D))
        cell.paint("mcon", Rect(c, cy0, c + R.MCON, cy1))
        side = (SD_M1_W - R.MCON) // 2
        m1 = Rect(c - side, cy0 - R.M1_ENC_MCON_1D, c + R.MCON + side, cy1 + R.M1_ENC_MCON_1D)
        cell.paint("m1", m1)
        strips.append(m1)

    # gates and end caps
    pc0 = y0 + w_nm + GATE_BAR_GAP                # poly contacts' lower edge
    bar_y0, bar_y1 = pc0 - R.POLY_ENC_LICON_1D, pc0 + R.LICON + R.POLY_ENC_LICON_1D
    gates, dummy_gates = [], []
    for i in range(slots):
        gx = cx[i] + R.LICON + gap
        g = Rect(gx, y0, gx + l_nm, y0 + w_nm)
        cell.paint(gate_layer, g)
        if (left and i == 0) or (right and i == slots - 1):
            dummy_gates.append(g)
            cell.paint("poly", Rect(gx, y0 + w_nm, gx + l_nm, y0 + w_nm + R.POLY_EXT_GATE))
        else:
            gates.append(g)
            cell.paint("poly", Rect(gx, y0 - R.POLY_EXT_GATE, gx + l_nm, y0))
            cell.paint("poly", Rect(gx, y0 + w_nm, gx + l_nm, bar_y0))

    # gate bar
    gate_m1, gate_pads = None, None
    if gate_bar:
        mid0 = gates[0].x0 + l_nm // 2
        mid1 = gates[-1].x0 + l_nm // 2
        pcx0 = snap_down(mid0 - R.LICON // 2)
        pcx1 = pcx0 + (mid1 - mid0) + R.LICON
        pc = Rect(pcx0, pc0, pcx1, pc0 + R.LICON)
        bar = Rect(pc.x0 - R.POLY_ENC_LICON, bar_y0, pc.x1 + R.POLY_ENC_LICON, bar_y1)
        gate_m1 = _poly_contact(cell, pc, bar)
    else:
        gate_pads = [_gate_contact(cell, g, pc0) for g in gates]

    # dummy gate pads and straps
    dummy_m1 = []
    ends = [(0, 1)] * left + [(slots, slots - 1)] * right
    for g, (far, near) in zip(dummy_gates, ends):
        mid = g.x0 + l_nm // 2
        dx0 = snap_down(mid - R.LICON // 2)
        dpc = Rect(dx0, y0 - GATE_BAR_GAP - R.LICON, dx0 + R.LICON, y0 - GATE_BAR_GAP)
        dpad = Rect(dpc.x0 - R.POLY_ENC_LICON, dpc.y0 - R.POLY_ENC_LICON_1D,
                    dpc.x1 + R.POLY_ENC_LICON, dpc.y1 + R.POLY_ENC_LICON_1D)
        cell.paint("poly", Rect(g.x0, dpad.y1, g.x1, y0))
        dummy_m1.append(_poly_contact(cell, dpc, dpad))
        a, b = strips[far], strips[near]
        cell.paint("m1", Rect(min(a.x0, b.x0), a.y0, max(a.x1, b.x1), a.y0 + SD_M1_W))

    if kind == "p":
        cell.paint("nwell", diff.grown(R.NWELL_ENC_PDIFF))

    outline = bbox(r for layer, r in cell.shapes[first_shape:] if layer != "nwell")
    real = strips[left:len(strips) - right]
    return MosRow(kind, w_nm, l_nm, fingers, diff, real, gates, gate_m1, outline,
                  dummy_gates, dummy_m1, gate_pads)


def _gate_contact(cell, gate, pc0):
    """A contact on one gate, its lower edge at pc0; return the metal1 pad (not yet at m1.6)."""
    mid = gate.x0 + gate.w // 2
    x0 = snap_down(mid - R.LICON // 2)
    pc = Rect(x0, pc0, x0 + R.LICON, pc0 + R.LICON)
    cell.paint("poly", Rect(min(gate.x0, pc.x0 - R.POLY_ENC_LICON), pc.y0 - R.POLY_ENC_LICON_1D,
                            max(gate.x1, pc.x1 + R.POLY_ENC_LICON), pc.y1 + R.POLY_ENC_LICON_1D))
    cell.paint("pc", pc)
    cell.paint("li", pc.grown(0, R.LI_ENC_LICON_1D))
    cell.paint("mcon", pc)
    m1 = pc.grown(R.M1_ENC_MCON, R.M1_ENC_MCON_1D)
    cell.paint("m1", m1)
    return m1


def _poly_contact(cell, pc, poly):
    """Poly contact `pc` in `poly`, li and metal1 over it (li.5, m1.5 sideways); return m1."""
    cell.paint("poly", poly)
    cell.paint("pc", pc)
    cell.paint("li", Rect(pc.x0 - R.LI_ENC_LICON_1D, pc.y0, pc.x1 + R.LI_ENC_LICON_1D, pc.y1))
    cell.paint("mcon", pc)
    m1 = Rect(pc.x0 - R.M1_ENC_MCON_1D, pc.y0 - R.M1_ENC_MCON,
              pc.x1 + R.M1_ENC_MCON_1D, pc.y1 + R.M1_ENC_MCON)
    short = -(-R.M1_AREA_NM2 // m1.h) - m1.w       # width missing for m1.6, if any
    if short > 0:
        grow = snap_up(-(-short // 2))
        m1 = m1.grown(grow, 0)
    cell.paint("m1", m1)
    return m1
