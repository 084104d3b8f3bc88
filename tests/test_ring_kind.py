import pytest

from nicecap.geometry import Cell, Rect
from nicecap.mos import draw_row
from nicecap.primitives import BY_NAME
from nicecap.primitives.guardring import draw_ring, uncovered


def row(kind):
    cell = Cell("r")
    r = draw_row(cell, kind, 1000, 150, 2)
    return cell, r.outline.grown(300)


def test_ntap_ring_round_an_nfet_row_is_refused():
    cell, inner = row("n")
    with pytest.raises(ValueError, match="n-well over the ndiff .* an nfet row takes a ptap ring"):
        draw_ring(cell, "ntap", inner, 500)


def test_ptap_ring_round_a_pfet_row_is_refused():
    # the row's own n-well has no tap
    cell, inner = row("p")
    with pytest.raises(ValueError, match="n-well with no n-tap: a pfet row takes an ntap ring"):
        draw_ring(cell, "ptap", inner, 500)


def test_ptap_ring_round_bare_pdiff_is_refused():
    cell = Cell("r")
    cell.paint("pdiff", Rect(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="pdiff at \\(0, 0\\) um inside a ptap ring in r has no n-well"):
        draw_ring(cell, "ptap", Rect(-300, -300, 1300, 1300), 500)


def test_ntap_well_reaching_a_neighbouring_nfet_is_refused():
    # the nfet is outside the ring, 5 nm under the n-well's margin (500 + 180 nm), then clear
    cell = Cell("r")
    diff = draw_row(cell, "n", 1000, 150, 2).diff
    beside = Rect(diff.x1 + 675, diff.y0, diff.x1 + 2675, diff.y1)
    with pytest.raises(ValueError, match="ndiff"):
        draw_ring(cell, "ntap", beside, 500)
    draw_ring(cell, "ntap", beside.moved(5, 0), 500)


@pytest.mark.parametrize("kind, ring", [("n", "ptap"), ("p", "ntap")])
def test_ring_of_the_right_kind_is_drawn(kind, ring):
    cell, inner = row(kind)
    draw_ring(cell, ring, inner, 500)


def test_substrate_ring_round_a_tapped_pfet_well_is_drawn():
    cell, inner = row("p")
    draw_ring(cell, "ntap", inner, 500)
    draw_ring(cell, "ptap", inner.grown(500 + 180 + 300), 500)


@pytest.mark.parametrize("prim", sorted(BY_NAME))
def test_every_primitive_still_draws(prim):
    assert BY_NAME[prim].draw("x").shapes


def test_uncovered_pieces():
    r = Rect(0, 0, 100, 100)
    assert uncovered(r, [Rect(-10, -10, 110, 110)]) == []
    assert uncovered(r, [Rect(0, 0, 100, 50), Rect(0, 50, 40, 100), Rect(40, 50, 100, 100)]) == []
    left = uncovered(r, [Rect(20, -10, 110, 110)])
    assert left == [Rect(0, 0, 20, 100)]
    hole = uncovered(r, [Rect(40, 40, 60, 60)])
    assert sum(p.w * p.h for p in hole) == 100 * 100 - 20 * 20
