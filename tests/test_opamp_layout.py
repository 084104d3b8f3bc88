import os
import re
import subprocess
from pathlib import Path

import pytest

from nicecap import magic
from nicecap.__main__ import main
from nicecap.blocks import opamp
from nicecap.geometry import bbox, nm
from nicecap.primitives.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
SCH = ROOT / "xschem/opamp.sch"
METALS = {"m1", "m2", "m3", "m4"}
PYTHON = os.environ.get("PYTHON_EXE") or "python3"


def xschem_netlist():
    """{device: {W, L, nf} in nm} and {instance: {param: text}} of xschem's own netlist of
    the schematic (make build writes it)."""
    text = (ROOT / "build/spice/opamp.spice").read_text()
    body = text[text.index(".subckt opamp "):text.index(".ends")]
    devices, primitives = {}, {}
    for line in body.splitlines():
        m = re.match(r"^X(M\w+|CC) .* sky130_fd_pr__\S+ (.*)$", line)
        if m:
            values = dict(re.findall(r"(\w+)=(\S+)", m.group(2)))
            devices[m.group(1)] = {"w_nm": nm(values["W"]), "l_nm": nm(values["L"]),
                                   "nf": int(values.get("nf", 1))}
        m = re.match(r"^(x\d) .* (diffpair_pfet|mirror_nmos) (.*)$", line)
        if m:
            primitives[m.group(1)] = dict(re.findall(r"(\w+)=(\S+)", m.group(3)))
    return devices, primitives


