import os
import random
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nicecap import magic
from nicecap.geometry import GRID_NM, Cell, Rect, bbox
from nicecap.intent import LAYERS
from nicecap.mos import draw_row
from nicecap.primitives.guardring import draw_ring
from nicecap.route import VIA1_W, via1, wire
from nicecap.rules import NWELL_ENC_NTAP

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
RING_NM = 500
RING_GAP = 300          # row outline to the ring's inner edge
BUS_W = 300
BUS_GAP = 200           # gate bar to the first bus, and bus to bus
CAP_UNIT = 2000
CAP_M3 = 200            # metal3 beyond the cap
CAP_GAP = 1200          # metal3 to metal3, so 1.4 um from a cap to the next metal3 (capm.11)
CAP_PITCH = CAP_UNIT + 2 * CAP_M3 + CAP_GAP

CASES = {
    # name: (row kind, ring kind, change to the ring)
    "nfet_ptap": ("n", "ptap", None),
    "nfet_ptap_gap": ("n", "ptap", "gap"),
    "nfet_ntap": ("n", "ntap", "well ring"),
    "pfet_ntap": ("p", "ntap", None),
    "pfet_ptap": ("p", "ptap", None),
}

ARRAYS = {
    # name: (columns, rows, unit left out, unit 0.5 um shorter, gap to one more unit on row 0)
    "caps": (4, 3, None, None, None),
    "caps_missing": (4, 3, (3, 0), None, None),
    "caps_short": (4, 3, None, (0, 1), None),
    "caps_square": (2, 2, None, None, None),
    "caps_one": (1, 1, None, None, None),
    "caps_and_lone": (4, 3, None, None, 5005),       # just past the array's reach
    "caps_and_near": (4, 3, None, None, 5000),       # just within it
}


