from pathlib import Path

from nicecap.geometry import Cell, Rect
from nicecap.magic import tcl_for

CASES = Path(__file__).parent / "cases"


def tiny_cell():
    c = Cell("tiny")
    c.paint("m1", Rect(0, 0, 1000, 500))          # 1 um x 0.5 um: 200 x 100 Magic units
    c.paint("via1", Rect(100, 100, 360, 360))
    c.paint("m2", Rect(-250, 100, 505, 360))
    c.port("a", "m1", Rect(0, 0, 1000, 500))
    c.port("b", "m2", Rect(-250, 100, 0, 360))
    return c


def test_tiny_cell_tcl_matches_expected():
    expected = (CASES / "tiny_cell.tcl").read_text()
    assert tcl_for(tiny_cell(), "OUT") == expected
