import math
import re
import subprocess
from pathlib import Path

import pytest

from kit import COMBINED, spiceinit, vth_coefficient

ROOT = Path(__file__).resolve().parents[1]
A = 6 / 7                          # a = B / (B + F) at tau = 7
PAIR_W_UM, PAIR_L_UM = 120, 0.5    # a side of the comparator's pair, xschem/comparator.sch
LATCH_W_UM, LATCH_L_UM = 8, 0.15   # each latch pfet
NFET_RESET_W_UM, NFET_RESET_L_UM = 0.5, 0.15   # MRXP, MRXN, MROP and MRON
PAIR_SHIFT_mV = 2.0
LATCH_SHIFT_mV = 10.0
RESET_SHIFT_mV = 100.0

GAIN_DECK = """* node s of the network at V_hi against w, the comparator held in reset
.lib {lib} tt
.include {network}
.include {comparator}
Vdd vdd 0 1.62
Vcm vcm 0 0.45
Vrefp vrefp 0 0.75
Vrefn vrefn 0 0.15
Vw w 0 pwl(0 0.60 390n 0.60 391n 0.70)
Vin vin 0 0.45
Vlo lo 0 0
Vpts pts 0 pulse(1.62 0 250n 1n 1n 129n 400n)
Vpw pw 0 pulse(0 1.62 105n 1n 1n 146n 400n)
Vzw zw 0 pulse(1.62 0 103n 1n 1n 150n 400n)
Xn s r w vin vcm vrefp vrefn pts pts pw zw lo lo lo lo vdd vdd vdd vdd vdd lo lo vdd 0 lookahead_hi
Xc r s lo vdd q qb vdd 0 comparator
.control
tran 1n 800n
meas tran s1 find v(s) at=300n
meas tran s2 find v(s) at=700n
let k = -(s2 - s1) / ({a} * 0.1)
echo "k = $&k"
.endc
.end
"""


