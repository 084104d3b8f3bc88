import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from nicecap.__main__ import instance_from_sch
from nicecap.primitives import diffpair
from nicecap.primitives.params import ParamError
from kit import vth_coefficient

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"


@pytest.mark.parametrize("per_side", [2, 4, 8])
def test_pattern_shares_drains_within_a_side_and_keeps_sources_at_the_ends(per_side):
    sides = diffpair.pattern(per_side)
    assert sides.count("A") == sides.count("B") == per_side
    # fingers 2j and 2j+1 share a drain strip
    assert all(sides[2 * j] == sides[2 * j + 1] for j in range(per_side))
    if per_side % 4 == 0:
        centre = {s: sum(i for i, x in enumerate(sides) if x == s) / per_side for s in "AB"}
        assert centre["A"] == centre["B"]


def test_two_rows_cross_couple():
    # the second row is the first mirrored with its A fingers on side B
    sides = diffpair.pattern(2)
    assert sides == ["A", "A", "B", "B"]
    swapped = ["B" if s == "A" else "A" for s in sides]
    centre = {s: sum(i for i, x in enumerate(sides + swapped) if x == s) for s in "AB"}
    assert centre["A"] == centre["B"]


@pytest.mark.parametrize("values, words", [
    ({"fingers": "6"}, "multiple of 4"),
    ({"fingers": "2"}, "multiple of 4"),
    ({"w_um": "1.64", "fingers": "4"}, "below the kit minimum"),     # 0.41 um a finger
    ({"w_um": "8.01", "fingers": "4"}, "off the 5 nm grid"),
    ({"l_um": "0.195"}, "too short for a contact on every gate"),
    ({"rows": "3"}, "one of"),
    ({"kind": "nmos"}, "one of"),
])
def test_bad_parameter_refused(values, words):
    with pytest.raises(ValueError, match=words):
        diffpair.draw("p", **values)


def test_smallest_pair_is_drawn():
    assert diffpair.draw("p", w_um="1.68", l_um="0.2", fingers="4").shapes


def nfet_scale(w_um, l_um):
    """The kit's nfet_01v8 scales its Vth draw, mismatch included, by a factor of W and L."""
    text = (KIT / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    m = re.search(r"delvto = \{swx_vth\*\(([\d.]+)\*([\d.]+)/l\+([\d.]+)\)\*\(([\d.]+)\*([\d.]+)/w"
                  r"\+([\d.]+)\)\*\(([\d.]+)\*([\d.]+)/\(w\*l\)\+([\d.]+)\)\}", text[start:])
    assert m, "the nfet_01v8 delvto line has another form"
    c = [float(x) for x in m.groups()]
    return ((c[0] * c[1] / l_um + c[2]) * (c[3] * c[4] / w_um + c[5])
            * (c[6] * c[7] / (w_um * l_um) + c[8]))


def sigma_from_samples():
    p = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "diffpair", "--corner", "tt",
                        "--samples", "40"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("diffpair tt mismatch:")), "")
    found = dict(re.findall(r"(\w+)=[-0-9.e]+\.\.[-0-9.e]+\(sigma ([0-9.e+-]+)\)", line))
    assert "offset_mc_mv" in found and "nfet_offset_mc_mv" in found, p.stdout
    return float(found["offset_mc_mv"]), float(found["nfet_offset_mc_mv"])


def test_offset_sigma_against_the_vth_coefficient():
    """Needs `make build`. Each finger is its own device in the extracted netlist and draws
    its own Vth, so a side of total area W L has sigma(Vth) = A / sqrt(W L), and the
    offset sqrt(2) times that."""
    pfet_mV, nfet_mV = sigma_from_samples()
    p = {k: float(v) for k, v in instance_from_sch(ROOT / "xschem/diffpair_p.sch")[1].items()
         if k != "kind"}
    n = {k: float(v) for k, v in instance_from_sch(ROOT / "xschem/diffpair_n.sch")[1].items()
         if k != "kind"}
    # the pfet's mismatch term is not scaled
    hand_p = math.sqrt(2) * vth_coefficient("pfet_01v8") / math.sqrt(p["w_um"] * p["l_um"]) * 1e3
    hand_n = (math.sqrt(2) * vth_coefficient("nfet_01v8") / math.sqrt(n["w_um"] * n["l_um"]) * 1e3
              * nfet_scale(n["w_um"] / n["fingers"], n["l_um"]))
    assert 0.7 < pfet_mV / hand_p < 1.3, (pfet_mV, hand_p)
    assert 0.7 < nfet_mV / hand_n < 1.3, (nfet_mV, hand_n)
