import pytest

from nicecap.coupling import CouplingError, between, femtofarads, junctions, over, read

NETLIST = """* net, extracted
.subckt other a b
C0 a b 9f
.ends
.subckt net a b c d
X0 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1.5e-16
C1 b a 0.05f
C2 a c 0.1f
C3 a a 3f
C4 c d 2e-16
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST)
    return path


def test_parallel_capacitors_add_and_other_cells_are_left_out(netlist):
    caps = read(netlist, "net")
    assert caps[frozenset("ab")] == pytest.approx(0.2)
    assert caps[frozenset("ac")] == pytest.approx(0.1)
    assert frozenset("a") not in caps
    assert between(caps, "a", ["b", "c"]) == pytest.approx(0.3)
    assert between(caps, "d", ["a", "b"]) == 0


def test_limit_is_passed_only_past_it(netlist):
    caps = read(netlist, "net")
    assert over(caps, ["a"], ["b"], 0.2) == {}
    assert over(caps, ["a"], ["b"], 0.199) == {"a": pytest.approx(0.2)}
    # each net judged on its own, whichever is larger
    assert over(caps, ["a", "c"], ["b", "d"], 0.19) == {"a": pytest.approx(0.2),
                                                       "c": pytest.approx(0.2)}
    assert over(caps, ["c", "a"], ["d"], 0.15) == {"c": pytest.approx(0.2)}


@pytest.mark.parametrize("text, fF", [("2e-15", 2), ("2f", 2), ("2fF", 2), ("300a", 0.3),
                                      ("0.001p", 1), ("2F", 2)])
def test_values(text, fF):
    assert femtofarads(text) == pytest.approx(fF)


@pytest.mark.parametrize("text", ["2x", "f", "2meg", "", "1..2f"])
def test_garbled_value_is_refused(text):
    with pytest.raises(CouplingError):
        femtofarads(text)


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("C2 a c 0.1f", "C2 a c"), "not a capacitor line"),
    (NETLIST.replace("C2 a c 0.1f", "C2 a c 0.1q"), "not a capacitance"),
    (NETLIST.rstrip().rsplit("\n", 1)[0], "has no .ends"),
])
def test_garbled_netlist_is_refused(tmp_path, text, words):
    path = tmp_path / "net.spice"
    path.write_text(text)
    with pytest.raises(CouplingError, match=words):
        read(path, "net")


def test_missing_netlist_or_cell_is_refused(netlist, tmp_path):
    with pytest.raises(CouplingError, match="no netlist"):
        read(tmp_path / "none.spice", "net")
    with pytest.raises(CouplingError, match="no .subckt nocell"):
        read(netlist, "nocell")


FETS = """* fets, extracted
.subckt fets a b c vdd
X0 a b c vdd sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=1.5 ps=8 w=1 l=0.15
X1 c b a vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=1 l=0.15
X2 a b c vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 a c 1f
.ends
"""


def test_junctions_add_on_each_net(tmp_path):
    path = tmp_path / "fets.spice"
    path.write_text(FETS)
    out = junctions(path, "fets")
    assert out["a"] == pytest.approx([2.0, 9.0])
    assert out["c"] == pytest.approx([2.0, 11.0])
    assert "b" not in out


@pytest.mark.parametrize("old, new", [("ad=0.5 ", ""), ("pd=3", "pd=3u"), ("ps=0 ", "ps= ")])
def test_junctions_garbled_device_is_refused(tmp_path, old, new):
    path = tmp_path / "fets.spice"
    path.write_text(FETS.replace(old, new))
    with pytest.raises(CouplingError, match="no readable"):
        junctions(path, "fets")


def test_junctions_missing_netlist_cell_or_end_is_refused(tmp_path):
    path = tmp_path / "fets.spice"
    path.write_text(FETS)
    with pytest.raises(CouplingError, match="no netlist"):
        junctions(tmp_path / "none.spice", "fets")
    with pytest.raises(CouplingError, match="no .subckt nocell"):
        junctions(path, "nocell")
    path.write_text(FETS.replace(".ends\n", ""))
    with pytest.raises(CouplingError, match="has no .ends"):
        junctions(path, "fets")
