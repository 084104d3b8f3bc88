import collections
import functools
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nicecap import coupling, magic
from nicecap.__main__ import main
from nicecap.blocks import BY_NAME, lookahead
from nicecap.geometry import Cell, bbox, nm
from nicecap.primitives.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
NAMES = list(lookahead.CELLS)
METALS = {"m1", "m2", "m3", "m4"}
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
HALO_NM = 8000          # Magic's side halo in the kit's extraction rules
# nets that move while the u bits' bottom plates float, 70 to 174 ns of each cycle
MOVING = ["bw", "br", "w", "vrefp", "pw", "zw", "rp", "rz", "pts", "ptr"]
FLOATING = ["bu0", "bu1", "bu2", "bu3"]
MIM_FF_UM2 = 1.778      # the kit's lowest cap_mim_m3_1 area capacitance (fF/um2)


@functools.lru_cache(maxsize=None)
def drawn(name):
    return lookahead.draw(name, XSCHEM / f"{name}.sch")


@functools.lru_cache(maxsize=None)
def plan_and_placement(name):
    d = lookahead.sizes(XSCHEM / f"{name}.sch")
    rows, columns, centre = lookahead.grid(28, d.units["CW"])
    plan = lookahead.Plan(d.unit_nm, rows, columns, centre)
    return d, plan, lookahead.placement(plan, d.units)


