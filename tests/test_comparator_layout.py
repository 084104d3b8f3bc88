import collections
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nicecap import coupling, magic
from nicecap.__main__ import main
from nicecap.blocks import comparator
from nicecap.geometry import Rect, bbox, nm
from nicecap.primitives.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
SCH = ROOT / "xschem/comparator.sch"
METALS = {"m1", "m2", "m3", "m4"}
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
PAIRS = [("inp", "inn"), ("xp", "xn"), ("op", "on")]

# GDS layer and datatype as Magic writes them, for a flat connectivity extraction
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
       "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
       "met3": (70, 20), "via3": (70, 44), "met4": (71, 20)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
WIRING = ["sd", "poly", "li", "met1", "met2", "met3", "met4"]
GDS_NAME = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}


# HELPERS

def net_wiring(gds, probes):
    """{net: {layer: Region}} of the nets found at `probes` {net: (layer, x_nm, y_nm)}, from
    the GDS extracted flat; sd is diffusion outside the gates. Two probes on one net fail."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist("wiring", layout.dbu)
    regions = {}
    for name, (layer, datatype) in GDS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    regions["sd"] = regions.pop("diff") - regions["poly"]
    for name, region in regions.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for name in ("sd", "tap", "poly", "li"):
        l2n.connect(regions["licon"], regions[name])
    l2n.extract_netlist()
    out, seen = {}, {}
    for net, (layer, x, y) in probes.items():
        found = l2n.probe_net(regions[layer], db.DPoint(x / 1000, y / 1000))
        if found is None:
            raise AssertionError(f"no net {net} at ({x}, {y}) nm on {layer}")
        if found.cluster_id in seen:
            raise AssertionError(f"{seen[found.cluster_id]} and {net} are one net")
        seen[found.cluster_id] = net
        out[net] = {name: l2n.shapes_of_net(found, regions[name], True) for name in WIRING}
    return out


def probes(cell):
    """Where each labelled net of the cell lies: (GDS layer, x, y) at its label's centre."""
    return {lb.text: (GDS_NAME[lb.layer], (lb.rect.x0 + lb.rect.x1) // 2,
                      (lb.rect.y0 + lb.rect.y1) // 2) for lb in cell.labels}


def differences(wiring, a, b):
    """Layers on which nets a and b differ in area or perimeter."""
    out = []
    for layer in WIRING:
        ra, rb = wiring[a][layer], wiring[b][layer]
        if (ra.area(), ra.perimeter()) != (rb.area(), rb.perimeter()):
            out.append(f"{a}/{b} {layer}: area {ra.area()} / {rb.area()}, perimeter "
                       f"{ra.perimeter()} / {rb.perimeter()}")
    return out


def mirrored(region):
    """The region reflected about the cell's axis, x = 0."""
    return region.transformed(db.Trans(db.Trans.M90))


def built(cell, folder):
    magic.build(cell, folder)
    return Path(folder) / f"{cell.name}.gds"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cell = comparator.draw("comparator", SCH)
    return cell, built(cell, tmp_path_factory.mktemp("comparator"))


def xschem_devices():
    """{device: (W, L, nf) in nm} and the pair's parameters, from xschem's own netlist of the
    schematic (make build writes it)."""
    text = (ROOT / "build/spice/comparator.spice").read_text()
    body = text[text.index(".subckt comparator "):text.index(".ends")]
    devices, pair = {}, {}
    for line in body.splitlines():
        m = re.match(r"^X(M\w+) .* sky130_fd_pr__\S+ (.*)$", line)
        if m:
            values = dict(re.findall(r"(\w+)=(\S+)", m.group(2)))
            devices[m.group(1)] = (nm(values["W"]), nm(values["L"]), int(values["nf"]))
        m = re.match(r"^x1 .* diffpair_pfet (.*)$", line)
        if m:
            pair = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
    return devices, pair


def gates(cell):
    """(kind, W, L) in nm of every gate the cell draws, dummies included."""
    return collections.Counter((layer[0], r.h, r.w) for layer, r in cell.shapes
                               if layer in ("nfet", "pfet"))


def edited(tmp_path, old, new):
    text = SCH.read_text()
    assert old in text, old
    path = tmp_path / "comparator.sch"
    path.write_text(text.replace(old, new, 1))
    return path


# SIZES

def test_sizes_are_those_xschem_netlists():
    devices, pair = comparator.sizes(SCH)
    netlist, netlist_pair = xschem_devices()
    assert set(netlist) == set(devices)
    for name, (w_nm, l_nm, nf) in netlist.items():
        assert (devices[name]["w_nm"], devices[name]["l_nm"], devices[name]["nf"]) == \
            (w_nm, l_nm, nf), name
    assert pair == netlist_pair


def test_every_gate_drawn_is_a_schematic_device_or_a_dummy():
    devices, pair = comparator.sizes(SCH)
    expected = collections.Counter((d["kind"][0], d["w_nm"], d["l_nm"]) for d in devices.values())
    fingers = int(pair["fingers"])
    finger = (nm(pair["w_um"]) // fingers, nm(pair["l_um"]))
    # the pair's fingers and its two dummies, which its schematic holds too
    expected[("p", *finger)] += 2 * fingers + 2
    # the latch nfets' own dummies, one at the outer end of each; the latch pfets have none
    for name in ("MNA", "MNB"):
        expected[(devices[name]["kind"][0], devices[name]["w_nm"], devices[name]["l_nm"])] += 1
    assert gates(comparator.draw("comparator", SCH)) == expected


def test_layout_follows_the_schematic(tmp_path):
    assert gates(comparator.draw("comparator", SCH))[("p", 16000, 150)] == 1
    changed = edited(tmp_path, "name=MT\nL=0.15\nW=16", "name=MT\nL=0.15\nW=12")
    drawn = gates(comparator.draw("comparator", changed))
    assert drawn[("p", 16000, 150)] == 0 and drawn[("p", 12000, 150)] == 1
    # the strobe inverter's slow nfet keeps its 6 um
    assert drawn[("n", 420, 6000)] == 1


@pytest.mark.parametrize("old, new, words", [
    ("fingers=4 rows=1", "fingers=4 rows=2", "rows=2"),
    ("name=MT\nL=0.15\nW=16\nnf=1", "name=MT\nL=0.15\nW=16\nnf=2", "MT has nf=2"),
    ("name=MLA\nL=0.15\nW=8", "name=MLA\nL=0.15\nW=9", "MLA and MLB are drawn as mirror images"),
    ("name=MQN1\nL=0.15\nW=0.42", "name=MQN1\nL=0.15\nW=0.5", "MQN1 and MBN1"),
    ("name=MSN\n", "name=MZZ\n", "places MZZ, which the layout does not draw"),
    ("name=MRON\nL=0.15\nW=0.5\nnf=1\nmult=1", "name=MRON\nL=0.15\nW=0.5\nnf=1\nmult=2",
     "multiplier of 2"),
    ("{diffpair_pfet.sym}", "{diffpair_nfet.sym}", "x1 places diffpair_nfet.sym"),
    ("name=MNB\nL=0.15\nW=1", "name=MNB\nL=0.15\nW=one", "MNB W = one"),
])
def test_garbled_schematic_is_refused(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    with pytest.raises(ParamError, match=re.escape(words)):
        comparator.sizes(path)
    out = tmp_path / "out"
    assert main(["sch", str(path), "--out", str(out)]) == 2
    assert not (out / "comparator.mag").exists()


def test_missing_device_is_refused(tmp_path):
    text = SCH.read_text()
    start = text.index("C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSN")
    path = tmp_path / "comparator.sch"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    with pytest.raises(ParamError, match="has no MSN"):
        comparator.sizes(path)


# PORTS

def test_ports_once_each_on_metal_at_the_edge():
    cell = comparator.draw("comparator", SCH)
    edge = bbox(r for _, r in cell.shapes)
    ports = [lb for lb in cell.labels if lb.port]
    assert sorted(lb.text for lb in ports) == sorted(comparator.PORTS)
    for lb in ports:
        r = lb.rect
        assert lb.layer in METALS, lb
        assert r.x0 == edge.x0 or r.x1 == edge.x1 or r.y0 == edge.y0 or r.y1 == edge.y1, lb
        assert any(layer == lb.layer and s.x0 <= r.x0 and s.y0 <= r.y0 and r.x1 <= s.x1
                   and r.y1 <= s.y1 for layer, s in cell.shapes), lb


def test_inputs_on_the_top_edge_as_mirror_images():
    cell = comparator.draw("comparator", SCH)
    edge = bbox(r for _, r in cell.shapes)
    ports = {lb.text: lb for lb in cell.labels if lb.port}
    inp, inn = ports["inp"], ports["inn"]
    assert inp.rect.y1 == inn.rect.y1 == edge.y1
    assert inp.layer == inn.layer
    assert inp.rect == Rect(-inn.rect.x1, inn.rect.y0, -inn.rect.x0, inn.rect.y1)
    assert inp.rect.x1 < 0


def test_block_schematic_draws_its_block(tmp_path):
    assert main(["sch", str(SCH), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "comparator.mag").read_text()
    found = re.findall(r"^[rf]label \S+ .* (\w+)\nport (\d+) ", text, re.M)
    assert [net for net, _ in sorted(found, key=lambda f: int(f[1]))] == comparator.PORTS


# SYMMETRY

@pytest.mark.parametrize("a, b", PAIRS)
def test_pairs_of_nets_have_equal_wiring_on_every_layer(drawn, a, b):
    cell, gds = drawn
    wiring = net_wiring(gds, probes(cell))
    assert differences(wiring, a, b) == []


def test_own_input_and_drain_wiring_are_mirror_images(drawn):
    # the comparator's own wiring: the inputs' metal3 up to the edge, and the drains'
    # metal4 down from the pair; the pair's buses below differ in height, not in size
    cell, gds = drawn
    wiring = net_wiring(gds, probes(cell))
    for a, b, layer in (("inp", "inn", "met3"), ("xp", "xn", "met4")):
        assert not wiring[a][layer].is_empty()
        assert (mirrored(wiring[a][layer]) ^ wiring[b][layer]).is_empty(), (a, b, layer)


def test_wiring_check_sees_a_column_5_nm_short(drawn, tmp_path):
    cell, _ = drawn
    column = next(r for layer, r in cell.shapes if layer == "m3" and r.x0 > 0 and r.h > 1500
                  and r.y1 == bbox(s for _, s in cell.shapes).y1)
    short = comparator.draw("comparator_short", SCH)
    short.shapes = [(layer, Rect(r.x0, r.y0 + 5, r.x1, r.y1) if (layer, r) == ("m3", column)
                     else r) for layer, r in short.shapes]
    wiring = net_wiring(built(short, tmp_path), probes(short))
    found = differences(wiring, "inp", "inn")
    assert len(found) == 1 and found[0].startswith("inp/inn met3:"), found
    assert differences(wiring, "xp", "xn") == []


def test_probe_off_every_net_or_twice_on_one_fails(drawn):
    cell, gds = drawn
    with pytest.raises(AssertionError, match="no net inp"):
        net_wiring(gds, {"inp": ("met3", 0, 40000000)})
    where = probes(cell)["inp"]
    with pytest.raises(AssertionError, match="inp and again are one net"):
        net_wiring(gds, {"inp": where, "again": where})


# INTENT

def intent(path):
    p = subprocess.run([PYTHON, "-m", "nicecap.intent", str(path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


def test_rule_script_holds_the_comparator_and_sees_a_missing_ring(drawn, tmp_path):
    cell, gds = drawn
    code, out = intent(gds)
    assert code == 0 and "intent comparator: pass" in out, out

    # every p-tap taken out: the nfets' ring is gone
    open_ring = comparator.draw("comparator_open", SCH)
    open_ring.shapes = [(layer, r) for layer, r in open_ring.shapes if layer not in ("psd", "psc")]
    code, out = intent(built(open_ring, tmp_path))
    assert code == 1, out
    assert "nfet gate at" in out and "is not inside a closed p-tap ring" in out, out


# EXTRACTED

@pytest.fixture(scope="module")
def extracted(drawn):
    """signoff's extraction of the comparator as drawn now: junctions and capacitance of each
    net. Needs `make build` for the rest of build/mag."""
    magic.build(drawn[0], ROOT / "build/mag")
    p = subprocess.run(["signoff", "extract", "signoff/cacc.toml", "comparator"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    path = ROOT / "build/extracted/comparator.spice"
    caps = coupling.read(path, "comparator")
    return coupling.junctions(path, "comparator"), caps


@pytest.mark.parametrize("a, b", PAIRS)
def test_mirrored_nets_extract_alike(extracted, a, b):
    # Junctions 3 % larger on xp than on xn moved the trip points by about 2.5 mV.
    junctions, caps = extracted
    area = {net: junctions.get(net, [0.0, 0.0]) for net in (a, b)}
    assert area[a] == pytest.approx(area[b], rel=0.005, abs=1e-6)
    total = {net: sum(c for pair, c in caps.items() if net in pair) for net in (a, b)}
    assert total[a] > 0
    assert total[a] == pytest.approx(total[b], rel=0.02)
