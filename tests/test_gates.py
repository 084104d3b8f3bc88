import collections
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from nicecap import magic
from nicecap.__main__ import main
from nicecap.blocks import BY_NAME, gates
from nicecap.geometry import Cell, Rect, nm
from nicecap.primitives.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
NAMES = sorted(gates.CELLS)


def drawn(name, path=None):
    return gates.CELLS[name].draw(name, path or XSCHEM / f"{name}.sch")


def netlist(name):
    """(ports, {device: (kind, W nm, L nm, nf)}) of xschem's netlist (make build writes it)."""
    text = (ROOT / f"build/spice/{name}.spice").read_text()
    head = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    devices = {}
    for m in re.finditer(r"^X(M\w+) .* sky130_fd_pr__(n|p)fet_01v8 (.*)$", text, re.M):
        values = dict(re.findall(r"(\w+)=(\S+)", m.group(3)))
        devices[m.group(1)] = (m.group(2), nm(values["W"]), nm(values["L"]), int(values["nf"]))
    return head.group(1).split(), devices


def edited(tmp_path, name, old, new):
    text = (XSCHEM / f"{name}.sch").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / f"{name}.sch"
    path.write_text(text.replace(old, new))
    return path


# VIEWS

@pytest.mark.parametrize("name", NAMES)
def test_ports_match_symbol_schematic_netlist_and_layout(name):
    gate = gates.CELLS[name]
    symbol = re.findall(r"^B 5 .*\{name=(\w+) ", (XSCHEM / f"{name}.sym").read_text(), re.M)
    pins = re.findall(r"^C \{devices/(?:ipin|opin|iopin)\.sym\} .*lab=(\w+)\}",
                      (XSCHEM / f"{name}.sch").read_text(), re.M)
    labels = sorted((lb for lb in drawn(name).labels if lb.port), key=lambda lb: lb.port)
    assert symbol == gate.PORTS
    assert pins == gate.PORTS
    assert netlist(name)[0] == gate.PORTS
    assert [lb.text for lb in labels] == gate.PORTS
    assert all(lb.layer in ("m1", "m2") for lb in labels)


@pytest.mark.parametrize("name", NAMES)
def test_sizes_are_those_xschem_netlists(name):
    read = gates.CELLS[name].sizes(XSCHEM / f"{name}.sch")
    _, devices = netlist(name)
    assert set(read) == set(devices)
    for device, (kind, w, l, nf) in devices.items():
        assert (read[device]["kind"], read[device]["w_nm"], read[device]["l_nm"],
                read[device]["nf"]) == (f"{kind}fet", w, l, nf), device