@pytest.fixture(scope="module")
def extracted():
    """{cell: {pair of nets: fF}} of signoff's extraction of each cell as drawn now. Needs
    `make build` for the rest of build/mag."""
    for name in NAMES:
        magic.build(drawn(name), ROOT / "build/mag")
    p = subprocess.run(["signoff", "extract", "signoff/cacc.toml", *NAMES], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    return {name: coupling.read(ROOT / "build/extracted" / f"{name}.spice", name)
            for name in NAMES}


def netlist(name):
    """{instance: {W, L, nf or m}} of xschem's own netlist of the schematic (make build writes
    it)."""
    text = (ROOT / f"build/spice/{name}.spice").read_text()
    body = text[text.index(f".subckt {name} "):text.index(".ends")]
    out = {}
    for line in body.splitlines():
        m = re.match(r"^X(\w+) .* sky130_fd_pr__\S+ (.*)$", line)
        if m:
            out[m.group(1)] = dict(re.findall(r"(\w+)=(\S+)", m.group(2)))
    return out


def edited(tmp_path, name, old, new):
    text = (XSCHEM / f"{name}.sch").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / f"{name}.sch"
    path.write_text(text.replace(old, new))
    return path


# SIZES

@pytest.mark.parametrize("name", NAMES)
def test_sizes_are_those_xschem_netlists(name):
    d = lookahead.sizes(XSCHEM / f"{name}.sch")
    devices = netlist(name)
    assert set(devices) == set(d.switches) | set(d.units)
    for device, values in devices.items():
        if device in d.units:
            assert (nm(values["W"]), nm(values["L"])) == (d.unit_nm, d.unit_nm), device
            assert int(values["m"]) == d.units[device], device
        else:
            read = d.switches[device]
            assert (read["w_nm"], read["l_nm"], read["nf"]) == \
                (nm(values["W"]), nm(values["L"]), int(values["nf"])), device


@pytest.mark.parametrize("name", NAMES)
def test_layout_draws_every_unit_and_switch_of_the_schematic(name):
    d, plan, where = plan_and_placement(name)
    cell = drawn(name)
    caps = [r for layer, r in cell.shapes if layer == "mimcap"]
    assert len(caps) == sum(d.units.values()) == (2 * plan.rows + 2) * (plan.columns + 2)
    assert all((r.w, r.h) == (d.unit_nm, d.unit_nm) for r in caps)
    # every group holds its schematic's units, on its node
    held = collections.Counter((node, net) for node in where for net in where[node].values())
    for device, (node, net) in lookahead.CAPS.items():
        assert held[(node, net)] == d.units[device], device
    # one gate for every switch, of its size
    gates = collections.Counter((r.h, r.w) for layer, r in cell.shapes if layer == "nfet")
    want = collections.Counter((s["w_nm"], s["l_nm"]) for s in d.switches.values())
    assert gates == want


def test_the_two_cells_differ_only_in_node_r():
    hi, lo = (lookahead.sizes(XSCHEM / f"{name}.sch") for name in NAMES)
    assert (hi.units["CR"], hi.units["CF"], lo.units["CR"], lo.units["CF"]) == (13, 15, 5, 23)
    for device in ("CW", "CU0", "CU1", "CU2", "CU3", "CD"):
        assert hi.units[device] == lo.units[device]
    assert sum(n for k, n in hi.units.items() if k in ("CR", "CF")) == 28


# PLACEMENT

def offsets(name, node):
    """{group: (dx, dy)} of each group's centroid from its region's centre, in um."""
    _, plan, where = plan_and_placement(name)
    units = collections.defaultdict(list)
    for (i, c), net in where[node].items():
        units[net].append((plan.x(c) + plan.unit / 2, plan.y(i) + plan.unit / 2))
    centre = (plan.x2 / 2, (plan.y(plan.rows - 1) + plan.unit) / 2)
    return {net: (sum(x for x, _ in p) / len(p) / 1000 - centre[0] / 1000,
                  sum(y for _, y in p) / len(p) / 1000 - centre[1] / 1000)
            for net, p in units.items()}


def test_regions_are_eight_rows_of_seven_with_bw_on_the_middle_three_columns():
    for name in NAMES:
        _, plan, where = plan_and_placement(name)
        assert (plan.rows, plan.columns, list(plan.centre_columns)) == (4, 7, [2, 3, 4])
        for node, centre in (("s", "bw"), ("r", "bf")):
            assert sorted(where[node]) == [(i, c) for i in range(4) for c in range(7)]
            middle = {p for p, net in where[node].items() if p[1] in (2, 3, 4)}
            assert {where[node][p] for p in middle} == {centre}
        # bw nowhere else, so no u bit sits beside it
        assert sum(net == "bw" for net in where["s"].values()) == 12


def test_groups_sit_at_their_regions_centre():
    # Node s: bw fills whole columns and the u bits pair up exactly. Node r of the hi cell
    # holds 13 br and 3 bf on its 16 outer squares, whose sums of rows cannot be a half
    # number, so both are off; the lo cell's 5 br likewise.
    for name in NAMES:
        for net, (dx, dy) in offsets(name, "s").items():
            assert (dx, dy) == pytest.approx((0, 0), abs=1e-9), (name, net)
        r = offsets(name, "r")
        assert abs(r["br"][0]) < 0.7 and abs(r["br"][1]) < 0.7, (name, r)
        assert abs(r["bf"][0]) < 0.6 and abs(r["bf"][1]) < 0.3, (name, r)


def test_placement_never_changes():
    d, plan, where = plan_and_placement("lookahead_hi")
    assert lookahead.placement(plan, d.units) == where


def test_grid_needs_whole_middle_columns():
    assert lookahead.grid(28, 12) == (4, 7, 3)
    # 1 x 45, 3 x 15 and 9 x 5 all fit; 3 x 15 is the squarest of two regions
    assert lookahead.grid(45, 9) == (3, 15, 3)
    with pytest.raises(ParamError, match="whole middle columns"):
        lookahead.grid(28, 8)


# PORTS

@pytest.mark.parametrize("name", NAMES)
def test_ports_once_each_on_metal_at_the_edge_in_the_symbols_order(name):
    cell = drawn(name)
    edge = bbox(r for _, r in cell.shapes)
    ports = sorted((lb for lb in cell.labels if lb.port), key=lambda lb: lb.port)
    symbol = re.findall(r"^B 5 .*\{name=(\w+) ", (XSCHEM / f"{name}.sym").read_text(), re.M)
    assert [lb.text for lb in ports] == lookahead.PORTS == symbol
    for lb in ports:
        r = lb.rect
        assert lb.layer in METALS, lb
        assert r.x0 == edge.x0 or r.x1 == edge.x1 or r.y0 == edge.y0 or r.y1 == edge.y1, lb
        assert any(layer == lb.layer and s.x0 <= r.x0 and s.y0 <= r.y0 and r.x1 <= s.x1
                   and r.y1 <= s.y1 for layer, s in cell.shapes), lb


def test_block_schematic_draws_its_block(tmp_path):
    assert BY_NAME["lookahead_hi"] is lookahead and BY_NAME["lookahead_lo"] is lookahead
    assert main(["sch", str(XSCHEM / "lookahead_lo.sch"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "lookahead_lo.mag").read_text()
    found = re.findall(r"^[rf]label \S+ .* (\w+)\nport (\d+) ", text, re.M)
    assert [net for net, _ in sorted(found, key=lambda f: int(f[1]))] == lookahead.PORTS


# SYMMETRY

def region(shapes):
    out = db.Region()
    for r in shapes:
        out.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return out.merged()


def connected(cell, layer, start):
    """The shapes on `layer` that touch `start`, directly or through each other."""
    shapes = [r for lay, r in cell.shapes if lay == layer]
    found, todo = [], [start]
    while todo:
        a = todo.pop()
        near = [r for r in shapes if r.x0 <= a.x1 and a.x0 <= r.x1 and r.y0 <= a.y1
                and a.y0 <= r.y1]
        for r in near:
            shapes.remove(r)
            found.append(r)
            todo.append(r)
    return found


def half_turn(plan):
    return db.Trans(2, False, plan.x2, plan.y2)


@pytest.mark.parametrize("name", NAMES)
def test_top_plates_are_one_drawing_turned_half_a_turn(name):
    _, plan, _ = plan_and_placement(name)
    cell = drawn(name)
    ports = {lb.text: lb.rect for lb in cell.labels if lb.port}
    s = region(connected(cell, "m4", ports["s"]))
    r = region(connected(cell, "m4", ports["r"]))
    assert s.area() > 0 and not (s & r)
    assert (s.transformed(half_turn(plan)) ^ r).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_everything_near_the_top_plates_is_turned_alike(name):
    # Within Magic's side halo of either top plate, every layer is the same after a half
    # turn, so the extraction cannot give s and r different capacitance to any net that
    # the turn maps onto itself (vss, vcm, vrefn, and pts onto ptr).
    _, plan, _ = plan_and_placement(name)
    cell = drawn(name)
    ports = {lb.text: lb.rect for lb in cell.labels if lb.port}
    tops = connected(cell, "m4", ports["s"]) + connected(cell, "m4", ports["r"])
    zone = region(r.grown(HALO_NM) for r in tops)
    turn = half_turn(plan)
    zone = (zone + zone.transformed(turn)).merged()
    for layer in sorted({layer for layer, _ in cell.shapes}):
        shapes = region(r for lay, r in cell.shapes if lay == layer)
        odd = (shapes ^ shapes.transformed(turn)) & zone
        assert odd.is_empty(), (layer, odd.bbox())


def test_symmetry_check_sees_a_switch_moved_by_one_grid_step():
    _, plan, _ = plan_and_placement("lookahead_hi")
    cell = drawn("lookahead_hi")
    gate = next(r for layer, r in cell.shapes if layer == "nfet" and r.h == 420
                and r.x0 < plan.x2 // 2)
    moved = [(layer, r.moved(5, 0) if r == gate else r) for layer, r in cell.shapes]
    turn = half_turn(plan)
    shapes = region(r for layer, r in moved if layer == "nfet")
    assert not (shapes ^ shapes.transformed(turn)).is_empty()


# EXTRACTED COUPLING

@pytest.mark.parametrize("name", NAMES)
def test_floating_u_bits_couple_at_most_0p2_fF_to_what_moves(extracted, name):
    caps = extracted[name]
    for net in FLOATING:
        assert coupling.between(caps, net, ["s", "vss"]) > 1, net      # the net is there
    assert coupling.over(caps, FLOATING, MOVING, 0.2) == {}


@pytest.mark.parametrize("name", NAMES)
def test_s_and_r_couple_at_most_1_fF(extracted, name):
    caps = extracted[name]
    assert coupling.between(caps, "s", ["vss"]) > 1 and coupling.between(caps, "r", ["vss"]) > 1
    assert coupling.between(caps, "s", ["r"]) <= 1


@pytest.mark.parametrize("name", NAMES)
def test_top_plates_see_every_other_net_alike(extracted, name):
    # Every net but the nodes' own bottom plates, pts and ptr swapped, within 1 % of the top
    # plate's wiring capacitance.
    caps = extracted[name]
    wiring = coupling.between(caps, "s", {net for pair in caps for net in pair})
    own = {node: {net for n, net in lookahead.CAPS.values() if n == node} for node in "sr"}
    swap = {"pts": "ptr", "ptr": "pts"}
    nets = {net for pair in caps if pair & {"s", "r"} for net in pair}
    nets -= {"s", "r"} | own["s"] | own["r"]
    assert {"vss", "vcm", "vrefn", "pts", "ptr"} <= nets
    for net in nets:
        s = coupling.between(caps, "s", [net])
        r = coupling.between(caps, "r", [swap.get(net, net)])
        assert abs(s - r) <= 0.01 * wiring, (net, s, r, wiring)


@pytest.mark.parametrize("name", NAMES)
def test_every_group_keeps_the_schematics_ratio(extracted, name):
    # A group is its units' plates and their wiring to the top plate: the wiring per unit of
    # every group within 0.1 % of the kit's smallest plate.
    d, _, _ = plan_and_placement(name)
    caps = extracted[name]
    plate = MIM_FF_UM2 * (d.unit_nm / 1000) ** 2
    per_unit = {net: coupling.between(caps, node, [net]) / d.units[device]
                for device, (node, net) in lookahead.CAPS.items()}
    assert min(per_unit.values()) > 0
    assert max(per_unit.values()) - min(per_unit.values()) <= 0.001 * plate, per_unit


# REFUSALS

@pytest.mark.parametrize("old, new, words", [
    ("name=CD model=cap_mim_m3_1 W=5 L=5 MF=34", "name=CD model=cap_mim_m3_1 W=5 L=5 MF=33",
     "CD has MF=33; the ring around 8 x 7 units holds 34 dummies"),
    ("name=CR model=cap_mim_m3_1 W=5 L=5 MF=13", "name=CR model=cap_mim_m3_1 W=5 L=5 MF=14",
     "node s holds 28 units and node r 29"),
    ("name=CF model=cap_mim_m3_1 W=5 L=5", "name=CF model=cap_mim_m3_1 W=5.5 L=5.5",
     "every unit is one size"),
    ("name=CW model=cap_mim_m3_1 W=5 L=5", "name=CW model=cap_mim_m3_1 W=5 L=4",
     "square MIM units"),
    ("name=CU0 model=cap_mim_m3_1 W=5 L=5 MF=2", "name=CU0 model=cap_mim_m3_1 W=5 L=5 MF=two",
     "CU0 MF = two is not a whole number"),
    ("name=MWP\nL=0.15\nW=7.56\nnf=1", "name=MWP\nL=0.15\nW=7.56\nnf=2", "MWP has nf=2"),
    ("name=MWP\nL=0.15\nW=7.56", "name=MWP\nL=0.15\nW=7.561", "MWP W = 7.561"),
    ("name=MFD\n", "name=MFX\n", "places MFX, which the layout does not draw"),
    ("{sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MFD",
     "{sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MFD", "MFD is a pfet"),
    ("kind=ptap inner_w_um=4", "kind=ntap inner_w_um=4", "gr122 is a ntap ring"),
    ("v {xschem version=3.4.7 file_version=1.2}", "", "not an xschem schematic"),
])
def test_garbled_schematic_is_refused(tmp_path, old, new, words):
    path = edited(tmp_path, "lookahead_hi", old, new)
    with pytest.raises(ParamError, match=re.escape(words)):
        lookahead.sizes(path)
    out = tmp_path / "out"
    assert main(["sch", str(path), "--out", str(out)]) == 2
    assert not (out / "lookahead_hi.mag").exists()


@pytest.mark.parametrize("unit_um, words", [
    ("2.56", None),
    ("2.55", "leaves no room under it for the lanes of a column of 5 units"),
    ("5.005", "or is not a whole number of 10 nm"),
])
def test_unit_too_small_for_its_lanes_is_refused(tmp_path, unit_um, words):
    # a region's column has five lanes, 0.6 um apart, clear of the via2 pad on the unit's tab
    # from 2.56 um
    text = (XSCHEM / "lookahead_hi.sch").read_text()
    assert text.count("W=5 L=5 MF=") == 8
    path = tmp_path / "lookahead_hi.sch"
    path.write_text(text.replace("W=5 L=5 MF=", f"W={unit_um} L={unit_um} MF="))
    if words is None:
        assert lookahead.sizes(path).unit_nm == nm(unit_um)
    else:
        with pytest.raises(ParamError, match=re.escape(words)):
            lookahead.sizes(path)


def test_missing_dummy_ring_line_is_refused(tmp_path):
    text = (XSCHEM / "lookahead_lo.sch").read_text()
    line = next(line for line in text.splitlines() if "{name=CD " in line)
    path = tmp_path / "lookahead_lo.sch"
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(ParamError, match="has no CD"):
        lookahead.sizes(path)


# RULE SCRIPT

def intent(path):
    p = subprocess.run([PYTHON, "-m", "nicecap.intent", str(path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


def test_rule_script_holds_the_block_and_sees_a_missing_dummy(tmp_path):
    cell = drawn("lookahead_hi")
    magic.build(cell, tmp_path)
    code, out = intent(tmp_path / "lookahead_hi.gds")
    assert code == 0 and "intent lookahead_hi: pass" in out, out

    # the ring's lower-left dummy left out
    corner = min((r for layer, r in cell.shapes if layer == "mimcap"),
                 key=lambda r: (r.y0, r.x0))
    open_cell = Cell("lookahead_open")
    open_cell.shapes = [(layer, r) for layer, r in cell.shapes
                        if not (layer in ("mimcap", "mimcc") and corner.x0 <= r.x0
                                and r.x1 <= corner.x1 and corner.y0 <= r.y0 and r.y1 <= corner.y1)]
    open_cell.labels = cell.labels
    magic.build(open_cell, tmp_path)
    code, out = intent(tmp_path / "lookahead_open.gds")
    assert code == 1, out
    assert "dummy units: no unit at column 0, row 0" in out, out
