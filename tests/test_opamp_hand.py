import math
import re
import subprocess
from pathlib import Path

import pytest

from kit import COMBINED, mim_fF, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CC_UM = 24.5                       # the Miller capacitor's side in xschem/opamp.sch
BETA = 2.9 / (2.9 + 7.1)           # the settling bench's feedback factor

OP_DECK = """* the op-amp as a follower at vcm = 0.45 V with 10 pF, tt
.lib {lib} tt
.include {netlist}
Vdd vdd 0 1.62
Ib vdd ib 2u
Vcm cm 0 0.45
Xa vdd 0 ib cm o o opamp
CL o 0 10p
.control
op
show m.xa.x1.xm2.msky130_fd_pr__pfet_01v8 : gm gds
show m.xa.x2.xm4.msky130_fd_pr__nfet_01v8 : gm gds
show m.xa.x2.xm2.msky130_fd_pr__nfet_01v8 : gds
show m.xa.xmn6.msky130_fd_pr__nfet_01v8 : gm gds
show m.xa.xmp7.msky130_fd_pr__pfet_01v8 : gds
.endc
.end
"""
DEVICES = ("pair", "cascode", "mirror", "second", "load")


def operating_point(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text(OP_DECK.format(lib=COMBINED / "sky130.lib.spice",
                                   netlist=ROOT / "build/spice/opamp.spice"))
    spiceinit(tmp_path)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "Fatal" not in p.stdout + p.stderr, p.stdout + p.stderr
    blocks = re.split(r"^\s+device\s", p.stdout, flags=re.M)[1:]
    assert len(blocks) == len(DEVICES), p.stdout
    found = {}
    for name, block in zip(DEVICES, blocks):
        found[name] = {k: float(v) for k, v in re.findall(r"^\s+(gm|gds)\s+(\S+)", block, re.M)}
        assert found[name], block
    return found


def bench_tt():
    p = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "opamp", "--schematic",
                        "--corner", "tt", "--samples", "0"], cwd=ROOT, capture_output=True,
                       text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    # the full list of figures is in the run's log; the summary line is cut short
    log = ROOT / "build/signoff/opamp.sim.opamp/spec/opamp/tt/run.log"
    found = {k.lower(): float(v) for k, v in
             re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)}
    for name in ("gain_db", "fu_mhz", "settle_time_ns"):
        assert name in found, log
    return found


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Needs `make build` for build/spice/opamp.spice."""
    return operating_point(tmp_path_factory.mktemp("op")), bench_tt()


def unity_gain_MHz(op):
    return op["pair"]["gm"] / (2 * math.pi * mim_fF(CC_UM) * 1e-15) / 1e6


def test_unity_gain_frequency(figures):
    op, bench = figures
    assert 0.7 < unity_gain_MHz(op) / bench["fu_mhz"] < 1.3, (unity_gain_MHz(op), bench)


def test_dc_gain(figures):
    op, bench = figures
    cascode = op["cascode"]["gds"] * op["mirror"]["gds"] / op["cascode"]["gm"]
    first = op["pair"]["gm"] / (op["pair"]["gds"] + cascode)
    second = op["second"]["gm"] / (op["second"]["gds"] + op["load"]["gds"])
    hand_dB = 20 * math.log10(first * second)
    assert abs(hand_dB - bench["gain_db"]) < 6, (hand_dB, bench["gain_db"])


def test_settling_time_from_the_closed_loop_pole(figures):
    op, bench = figures
    tau_ns = 1e3 / (BETA * 2 * math.pi * unity_gain_MHz(op))
    hand_ns = math.log(1000) * tau_ns            # to 0.1 %, no slewing
    assert 0.6 < hand_ns / bench["settle_time_ns"] < 1.6, (hand_ns, bench["settle_time_ns"])
