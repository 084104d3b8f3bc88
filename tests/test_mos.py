import pytest

from nicecap.geometry import Cell
from nicecap.mos import draw_row


def test_row_without_dummies():
    c = Cell("r")
    r = draw_row(c, "n", 1000, 150, 3)
    assert len(r.sd_m1) == 4 and len(r.gates) == 3
    assert r.sources == [r.sd_m1[0], r.sd_m1[2]] and r.drains == [r.sd_m1[1], r.sd_m1[3]]
    assert r.dummy_gates == [] and r.dummy_m1 == []
    assert not any(layer == "nwell" for layer, _ in c.shapes)
    # W x L gates at one pitch
    assert all(g.h == 1000 and g.w == 150 for g in r.gates)
    pitches = {b.x0 - a.x0 for a, b in zip(r.gates, r.gates[1:])}
    assert len(pitches) == 1


@pytest.mark.parametrize("kind, fingers", [("n", 1), ("p", 2), ("n", 4)])
def test_row_with_dummies_at_both_ends(kind, fingers):
    c = Cell("r")
    r = draw_row(c, kind, 800, 180, fingers, dummies=True)
    assert len(r.dummy_gates) == 2 and len(r.dummy_m1) == 2
    left, right = r.dummy_gates
    assert left.x1 < min(g.x0 for g in r.gates) and right.x0 > max(g.x1 for g in r.gates)
    # dummies match the real gates
    allg = [left] + r.gates + [right]
    assert all(g.h == 800 and g.w == 180 and r.diff.y0 == g.y0 for g in allg)
    assert len({b.x0 - a.x0 for a, b in zip(allg, allg[1:])}) == 1
    assert r.diff.x0 < left.x0 and right.x1 < r.diff.x1
    # real strips only
    assert len(r.sd_m1) == fingers + 1
    assert r.outline.y0 < r.dummy_m1[0].y0
    assert any(layer == "nwell" for layer, _ in c.shapes) == (kind == "p")


@pytest.mark.parametrize("fingers", [1, 2])
def test_gate_pads_meet_metal1_area_and_no_more(fingers):
    # m1.6 asks 83000 nm2. A pad grown for it must stay within one contact pitch.
    c = Cell("r")
    r = draw_row(c, "n", 1000, 150, fingers, dummies=True)
    for m1 in [r.gate_m1] + r.dummy_m1:
        assert m1.w * m1.h >= 83000
    for m1 in r.dummy_m1 + ([r.gate_m1] if fingers == 1 else []):
        assert m1.w <= 400


@pytest.mark.parametrize("end", ["left", "right"])
def test_row_with_a_dummy_at_one_end(end):
    c = Cell("r")
    both = draw_row(Cell("b"), "p", 800, 150, 1, dummies=True)
    r = draw_row(c, "p", 800, 150, 1, dummies=end)
    assert len(r.dummy_gates) == 1 and len(r.dummy_m1) == 1 and len(r.sd_m1) == 2
    dummy, gate = r.dummy_gates[0], r.gates[0]
    assert (dummy.x1 < gate.x0) == (end == "left")
    assert (dummy.w, dummy.h) == (gate.w, gate.h)
    # one pitch narrower than a row with dummies at both ends
    pitch = both.gates[0].x0 - both.dummy_gates[0].x0
    assert both.diff.w - r.diff.w == pitch


@pytest.mark.parametrize("dummies", ["both", None, 2])
def test_row_refuses_an_unknown_dummy_end(dummies):
    with pytest.raises(ValueError, match="dummies must be"):
        draw_row(Cell("r"), "n", 1000, 150, 1, dummies=dummies)