@pytest.mark.parametrize("name", NAMES)
def test_layout_draws_every_finger_of_the_schematic(name):
    _, devices = netlist(name)
    want = collections.Counter()
    for kind, w, l, nf in devices.values():
        want[(f"{kind}fet", w // nf, l)] += nf
    got = collections.Counter((layer, r.h, r.w) for layer, r in drawn(name).shapes
                              if layer in ("nfet", "pfet"))
    assert got == want


def test_layout_follows_the_schematic(tmp_path):
    text = (XSCHEM / "inv4.sch").read_text()
    for old, new in (("name=MN\nL=0.15\nW=1.68\nnf=4", "name=MN\nL=0.15\nW=1.5\nnf=3"),
                     ("name=MP\nL=0.15\nW=3.36\nnf=4", "name=MP\nL=0.15\nW=2.1\nnf=3")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "inv4.sch"
    path.write_text(text)
    cell = drawn("inv4", path)
    assert sorted((layer, r.h) for layer, r in cell.shapes if layer in ("nfet", "pfet")) == \
        [("nfet", 500)] * 3 + [("pfet", 700)] * 3


def test_cells_share_height_and_rails():
    for name in NAMES:
        cell = drawn(name)
        box = Rect(min(r.x0 for _, r in cell.shapes), min(r.y0 for _, r in cell.shapes),
                   max(r.x1 for _, r in cell.shapes), max(r.y1 for _, r in cell.shapes))
        assert (box.x0, box.y0, box.y1) == (0, 0, gates.HEIGHT), name
        rails = {lb.text: lb.rect for lb in cell.labels if lb.text in ("vdd", "vss")}
        assert rails["vss"] == Rect(0, 0, box.x1, gates.RAIL), name
        assert rails["vdd"] == Rect(0, gates.HEIGHT - gates.RAIL, box.x1, gates.HEIGHT), name
        # a tap strip of each type
        layers = {layer for layer, _ in cell.shapes}
        assert {"psd", "psc", "nsd", "nsc"} <= layers, name


def test_every_gate_is_signed_off_and_drawn_from_its_schematic():
    listed = set()
    for path in (ROOT / "signoff").glob("*.toml"):
        if not path.name.endswith(".limits.toml"):
            listed |= set(tomllib.loads(path.read_text()).get("library", {}).get("cells", []))
    for name in NAMES:
        assert name in listed and BY_NAME[name] is gates.CELLS[name]
        assert (XSCHEM / f"{name}.sch").is_file() and (XSCHEM / f"{name}.sym").is_file()


# REFUSALS

@pytest.mark.parametrize("name, old, new, words", [
    ("inv1", "name=MN\nL=0.15\nW=0.42\nnf=1", "name=MN\nL=0.15\nW=0.42\nnf=0",
     "MN nf = 0 must be 1 or more"),
    ("inv1", "name=MP\nL=0.15\nW=0.84", "name=MP\nL=0.15\nW=0.415",
     "MN/MP pfet: finger width 0.415 um is below the kit minimum 0.42 um"),
    ("inv1", "name=MN\nL=0.15\nW=0.42", "name=MN\nL=0.15\nW=0.4225", "MN W = 0.4225"),
    ("inv1", "name=MN\nL=0.15\nW=0.42", "name=MN\nL=0.15\nW=abc", "MN W = abc"),
    ("inv1", "name=MN\nL=0.15", "name=MN\nL=0.145",
     "MN and MP share a column, so they need one L"),
    ("inv4", "name=MN\nL=0.15\nW=1.68\nnf=4", "name=MN\nL=0.15\nW=0.84\nnf=2",
     "MN has nf=2 and MP nf=4"),
    ("nand2", "name=MNA\nL=0.15\nW=0.64", "name=MNA\nL=0.15\nW=0.655",
     "MNA/MPA nfet finger of 0.655 um is wider than the cell frame's 0.65 um"),
    ("nor2", "name=MPB\nL=0.15\nW=1.26", "name=MPB\nL=0.15\nW=1.265",
     "MNB/MPB pfet finger of 1.265 um is wider than the cell frame's 1.26 um"),
    ("nor2", "name=MNA\nL=0.15\nW=0.42\nnf=1", "name=MNA\nL=0.15\nW=0.84\nnf=2",
     "MNA has nf=2 and MPA nf=1"),
    ("dffr", "name=MIN1\nL=0.15\nW=0.42\nnf=1\nmult=1", "name=MIN1\nL=0.15\nW=0.42\nnf=1\nmult=2",
     "MIN1 has a multiplier of 2"),
    ("dffr", "name=MTP2\n", "name=MTP3\n", "places MTP3, which the layout does not draw"),
    ("dffr", "C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MTP2",
     "C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MTP2", "MTP2 is a nfet"),
    ("nand2", "C {devices/opin.sym}", "C {tgate.sym} 0 0 0 0 {name=x9}\nC {devices/opin.sym}",
     "places x9, which the layout does not draw"),
])
def test_bad_schematic_is_refused_by_name(tmp_path, capsys, name, old, new, words):
    path = edited(tmp_path, name, old, new)
    with pytest.raises(ParamError, match=re.escape(words)):
        drawn(name, path)
    out = tmp_path / "out"
    assert main(["sch", str(path), "--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_missing_device_is_refused(tmp_path):
    text = (XSCHEM / "dffr.sch").read_text()
    start = re.search(r"^C \{sky130_fd_pr/nfet_01v8.sym\} [-\d ]+\{name=MFN2$", text, re.M).start()
    path = tmp_path / "dffr.sch"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    with pytest.raises(ParamError, match="has no MFN2"):
        drawn("dffr", path)
    with pytest.raises(ParamError, match="no schematic"):
        drawn("dffr", tmp_path / "none.sch")


# ROUTER

def column(name, n_nets, p_nets, **gate):
    return gates.Column(name, n_nets, p_nets, 420, 420, 150, **gate)


def routed(columns, split=None):
    placed, _ = gates.place(Cell("x"), columns)
    pins, _ = gates.pins_of(placed)
    return gates.assign(gates.routes_of(pins, split or {}))


def test_switch_gates_in_both_orders_need_a_split():
    # two switches whose nfet and pfet gates take clk and clkb in opposite orders
    columns = [column("s1", ["a", "b"], ["a", "b"], gate_n="clkb", gate_p="clk"),
               column("s2", ["c", "d"], ["c", "d"], gate_n="clk", gate_p="clkb"),
               column("inv", ["vss", "clkb"], ["vdd", "clkb"], gate="clk")]
    with pytest.raises(ParamError, match="clk, clkb each need another of them on a lower track"):
        routed(columns)
    routes = routed(columns, {"clkb": [("s1",), ("s2",)]})
    track = {(r.net, tuple(sorted(p.column for p in r.pins))): r.track for r in routes}
    low, high = track[("clkb", ("inv", "s1"))], track[("clkb", ("inv", "s2"))]
    assert low + 2 <= track[("clk", ("inv", "s1", "s2"))] <= high - 2


def test_split_that_leaves_a_gate_out_is_refused():
    columns = [column("s1", ["a", "b"], ["a", "b"], gate_n="clkb", gate_p="clk"),
               column("s2", ["c", "d"], ["c", "d"], gate_n="clk", gate_p="clkb"),
               column("inv", ["vss", "clkb"], ["vdd", "clkb"], gate="clk")]
    with pytest.raises(ParamError, match="leaves out the gates of s2"):
        routed(columns, {"clkb": [("s1",)]})


def test_too_many_nets_for_the_channel_are_named():
    # eight gate nets, each on a column at the left and one at the right, all over the middle
    columns = [column(f"{side}{i}", ["vss", "vss"], ["vdd", "vdd"], gate=f"g{i}")
               for side in "ab" for i in range(8)]
    with pytest.raises(ParamError, match="channel's 7 tracks do not hold g7"):
        routed(columns)
    assert len(routed(columns[:7] + columns[8:15])) == 7


def test_metal2_lines_that_would_touch_are_refused(monkeypatch):
    # a clearance past the 0.43 um between the strips of one column
    columns = [column("c", ["a", "b"], ["vdd", "vdd"], gate="g"),
               column("d", ["a", "b"], ["vdd", "vdd"], gate="h")]
    assert routed(columns)
    monkeypatch.setattr(gates, "M2_CLEAR", 435)
    with pytest.raises(ParamError, match=r"a and b meet in metal2 at x = 0\.325 um"):
        routed(columns)


@pytest.mark.parametrize("name", NAMES)
def test_routes_keep_their_order_and_room(name):
    gate = gates.CELLS[name]
    columns = gate.columns(XSCHEM / f"{name}.sch", gate.sizes(XSCHEM / f"{name}.sch"))
    routes = routed(columns, gate.split)
    assert all(0 <= r.track < gates.TRACKS for r in routes)
    for i, needs in gates.below(routes).items():
        for k, d in needs.items():
            assert routes[k].track + d <= routes[i].track, (routes[k].net, routes[i].net)
    for a in routes:
        for b in routes:
            if a is not b and a.track == b.track:
                assert a.span[1] + gates.SEGMENT_GAP <= b.span[0] or \
                    b.span[1] + gates.SEGMENT_GAP <= a.span[0], (a.net, b.net)


# RULE SCRIPT

def intent(*paths):
    p = subprocess.run([PYTHON, "-m", "nicecap.intent", *map(str, paths)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gates")
    for name in ("inv1", "dffr"):
        magic.build(drawn(name), out)
    # the same layout under names that are not the logic cells': close to one, and an analog
    # cell's own
    for other in ("inv1_copy", "INV1", "inv", "tgate_rail"):
        cell = drawn("inv1")
        cell.name = other
        magic.build(cell, out)
    return out


def test_gates_pass_with_a_note_for_the_ring_rule(gds):
    code, out = intent(gds / "inv1.gds", gds / "dffr.gds")
    assert code == 0, out
    for name in ("inv1", "dffr"):
        assert f"intent {name}: pass" in out, out
        assert out.count(f"intent {name}: guard ring: note: not applied to a logic cell") == 1
    assert out.count("note:") == 2, out


@pytest.mark.parametrize("other", ["inv1_copy", "INV1", "inv", "tgate_rail"])
def test_cell_without_its_ring_fails_unless_it_is_a_logic_cell(gds, other):
    code, out = intent(gds / "inv1.gds", gds / f"{other}.gds")
    assert code == 1, out
    assert "intent inv1: pass" in out
    assert f"intent {other}: guard ring: nfet gate at" in out
    assert f"intent {other}: guard ring: pfet gate at" in out
    assert f"intent {other}: FAIL (2)" in out
    assert f"intent {other}: guard ring: note" not in out, out


# ABUTMENT

DRC_TCL = """load {name}
drc style drc(full)
select top cell
drc check
drc catchup
puts "DRC-ERRORS [drc list count total]"
puts "NICECAP-END"
quit -noprompt
"""


def magic_drc(cell, folder):
    magic.build(cell, folder)
    tcl = folder / f"{cell.name}.drc.tcl"
    tcl.write_text(DRC_TCL.format(name=cell.name))
    out = magic.run(tcl, cwd=folder)
    found = re.search(r"^DRC-ERRORS (\d+)$", out, re.M)
    assert found, out
    return int(found.group(1))


def row_of(name, parts, overlap=0):
    """Gates side by side; a name ending in "~" is mirrored left to right."""
    row = Cell(name)
    x = 0
    for part in parts:
        cell = drawn(part.rstrip("~"))
        width = max(r.x1 for _, r in cell.shapes)
        for layer, r in cell.shapes:
            if part.endswith("~"):
                r = Rect(width - r.x1, r.y0, width - r.x0, r.y1)
            row.paint(layer, r.moved(x, 0))
        x += width - overlap
    return row


def test_gates_abut_in_a_row_in_both_flips(tmp_path):
    parts = ["inv1", "nand2", "nor2~", "dffr", "inv4~", "dffr~", "nand2~", "inv1~", "nor2"]
    assert magic_drc(row_of("gaterow", parts), tmp_path) == 0
    # the same two cells 0.3 um into each other
    assert magic_drc(row_of("gatejam", ["inv1", "nand2"], overlap=300), tmp_path) > 0
