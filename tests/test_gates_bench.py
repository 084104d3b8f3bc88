import re
import subprocess
from pathlib import Path

import pytest

from kit import COMBINED, spiceinit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/gates.sp"
CELLS = ("inv1", "inv4", "nand2", "nor2", "dffr")
HALF = 0.81
WAVES = ("a", "b", "y1", "y4", "yn", "yr")

# stand-ins, each replacing one cell of the bench
NAND_AS_AND = """.subckt nand2 a b y vdd vss
Xg a b n vdd vss nand2_real
Xi n y vdd vss inv1
.ends
"""
DFFR_ON_FALLING_EDGE = """.subckt dffr d clk rst q qb vdd vss
Xi clk clkn vdd vss inv1
Xf d clkn rst q qb vdd vss dffr_real
.ends
"""
DFFR_Q_STUCK = """.subckt dffr d clk rst q qb vdd vss
Xf d clk rst qi qb vdd vss dffr_real
Rq q vss 1k
.ends
"""


def offset_inverter(offset):
    """A DUT inverter whose levels sit `offset` volts inside the rails."""
    return (".subckt inv1_dut a y vdd vss\n"
            f"By y vss V = V(a) < {HALF} ? 1.62 - {offset} : {offset}\n.ends\n")


def run(tmp_path, replace=None, extra="", dut_inverter=None, waves=False, setup=True):
    """Figures of the bench on xschem's netlists of the cells (make build writes them) at tt;
    `replace` renames one cell to NAME_real, for a stand-in in `extra`. Without `setup` the
    setup search is cut, which saves two thirds of the run."""
    parts = [f".lib {COMBINED / 'sky130.lib.spice'} tt", ".param vdd=1.62"]
    for cell in CELLS:
        text = (ROOT / f"build/spice/{cell}.spice").read_text()
        if cell == replace:
            text = re.sub(rf"^\.subckt {cell} ", f".subckt {cell}_real ", text, flags=re.M)
        parts.append(text)
    parts.append(extra)
    bench = BENCH.read_text()
    title, body = bench.split("\n", 1)
    if dut_inverter:
        assert body.count("X1 a y1 vdd vss inv1\n") == 1
        body = body.replace("X1 a y1 vdd vss inv1\n", "X1 a y1 vdd vss inv1_dut\n")
    if not setup:
        start, end = body.index("* SETUP\n* The least"), body.index(".endc")
        body = body[:start] + body[end:]
    if waves:
        body = body.replace("tran 0.1n 360n\n", "tran 0.1n 360n\nwrdata waves.txt "
                            + " ".join(f"v({w})" for w in WAVES) + "\n", 1)
    deck = tmp_path / "gates.sp"
    deck.write_text(title + "\n" + "\n".join(parts) + "\n" + body)
    spiceinit(tmp_path)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert "Fatal" not in out, out
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)
               if re.fullmatch(r"[-+0-9.eE]+", v)}
    return figures, out


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return (*run(folder, waves=True), folder)


def test_schematic_cells_make_no_error(clean):
    figures, out, _ = clean
    assert figures["errors"] == 0 and figures["checks"] == 426, out
    for name in ("inv1", "inv4", "nand2", "nor2"):
        for edge in ("rise", "fall"):
            assert 0.05 < figures[f"{name}_{edge}_ns"] < 1, (name, edge)
    assert 0 < figures["setup_ns"] < 0.8 and 0 < figures["clk_q_rise_ns"] < 2


def crossings(t, v):
    """(time, rising) of each crossing of HALF, by linear interpolation."""
    found = []
    for i in range(1, len(t)):
        if (v[i - 1] - HALF) * (v[i] - HALF) < 0:
            at = t[i - 1] + (HALF - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            found.append((at, v[i] > v[i - 1]))
    return found


def test_worst_delays_are_the_worst_of_every_edge(clean):
    figures, _, folder = clean
    rows = [list(map(float, line.split())) for line in
            (folder / "waves.txt").read_text().splitlines() if line.strip()]
    t = [row[0] for row in rows]
    wave = {w: [row[2 * i + 1] for row in rows] for i, w in enumerate(WAVES)}
    inputs = sorted(crossings(t, wave["a"]) + crossings(t, wave["b"]))
    for name, node in (("inv1", "y1"), ("inv4", "y4"), ("nand2", "yn"), ("nor2", "yr")):
        worst = {True: 0.0, False: 0.0}
        delays = []
        for at, rising in crossings(t, wave[node]):
            start = max(x for x, _ in inputs if x < at)
            delays.append(at - start)
            worst[rising] = max(worst[rising], at - start)
        # unequal delays, so the worst is a real pick
        assert len(set(round(d * 1e12) for d in delays)) > 1, name
        assert figures[f"{name}_rise_ns"] == pytest.approx(worst[True] * 1e9, abs=0.002)
        assert figures[f"{name}_fall_ns"] == pytest.approx(worst[False] * 1e9, abs=0.002)


def test_a_wrong_gate_is_counted(tmp_path):
    figures, out = run(tmp_path, "nand2", NAND_AS_AND, setup=False)
    # its output is wrong in all 11 states, and nothing else is
    assert figures["errors"] == 11 and figures["checks"] == 426, out


def test_a_flip_flop_on_the_wrong_edge_is_counted(tmp_path):
    figures, out = run(tmp_path, "dffr", DFFR_ON_FALLING_EDGE, setup=False)
    assert figures["errors"] > 0, out


def test_a_dead_output_fails(tmp_path):
    figures, out = run(tmp_path, "dffr", DFFR_Q_STUCK, setup=False)
    # every sample at which q should be 1, and the clock-to-q measure that finds no edge
    assert figures["errors"] > 0 and "failed" in out, out


@pytest.mark.parametrize("offset, errors", [(0.161, 0), (0.163, 11)])
def test_a_level_past_a_tenth_of_vdd_is_an_error(tmp_path, offset, errors):
    # vdd / 10 = 0.162 V; the stand-in's levels are 1 mV inside or outside it at every sample
    figures, out = run(tmp_path, extra=offset_inverter(offset), dut_inverter=True,
                       setup=False)
    assert figures["errors"] == errors, out
