import csv
import os
import re
import subprocess
from pathlib import Path

import pytest

from nicecap.__main__ import instance_from_sch
from nicecap.primitives import mirror
from nicecap.primitives.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.62
IIN = 10e-6

# instance, its bench bias (vcas, output at the middle of its range), in the bench's print order
BENCH = [("mirror_n", 1.0, 0.9), ("mirror_p", 0.15, 0.7)]


def sizes(cell):
    module, values = instance_from_sch(ROOT / "xschem" / f"{cell}.sch")
    assert module is mirror
    return values


def op_deck(values, vcas, vout):
    """Both branches finger by finger, as extracted, at the bench's bias and the tt models."""
    kind = values["kind"][0]
    model = f"sky130_fd_pr__{kind}fet_01v8"
    rail = "vss" if kind == "n" else "vdd"
    units, k = int(values["units"]), int(values["k"])
    lines = []
    for name, drain, gate, source, w, l, count in (
            ("m3", "iin", "vcas", "x1", values["wc_um"], values["lc_um"], units),
            ("m1", "x1", "iin", rail, values["w_um"], values["l_um"], units),
            ("m4", "out", "vcas", "x2", values["wc_um"], values["lc_um"], k * units),
            ("m2", "x2", "iin", rail, values["w_um"], values["l_um"], k * units)):
        lines += [f"X{name}_{i} {drain} {gate} {source} {rail} {model} W={w} L={l}"
                  for i in range(count)]
    feed = f"Iin vdd iin {IIN}" if kind == "n" else f"Iin iin 0 {IIN}"
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    m4, m2 = f"@m.xm4_0.m{model}", f"@m.xm2_0.m{model}"
    return "\n".join([
        "* output branch of the mirror at the bench's bias",
        f".lib {lib} tt",
        "Vss vss 0 0",
        f"Vdd vdd 0 {VDD}",
        feed,
        f"Vcas vcas 0 {vcas}",
        f"Vout out 0 {vout}",
        *lines,
        ".control",
        "op",
        f"print {m4}[gm] {m4}[gmbs] {m4}[gds] {m2}[gds]",
        ".endc",
        ".end",
    ]) + "\n"


def operating_point(tmp_path, values, vcas, vout):
    """gm, gmbs and gds of one finger of M4 and gds of one finger of M2."""
    deck = tmp_path / "op.sp"
    deck.write_text(op_deck(values, vcas, vout))
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    found = re.findall(r"^@m\.\S+\[(\w+)\]\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    assert [name for name, _ in found] == ["gm", "gmbs", "gds", "gds"], p.stdout
    gm4, gmbs4, gds4, gds2 = (float(v) for _, v in found)
    return gm4, gmbs4, gds4, gds2


def hand_rout_ohm(values, gm4, gmbs4, gds4, gds2):
    """Cascode output resistance, M4 and M2 each k units fingers in parallel:
    ro4 + ro2 (1 + (gm4 + gmbs4) ro4), about (gm4 + gmbs4) ro4 ro2."""
    fingers = int(values["k"]) * int(values["units"])
    ro4, ro2 = 1 / (fingers * gds4), 1 / (fingers * gds2)
    return ro4 + ro2 * (1 + fingers * (gm4 + gmbs4) * ro4)


def bench_rout_tt():
    """The bench's rout_Mohm at tt, by instance (needs `make build`)."""
    p = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mirror", "--corner", "tt",
                        "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    table = ROOT / "build/signoff/primitives.sim.mirror/spec/values.csv"
    with table.open() as f:
        found = [float(r["value"]) for r in csv.DictReader(f)
                 if r["row"] == "mirror_rout" and r["where"] == "tt"]
    assert len(found) == len(BENCH), p.stdout
    return dict(zip((cell for cell, _, _ in BENCH), found))


@pytest.fixture(scope="module")
def bench():
    return bench_rout_tt()


@pytest.mark.parametrize("cell, vcas, vout", BENCH)
def test_output_resistance_at_mid_range(tmp_path, bench, cell, vcas, vout):
    values = sizes(cell)
    rout = hand_rout_ohm(values, *operating_point(tmp_path, values, vcas, vout)) / 1e6
    # The small-signal formula leaves out only the gate leakage and the junctions, so it
    # agrees closely; a factor of 2 in either direction falls far outside.
    ratio = rout / bench[cell]
    assert 0.8 < ratio < 1.25, (cell, rout, bench[cell])


def test_hand_formula_on_known_conductances():
    values = {"k": "2", "units": "4"}
    # 8 fingers: ro4 = 1 Mohm, ro2 = 0.5 Mohm, gm4 + gmbs4 = 400 uS
    rout = hand_rout_ohm(values, 40e-6, 10e-6, 1 / 8e6, 1 / 4e6)
    assert rout == pytest.approx(1e6 + 0.5e6 * (1 + 400e-6 * 1e6))


# PATTERN

@pytest.mark.parametrize("units, k", [(4, 1), (8, 1), (2, 2), (4, 2), (6, 2), (4, 3), (2, 4)])
def test_pattern_is_a_palindrome_with_one_centroid(units, k):
    pairs = mirror.pattern(units, k)
    assert pairs == pairs[::-1]
    assert 2 * pairs.count("A") == units and 2 * pairs.count("B") == k * units
    centre = {side: sum(i for i, s in enumerate(pairs) if s == side) / pairs.count(side)
              for side in "AB"}
    assert centre["A"] == centre["B"] == (len(pairs) - 1) / 2


def test_pattern_interleaves():
    assert mirror.pattern(4, 1) == ["A", "B", "B", "A"]
    assert mirror.pattern(4, 2) == ["B", "A", "B", "B", "A", "B"]


# PARAMETERS

@pytest.mark.parametrize("values, words", [
    ({"k": "0"}, "must be 1 or more"),
    ({"units": "3", "k": "2"}, "must be even"),
    ({"units": "2", "k": "1"}, "multiple of 4"),
    ({"units": "6", "k": "3"}, "multiple of 4"),
    ({"w_um": "0.415"}, "below the kit minimum"),
    ({"wc_um": "0.415"}, "below the kit minimum"),
    ({"l_um": "0.145"}, "below the kit minimum"),
    ({"lc_um": "0.145"}, "below the kit minimum"),
    ({"w_um": "0.735"}, "2 metal2 buses"),
    ({"wc_um": "1.615"}, "4 metal2 buses"),
    ({"kind": "nfet"}, "one of"),
])
def test_bad_parameter_refused(values, words):
    with pytest.raises(ParamError, match=words):
        mirror.draw("m", **values)


@pytest.mark.parametrize("values", [
    {"k": "1", "units": "4"},
    {"units": "2", "k": "2"},
    {"w_um": "0.74", "wc_um": "1.62", "l_um": "0.15", "lc_um": "0.15"},
    {"kind": "pmos", "w_um": "0.74", "wc_um": "1.62", "l_um": "0.15", "lc_um": "0.15"},
])
def test_parameter_at_its_limit_is_drawn(values):
    assert mirror.draw("m", **values).shapes
