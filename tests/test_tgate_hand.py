import os
import re
import subprocess
from pathlib import Path

import pytest

from nicecap.__main__ import instance_from_sch

ROOT = Path(__file__).resolve().parents[1]
EPS_OX = 3.9 * 8.854e-12         # F/m
VDD = 1.62
SWITCH = {k: float(v) for k, v in instance_from_sch(ROOT / "xschem/tgate_io.sch")[1].items()}
FINGERS = int(SWITCH["fingers"])

# the devices of tgate_io, finger by finger, at the bench's bias points
OP_DECK = """* tgate_io devices at the bench's bias points
.lib {lib} tt
Von on 0 {vdd}
Vmid mid 0 {mid}
Vlow low 0 0.3
XMN mid on mid mid sky130_fd_pr__nfet_01v8 L={l} W={wn} nf=1 m={fingers}
XMP mid 0 mid mid sky130_fd_pr__pfet_01v8 L={l} W={wp} nf=1 m={fingers}
XML low on low low sky130_fd_pr__nfet_01v8 L={l} W={wn} nf=1 m={fingers}
.control
op
show m.xmn.msky130_fd_pr__nfet_01v8 : vth weff leff
show m.xmp.msky130_fd_pr__pfet_01v8 : vth weff leff
show m.xml.msky130_fd_pr__nfet_01v8 : vth weff leff cgdo
showmod m.xmn.msky130_fd_pr__nfet_01v8 : u0 ua ub toxe mobmod
showmod m.xmp.msky130_fd_pr__pfet_01v8 : u0 ua ub toxe mobmod
showmod m.xml.msky130_fd_pr__nfet_01v8 : toxe
.endc
.end
"""


def blocks(text):
    """ngspice's show/showmod output, one dict of name -> number per device or model."""
    out, current = [], None
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] in ("device", "model"):
            # show names a device, then its model: one block
            if not (w[0] == "model" and current == {}):
                current = {}
                out.append(current)
        elif len(w) == 2 and current is not None:
            try:
                current[w[0]] = float(w[1])
            except ValueError:
                pass
    return out


def operating_point(tmp_path):
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "op.sp"
    deck.write_text(OP_DECK.format(lib=lib, vdd=VDD, mid=VDD / 2, l=SWITCH["l_um"],
                                   wn=SWITCH["wn_um"] / FINGERS,
                                   wp=SWITCH["wp_um"] / FINGERS, fingers=FINGERS))
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    found = blocks(p.stdout)
    assert len(found) == 6, p.stdout
    return found


def bench_tt():
    p = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "tgate", "--corner", "tt"],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("tgate tt:")), None)
    assert line, p.stdout
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def conductance(dev, mod, overdrive):
    """Square law in the linear region with the model's own mobility degradation
    (mobmod 0, no body bias): mu = u0 / (1 + ua E + ub E^2), E = (Vov + 2 Vth) / toxe."""
    assert mod["mobmod"] == 0
    if overdrive <= 0:
        return 0.0
    field = (overdrive + 2 * dev["vth"]) / mod["toxe"]
    mu = mod["u0"] / (1 + mod["ua"] * field + mod["ub"] * field ** 2)
    cox = EPS_OX / mod["toxe"]
    return 2 * mu * cox * dev["weff"] / dev["leff"] * overdrive


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Needs `make build`: the bench runs on the extracted tgate_io."""
    return operating_point(tmp_path_factory.mktemp("op")), bench_tt()


def test_on_resistance_at_mid_rail(figures):
    (nfet, pfet, _, nmod, pmod, _), bench = figures
    vov_n = VDD - VDD / 2 - nfet["vth"]
    vov_p = VDD / 2 - abs(pfet["vth"])
    ron_hand = 1 / (conductance(nfet, nmod, vov_n) + conductance(pfet, pmod, vov_p))
    # The square law leaves out the pfet's conduction near its threshold (overdrive
    # about 0 at tt mid-rail), so it can only read high, by about a third here.
    ratio = ron_hand / bench["ron_mid_ohm"]
    assert 0.9 < ratio < 1.9, (ron_hand, bench["ron_mid_ohm"])


def test_injected_charge_of_the_nfet(figures):
    (_, _, low, _, _, lowmod), bench = figures
    cox = EPS_OX / lowmod["toxe"]
    overdrive = VDD - 0.3 - low["vth"]
    channel = FINGERS * low["weff"] * low["leff"] * cox * overdrive
    # half the channel charge, and the overlap charge of the gate's swing after turn-off
    q_hand_fC = -(channel / 2 + low["cgdo"] * (0.3 + low["vth"])) * 1e15
    ratio = q_hand_fC / bench["qinj_nfet_fast_fc"]
    assert 0.7 < ratio < 1.4, (q_hand_fC, bench["qinj_nfet_fast_fc"])


def test_parser_refuses_missing_blocks():
    assert blocks("no device here") == []
    assert blocks(" device m.x\n vth 0.5\n weff garbled\n") == [{"vth": 0.5}]
    assert blocks(" device m.x\n model x:m.1\n vth 0.5\n model x:m.1\n u0 0.03\n") == \
        [{"vth": 0.5}, {"u0": 0.03}]