def strip_via(cell, strip):
    return via1(cell, strip.x0, strip.y0 + (strip.h - VIA1_W) // 2 // GRID_NM * GRID_NM)


def ringed(name, row_kind, ring_kind, change):
    """A switch of two fingers of 1 um inside a guard ring, the ring changed as named."""
    cell = Cell(name)
    row = draw_row(cell, row_kind, 1000, 150, 2)
    # sources joined in metal2, so both fingers make one device
    wire(cell, "m2", strip_via(cell, row.sources[0]), strip_via(cell, row.sources[1]))
    inner = row.outline.grown(RING_GAP)
    # The ring is drawn apart, because draw_ring refuses the wrong kinds that some cases need.
    ring = Cell("ring")
    draw_ring(ring, ring_kind, inner, RING_NM)
    x = (inner.x0 + inner.x1) // 2 // GRID_NM * GRID_NM
    for layer, r in ring.shapes:
        # a 5 nm cut through the top side
        if change == "gap" and r.y0 >= inner.y1 and r.x0 < x < r.x1:
            cell.paint(layer, Rect(r.x0, r.y0, x, r.y1))
            cell.paint(layer, Rect(x + GRID_NM, r.y0, r.x1, r.y1))
        # Magic turns ndiff under n-well into pdiff, so the well stays under the ring only
        elif change == "well ring" and layer == "nwell":
            hole = inner.grown(-NWELL_ENC_NTAP)
            cell.paint(layer, Rect(r.x0, r.y0, r.x1, hole.y0))
            cell.paint(layer, Rect(r.x0, hole.y1, r.x1, r.y1))
            cell.paint(layer, Rect(r.x0, hole.y0, hole.x0, hole.y1))
            cell.paint(layer, Rect(hole.x1, hole.y0, r.x1, hole.y1))
        else:
            cell.paint(layer, r)
    return cell


def matched(name):
    """Two nfets of two fingers each, A B B A, with a dummy gate at each end, in a p-tap ring."""
    cell = Cell(name)
    row = draw_row(cell, "n", 1000, 150, 4, dummies=True)
    strips = row.sd_m1
    vias = [strip_via(cell, strip) for strip in strips]

    # metal2 buses: sources on strips 1 and 3, the drain of A on 0 and 4, of B on 2
    y = row.gate_m1.y1 + BUS_GAP
    source = Rect(strips[1].x0, y, strips[3].x1, y + BUS_W)
    y = source.y1 + BUS_GAP
    drain = Rect(strips[0].x0, y, strips[4].x1, y + BUS_W)
    for bus, ends in ((source, (1, 3)), (drain, (0, 4))):
        cell.paint("m2", bus)
        for i in ends:
            wire(cell, "m2", vias[i], Rect(vias[i].x0, bus.y0, vias[i].x1, bus.y1))

    # dummy gate pads down to the ring
    inner = bbox(r for layer, r in cell.shapes).grown(RING_GAP)
    bottom = draw_ring(cell, "ptap", inner, RING_NM)[0]
    for pad in row.dummy_m1:
        wire(cell, "m1", pad, Rect(pad.x0, bottom.y0, pad.x1, bottom.y1))
    return cell


def capacitors(name, columns, rows, missing, short, gap):
    """MIM units of 2 um on a regular pitch, one left out and one shorter as named, and one
    more `gap` right of row 0."""
    cell = Cell(name)
    caps = []
    for row in range(rows):
        for column in range(columns):
            if (column, row) == missing:
                continue
            x, y = column * CAP_PITCH, row * CAP_PITCH
            cap = Rect(x, y, x + CAP_UNIT, y + CAP_UNIT)
            # shortened about its centre, so it stays on the grid
            if (column, row) == short:
                cap = cap.grown(0, -250)
            caps.append(cap)
    if gap is not None:
        x = (columns - 1) * CAP_PITCH + CAP_UNIT + gap
        caps.append(Rect(x, 0, x + CAP_UNIT, CAP_UNIT))
    for cap in caps:
        cell.paint("m3", cap.grown(CAP_M3))
        cell.paint("mimcap", cap)
        contact = cell.paint("mimcc", cap.grown(-200))
        cell.paint("m4", contact.grown(100))
    return cell


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("intent")
    for name, (row_kind, ring_kind, change) in CASES.items():
        magic.build(ringed(name, row_kind, ring_kind, change), out)
    magic.build(matched("matched"), out)
    for name, shape in ARRAYS.items():
        magic.build(capacitors(name, *shape), out)
    return out


def intent(*paths):
    p = subprocess.run([PYTHON, "-m", "nicecap.intent", *map(str, paths)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


def test_magic_writes_the_layers_the_rule_reads(built):
    deep = Cell("deep")
    deep.paint("dnwell", Rect(0, 0, 4000, 4000))
    deep.paint("nwell", Rect(-400, -400, 4400, 4400))
    deep.paint("via2", Rect(1000, 1000, 1400, 1400))
    magic.build(deep, built)
    written = set()
    for name in ("pfet_ntap", "deep", "caps"):
        layout = db.Layout()
        layout.read(str(built / f"{name}.gds"))
        assert [c.name for c in layout.top_cells()] == [name]
        written |= {(i.layer, i.datatype) for i in layout.layer_infos()}
    assert set(LAYERS.values()) <= written


@pytest.mark.parametrize("name, rc, words", [
    ("nfet_ptap", 0, "intent nfet_ptap: pass"),
    ("nfet_ptap_gap", 1, "nfet gate at (0.360, 0.500) um is not inside a closed p-tap ring"),
    ("nfet_ntap", 1, "nfet gate at (0.360, 0.500) um is not inside a closed p-tap ring"),
    ("pfet_ntap", 0, "intent pfet_ntap: pass"),
    ("pfet_ptap", 1, "pfet gate at (0.360, 0.500) um is not inside a closed n-tap ring"),
])
def test_guard_ring(built, name, rc, words):
    code, out = intent(built / f"{name}.gds")
    assert code == rc, out
    assert words in out
    if rc:
        assert f"intent {name}: guard ring: " in out and f"intent {name}: FAIL (2)" in out


def isolated(built, name):
    """The ringed nfet over deep n-well with an n-well ring at its edge: (layout, top, box)."""
    layout = db.Layout()
    layout.read(str(built / "nfet_ptap.gds"))
    top = layout.top_cell()
    top.name = name
    box = top.bbox().enlarged(2000, 2000)
    top.shapes(layout.layer(64, 18)).insert(box)
    top.shapes(layout.layer(64, 20)).insert(db.Region(box) - db.Region(box.enlarged(-1000, -1000)))
    return layout, top, box


def test_isolated_pwell_counts_as_outside_nwell(built, tmp_path):
    layout, _, _ = isolated(built, "nfet_isolated")
    layout.write(str(tmp_path / "nfet_isolated.gds"))
    code, out = intent(tmp_path / "nfet_isolated.gds")
    assert code == 0 and "intent nfet_isolated: pass" in out, out


def test_substrate_ring_does_not_tap_an_isolated_pwell(built, tmp_path):
    # the ring moved out of the deep n-well into the substrate
    layout, top, box = isolated(built, "nfet_outer_ring")
    top.shapes(layout.layer(*LAYERS["tap"])).clear()
    ring = db.Region(box.enlarged(1000, 1000)) - db.Region(box.enlarged(500, 500))
    top.shapes(layout.layer(*LAYERS["tap"])).insert(ring)
    top.shapes(layout.layer(*LAYERS["psdm"])).insert(ring)
    layout.write(str(tmp_path / "nfet_outer_ring.gds"))
    code, out = intent(tmp_path / "nfet_outer_ring.gds")
    assert code == 1, out
    assert "is not inside a closed p-tap ring in its isolated p-well" in out


@pytest.mark.parametrize("order", [("nfet_ptap", "nfet_ntap"), ("nfet_ntap", "nfet_ptap")])
def test_one_failing_cell_fails_the_run(built, order):
    code, out = intent(*(built / f"{name}.gds" for name in order))
    assert code == 1, out
    assert "intent nfet_ntap: FAIL (2)" in out and "intent nfet_ptap: pass" in out


def test_matched_row_with_dummies_passes(built):
    code, out = intent(built / "matched.gds")
    assert code == 0 and "intent matched: pass" in out, out


@pytest.mark.parametrize("end", ["left", "right"])
def test_matched_row_without_a_dummy_fails(built, tmp_path, end):
    # the poly of the end gate taken out
    layout = db.Layout()
    layout.read(str(built / "matched.gds"))
    top = layout.top_cell()
    top.name = f"matched_{end}"
    poly = layout.layer(*LAYERS["poly"])
    region = db.Region(top.begin_shapes_rec(poly))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    gates = sorted((region & diff).each(), key=lambda gate: gate.bbox().left)
    gate = gates[0] if end == "left" else gates[-1]
    kept = region - region.interacting(db.Region(gate))
    top.shapes(poly).clear()
    top.shapes(poly).insert(kept)
    layout.write(str(tmp_path / f"matched_{end}.gds"))
    code, out = intent(tmp_path / f"matched_{end}.gds")
    assert code == 1, out
    assert (f"intent matched_{end}: dummy gates: row at (0.000, 0.000) um has no dummy gate "
            f"at its {end} end") in out and f"intent matched_{end}: FAIL (1)" in out, out


def test_one_device_needs_no_dummies(built, tmp_path):
    code, out = intent(built / "nfet_ptap.gds")
    assert code == 0 and "intent nfet_ptap: pass" in out, out

    # with the sources apart the two fingers are two devices
    layout = db.Layout()
    layout.read(str(built / "nfet_ptap.gds"))
    top = layout.top_cell()
    top.name = "nfet_apart"
    top.shapes(layout.layer(*LAYERS["met2"])).clear()
    layout.write(str(tmp_path / "nfet_apart.gds"))
    code, out = intent(tmp_path / "nfet_apart.gds")
    assert code == 1, out
    for end in ("left", "right"):
        assert f"row at (0.000, 0.000) um has no dummy gate at its {end} end" in out, out


@pytest.mark.parametrize("name, words, count", [
    ("caps", "intent caps: pass", 0),
    ("caps_missing", "dummy units: no unit at column 3, row 0 ((11.800, 1.000) um)", 1),
    ("caps_short", "dummy units: unit at (1.000, 4.600) um is 2.000 x 1.500 um, "
                   "not 2.000 x 2.000 um", 1),
    ("caps_square", "dummy units: the array of 2 x 2 units has no ring of dummies", 1),
    ("caps_one", "intent caps_one: pass", 0),
    ("caps_and_lone", "intent caps_and_lone: pass", 0),
    ("caps_and_near", "dummy units: no unit at column 4, row 1 ((18.800, 4.600) um)", 2),
    ("nfet_ptap", "intent nfet_ptap: pass", 0),
])
def test_dummy_units(built, name, words, count):
    code, out = intent(built / f"{name}.gds")
    assert words in out, out
    if count == 0:
        assert code == 0, out
    else:
        assert code == 1 and f"intent {name}: FAIL ({count})" in out, out


@pytest.mark.parametrize("name, note", [
    ("caps_one", "intent caps_one: dummy units: note: a lone unit of 2.000 x 2.000 um at "
                 "(1.000, 1.000) um is no array"),
    ("caps_and_lone", "intent caps_and_lone: dummy units: note: a lone unit of 2.000 x 2.000 um "
                      "at (18.805, 1.000) um is no array"),
])
def test_a_lone_unit_is_named_not_passed_over(built, name, note):
    code, out = intent(built / f"{name}.gds")
    assert code == 0 and note in out, out
    assert out.count("note:") == 1, out


def test_unreadable_files_are_errors(built, tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    half = tmp_path / "half.gds"
    whole = (built / "nfet_ptap.gds").read_bytes()
    half.write_bytes(whole[:len(whole) // 2])
    # no top cell, and two
    none, two = tmp_path / "none.gds", tmp_path / "two.gds"
    db.Layout().write(str(none))
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(two))
    for path in (tmp_path / "missing.gds", empty, garbled, half, none, two):
        code, out = intent(path)
        assert code == 2, (path, out)
    code, out = intent(built / "nfet_ptap.gds", tmp_path / "missing.gds")
    assert code == 2 and "intent nfet_ptap: pass" in out, out


def test_signed_off_cells_pass():
    """Needs `make build`; make brings build/mag/CELL.gds up to date first."""
    p = subprocess.run(["make", "--no-print-directory", "check-intent"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