def run(deck, folder):
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True,
                       timeout=900, cwd=folder)
    assert p.returncode == 0, p.stdout + p.stderr
    errors = [ln for ln in p.stdout.splitlines() if re.match(r"\s*error", ln, re.I)]
    assert not errors, errors
    return {k.lower(): float(v) for k, v in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", p.stdout, re.M)}


def bench_deck(comparator):
    """benches/comparator.sp at tt on the schematic netlists, its first segment only and
    without mismatch: the offsets it prints are the trip errors of that segment."""
    body = (ROOT / "benches/comparator.sp").read_text()
    title, rest = body.split("\n", 1)
    assert ".csparam mismatch = {MC_MM_SWITCH}" in rest
    rest = rest.replace(".csparam mismatch = {MC_MM_SWITCH}", ".csparam mismatch = 1")
    header = (f".lib {COMBINED / 'sky130.lib.spice'} tt\n.param vdd=1.62\n.temp 27\n"
              f".include {ROOT / 'build/spice/lookahead_hi.spice'}\n"
              f".include {ROOT / 'build/spice/lookahead_lo.spice'}\n"
              f".include {comparator}\n")
    return f"{title}\n{header}{rest}"


def comparator_with(tmp_path, name, old, new, source):
    """The comparator's schematic netlist with one connection changed and a source added."""
    text = (ROOT / "build/spice/comparator.spice").read_text()
    assert text.count(old) == 1, old
    head = ".subckt comparator inp inn st rst q qb vdd vss\n"
    assert text.count(head) == 1, head
    text = text.replace(old, new).replace(head, head + source + "\n")
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def gain(tmp_path_factory):
    """Needs `make build` for the schematic netlists in build/spice."""
    folder = tmp_path_factory.mktemp("gain")
    deck = GAIN_DECK.format(lib=COMBINED / "sky130.lib.spice", a=A,
                            network=ROOT / "build/spice/lookahead_hi.spice",
                            comparator=ROOT / "build/spice/comparator.spice")
    return run(deck, folder)["k"]


@pytest.fixture(scope="module")
def shifts(tmp_path_factory):
    """The first segment's trip error of both comparators, as drawn, with 2 mV in series with
    the pair's inn gate, with 10 mV in series with one latch pfet's gate, and with 100 mV in
    series with the gate of the reset nfet on xp and of that on op."""
    base = tmp_path_factory.mktemp("shift")
    pair = comparator_with(base, "pair", "x1 xp xn inp inn tp vdd diffpair_pfet",
                           "x1 xp xn inp innk tp vdd diffpair_pfet",
                           f"Vk innk inn {PAIR_SHIFT_mV}m")
    latch = comparator_with(base, "latch", "XMLA op on xp vdd", "XMLA op onk xp vdd",
                            f"Vk onk on {LATCH_SHIFT_mV}m")
    reset_x = comparator_with(base, "reset_x", "XMRXP xp stbr vss vss",
                              "XMRXP xp stbrk vss vss", f"Vk stbrk stbr {RESET_SHIFT_mV}m")
    reset_o = comparator_with(base, "reset_o", "XMROP op stbr vss vss",
                              "XMROP op stbrk vss vss", f"Vk stbrk stbr {RESET_SHIFT_mV}m")
    out = {}
    for name, netlist in (("drawn", ROOT / "build/spice/comparator.spice"), ("pair", pair),
                          ("latch", latch), ("reset_x", reset_x), ("reset_o", reset_o)):
        folder = base / name
        folder.mkdir()
        out[name] = run(bench_deck(netlist), folder)
    return out


def test_network_gain_against_its_capacitors(gain):
    # 12 units of w and 16 of u against 28 on the node: k = 14 / 28 with no parasitics. The
    # node's own parasitics and the comparator's input can only lower it, by a few units.
    ideal = 14 / 28
    assert 0.85 < gain / ideal <= 1.0, gain


def test_trip_shift_of_a_known_pair_mismatch(gain, shifts):
    # 2 mV more on the gate of node s's side of the pair: the comparator flips when r is 2 mV
    # above s, which is 2 mV / k more of w^ above the level
    hand = PAIR_SHIFT_mV / gain
    for level in ("hi", "lo"):
        shift = shifts["pair"][f"offset_{level}_mv"] - shifts["drawn"][f"offset_{level}_mv"]
        assert 0.8 < shift / hand < 1.25, (level, shift, hand)


def test_reset_nfets_are_off_before_the_tail_turns_on(shifts):
    # On the slow stb the reset nfets still pulled xp and xn down while the tail turned on,
    # and their gates moved the trip by 0.059 mV of w^ per mV. On stbr they are off by then.
    for level in ("hi", "lo"):
        shift = shifts["reset_x"][f"offset_{level}_mv"] - shifts["drawn"][f"offset_{level}_mv"]
        assert abs(shift) / RESET_SHIFT_mV < 0.02, (level, shift)


def test_referred_offset_against_the_kit_coefficient(gain, shifts):
    """The offset sigma referred to w^ by hand: the pair's Vth mismatch, and that of the latch
    pfets and of the reset nfets on xp, xn, op and on, each through the sensitivity that its
    case measures, over k, against the comparator bench's 40 samples at tt."""
    pfet_Vum = vth_coefficient("pfet_01v8")
    nfet_Vum = vth_coefficient("nfet_01v8")

    def share(case, coefficient_Vum, w_um, l_um, shift_mV):
        sensitivity = abs(shifts[case]["offset_hi_mv"] - shifts["drawn"]["offset_hi_mv"]) \
            * gain / shift_mV
        return math.sqrt(2) * coefficient_Vum / math.sqrt(w_um * l_um) * 1e3 * sensitivity

    pair_mV = math.sqrt(2) * pfet_Vum / math.sqrt(PAIR_W_UM * PAIR_L_UM) * 1e3
    parts = [pair_mV, share("latch", pfet_Vum, LATCH_W_UM, LATCH_L_UM, LATCH_SHIFT_mV),
             share("reset_x", nfet_Vum, NFET_RESET_W_UM, NFET_RESET_L_UM, RESET_SHIFT_mV),
             share("reset_o", nfet_Vum, NFET_RESET_W_UM, NFET_RESET_L_UM, RESET_SHIFT_mV)]
    hand = math.hypot(*parts) / gain
    p = subprocess.run(["signoff", "sim", "signoff/cacc.toml", "comparator", "--corner", "tt",
                        "--samples", "40"], cwd=ROOT, capture_output=True, text=True,
                       timeout=3600)
    assert p.returncode == 0, p.stdout + p.stderr
    line = next((ln for ln in p.stdout.splitlines()
                 if ln.startswith("comparator tt mismatch:")), "")
    found = dict(re.findall(r"(\w+)=[-0-9.e]+\.\.[-0-9.e]+\(sigma ([0-9.e+-]+)\)", line))
    assert "offset_hi_mv" in found, p.stdout
    sigma = float(found["offset_hi_mv"])
    assert 0.7 < sigma / hand < 1.4, (sigma, hand, parts)