def intent(path):
    p = subprocess.run([PYTHON, "-m", "nicecap.intent", str(path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


def edited(tmp_path, old, new, count=1):
    text = SCH.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "opamp.sch"
    path.write_text(text.replace(old, new, count))
    return path


def test_sizes_are_those_xschem_netlists():
    devices, pair, load = opamp.sizes(SCH)
    netlist, primitives = xschem_netlist()
    assert set(netlist) == set(devices)
    for name, device in netlist.items():
        read = devices[name]
        assert (read["w_nm"], read["l_nm"]) == (device["w_nm"], device["l_nm"]), name
        if read["kind"] != "mim":
            assert read["nf"] == device["nf"], name
    assert pair == primitives["x1"] and load == primitives["x2"]


def gates(cell, kind, w_nm, l_nm):
    return [r for layer, r in cell.shapes if layer == kind and (r.w, r.h) == (l_nm, w_nm)]


def test_layout_follows_the_schematic(tmp_path):
    # MN6 has the only 0.6 um gates of 5 um: 10 fingers and two dummies
    assert len(gates(opamp.draw("opamp", SCH), "nfet", 5000, 600)) == 12
    changed = edited(tmp_path, "name=MN6\nL=0.6\nW=50\nnf=10", "name=MN6\nL=0.6\nW=60\nnf=12")
    assert len(gates(opamp.draw("opamp", changed), "nfet", 5000, 600)) == 14


def test_ports_once_each_on_metal_at_the_edge():
    cell = opamp.draw("opamp", SCH)
    edge = bbox(r for _, r in cell.shapes)
    ports = [lb for lb in cell.labels if lb.port]
    assert sorted(lb.text for lb in ports) == sorted(opamp.PORTS)
    for lb in ports:
        r = lb.rect
        assert lb.layer in METALS, lb
        assert r.x0 == edge.x0 or r.x1 == edge.x1 or r.y0 == edge.y0 or r.y1 == edge.y1, lb
        # the label lies on metal of its layer
        assert any(layer == lb.layer and s.x0 <= r.x0 and s.y0 <= r.y0 and r.x1 <= s.x1
                   and r.y1 <= s.y1 for layer, s in cell.shapes), lb


def test_inputs_are_wired_alike():
    cell = opamp.draw("opamp", SCH)
    ports = {lb.text: lb.rect for lb in cell.labels if lb.port}
    wires = {}
    for net in ("inp", "inn"):
        r = ports[net]
        wires[net] = [s for layer, s in cell.shapes if layer == "m4" and s.x0 == r.x0
                      and s.x1 == r.x1]
    assert [(w.w, w.h) for w in wires["inp"]] == [(w.w, w.h) for w in wires["inn"]]


@pytest.mark.parametrize("old, new, words", [
    ("v {xschem version=3.4.7 file_version=1.2}", "", "not an xschem schematic"),
    ("nf=10\nmult=1\nmodel=nfet_01v8\nspiceprefix=X\n}", "nf=10\nmult=1\nmodel=nfet_01v8\n"
     "spiceprefix=X\n", "are not closed"),
    ("name=MN6\nL=0.6\nW=50", "name=MN6\nL=0.6\nW=fifty", "MN6 W = fifty"),
    ("name=MN6\nL=0.6\nW=50", "name=MN6\nL=0.6\nW=50.001", "MN6 W = 50.001"),
    ("name=MN6\nL=0.6\nW=50\nnf=10", "name=MN6\nL=0.6\nW=50\nnf=15", "off the 5 nm grid"),
    ("name=MZ\nL=2\nW=30\nnf=6", "name=MZ\nL=2\nW=25\nnf=5", "MZ has nf=5"),
    ("name=MZ\n", "name=MN6\n", "two instances are named MN6"),
    ("name=MZ\n", "name=MZ2\n", "places MZ2, which the layout does not draw"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MZ", "C {sky130_fd_pr/pfet_01v8.sym} "
     "1300 200 0 0 {name=MZ", "MZ is a pfet"),
    ("name=MB3\nL=1\nW=2", "name=MB3\nL=1\nW=3", "MB3 shares a row with MP7"),
    ("name=MB6\nL=1\nW=1", "name=MB6\nL=1\nW=1.5", "MB6 and MB4 share a row"),
    ("name=MN6\nL=0.6\nW=50\nnf=10\nmult=1", "name=MN6\nL=0.6\nW=50\nnf=10\nmult=2",
     "multiplier of 2"),
    ("fingers=8 rows=2", "fingers=8 rows=1", "rows=1"),
    ("{mirror_nmos.sym}", "{mirror_pmos.sym}", "x2 places mirror_pmos.sym"),
    ("W=24.5 L=24.5", "W=24.5 L=20", "square MIM unit"),
    ("C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200", "C {sky130_fd_pr/cap_mim_m3_1.sym} 1700",
     "not C {symbol} x y rotation flip {attributes}"),
])
def test_garbled_schematic_is_refused(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    with pytest.raises(ParamError, match=re.escape(words)):
        opamp.sizes(path)
    out = tmp_path / "out"
    assert main(["sch", str(path), "--out", str(out)]) == 2
    assert not (out / "opamp.mag").exists()


def test_missing_device_is_refused(tmp_path):
    text = SCH.read_text()
    start = text.index("C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN6")
    path = tmp_path / "opamp.sch"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    with pytest.raises(ParamError, match="has no MN6"):
        opamp.sizes(path)
    with pytest.raises(ParamError, match="no schematic"):
        opamp.sizes(tmp_path / "none.sch")


def test_block_schematic_draws_its_block(tmp_path):
    assert main(["sch", str(SCH), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "opamp.mag").read_text()
    # the schematic's pin order
    found = re.findall(r"^[rf]label \S+ .* (\w+)\nport (\d+) ", text, re.M)
    assert [net for net, _ in sorted(found, key=lambda f: int(f[1]))] == opamp.PORTS


def test_bench_replica_is_a_tail_finger():
    devices, _, _ = opamp.sizes(SCH)
    line = re.search(r"^Xrep .* sky130_fd_pr__pfet_01v8 (.*)$",
                     (ROOT / "benches/opamp.sp").read_text(), re.M)
    assert line, "no tail replica in the bench"
    values = dict(re.findall(r"(\w+)=(\S+)", line.group(1)))
    assert nm(values["W"]) == devices["MT"]["finger_nm"]
    assert nm(values["L"]) == devices["MT"]["l_nm"]
    assert values["nf"] == "1"


def test_rule_script_holds_the_block_and_sees_a_missing_ring(tmp_path):
    cell = opamp.draw("opamp", SCH)
    magic.build(cell, tmp_path)
    code, out = intent(tmp_path / "opamp.gds")
    assert code == 0 and "intent opamp: pass" in out, out
    assert "intent opamp: dummy units: note: a lone unit of 24.500 x 24.500 um" in out, out

    # every n-tap taken out: the pfets' rings are gone
    cell.name = "opamp_open"
    cell.shapes = [(layer, r) for layer, r in cell.shapes if layer not in ("nsd", "nsc")]
    magic.build(cell, tmp_path)
    code, out = intent(tmp_path / "opamp_open.gds")
    assert code == 1, out
    assert "pfet gate at" in out and "is not inside a closed n-tap ring in n-well" in out, out
