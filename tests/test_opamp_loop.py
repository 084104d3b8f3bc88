import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kit import COMBINED, spiceinit
from nicecap.classic import ClassicError, parse_log

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/opamp.sp"
LOOPS = {12: "pm_deg", 5: "pm_hold_deg", 6: "pm_autozero_deg", 7: "pm_integrate_inc_deg",
         8: "pm_integrate_g8_deg", 9: "pm_gap_deg"}
PEAKS = {5: "peak_hold_db", 6: "peak_autozero_db", 7: "peak_integrate_inc_db",
         8: "peak_integrate_g8_db", 9: "peak_gap_db"}

# A linear stand-in for the op-amp, with the real one's weak spot: its Miller network's
# resistor lifts the loop gain above unity again at tens of MHz when the output is lightly
# loaded, its input capacitance loads the feedback node, and a pole near 300 MHz takes the
# phase there. G1 is controlled by (inp - inn), or by ctl in the copy that breaks it.
STAND_IN = """.subckt {name} vdd vss ibias inp inn out{ctl}
Rib ibias vss 100k
Rt1 vdd tail 1meg
Rt2 tail vss 2meg
Rv1 vdd vbt 1meg
Rv2 vbt vss 1meg
Cinn inn vss 0.25p
Cinp inp vss 0.25p
G1 o1 vss {control} {gm1}
R1 o1 vss 20meg
C1 o1 vss 0.23p
RZ o1 z {rz}
CC z out 1.2p
R2 o1 o1b 2k
C2 o1b vss 0.3p
G2 out vss o1b vss 900u
Ro out vss 50k
Co out vss 0.05p
.ends
"""


def stand_in(gm1="95u", rz="12k", broken=False):
    return STAND_IN.format(name="opamp_rr" if broken else "opamp", ctl=" ctl" if broken else "",
                           control="ctl vss" if broken else "inp inn", gm1=gm1, rz=rz)


def header(cells):
    return "\n".join([".param vdd=1.62", ".param MC_MM_SWITCH=0",
                      f".lib {COMBINED / 'sky130.lib.spice'} tt", ".temp 27",
                      ".option reltol=1e-4", cells])


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    return p.stdout


def bench_figures(folder, cells):
    body = BENCH.read_text().split("\n", 1)[1]
    out = run(folder, "bench", "opamp bench on the stand-in\n" + header(cells) + "\n" + body)
    return out, {k: values[-1] for k, values in parse_log(out, {}).items()}


def loop_lines(k):
    """The bench's capacitors and resistors of loop k."""
    found = [ln for ln in BENCH.read_text().splitlines()
             if re.match(rf"(Cf|Rf|Cs|CL){k} ", ln)]
    assert found, k
    return found


def margins(f, t):
    """Every unity crossing of t, with its phase margin, in deg."""
    db, ph = 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))
    found = []
    for i in range(len(f) - 1):
        if db[i] * db[i + 1] <= 0 and db[i] != db[i + 1]:
            w = db[i] / (db[i] - db[i + 1])
            found.append(180 + ph[i] + w * (ph[i + 1] - ph[i]))
    return found


def second_simulation(folder):
    """Each loop again, once with the stand-in's G1 driven by a source of its own, whose
    return is the loop gain (Bode's return ratio), and once closed with 1 V at inp."""
    lines = [stand_in(), stand_in(broken=True)]
    for k in LOOPS:
        loads = []
        for ln in loop_lines(k):
            name, a, b, value = ln.split()
            nodes = {f"o{k}": f"ro{k}", f"s{k}": f"rs{k}"}
            loads.append(f"{name}r {nodes.get(a, a)} {nodes.get(b, b)} {value}")
        lines += loads + [f"Vs{k} rn{k} rs{k} 0", f"Vc{k} ctl{k} 0 dc 0 ac 1",
                          f"X{k} vdd 0 ib cm rn{k} ro{k} ctl{k} opamp_rr"]
        lines += loop_lines(k) + [f"Vs{k}c n{k} s{k} 0", f"Vp{k} p{k} cm dc 0 ac 1",
                                  f"Xc{k} vdd 0 ib p{k} n{k} o{k} opamp"]
    lines += ["Vdd vdd 0 1.62", "Ib vdd ib 2u", "Vcm cm 0 0.45", ".control", "op",
              "ac dec 40 10 1g",
              "wrdata loops.txt " + " ".join(f"v(rn{k}) v(o{k})" for k in LOOPS),
              ".endc", ".end"]
    run(folder, "loops", "return ratios of the stand-in\n" + header("") + "\n"
        + "\n".join(lines) + "\n")
    data = np.loadtxt(folder / "loops.txt")
    f = data[:, 0]
    found = {}
    for i, k in enumerate(LOOPS):
        rr = data[:, 6 * i + 1] + 1j * data[:, 6 * i + 2]
        closed = np.abs(data[:, 6 * i + 4] + 1j * data[:, 6 * i + 5])
        found[k] = (margins(f, rr), 20 * np.log10(closed.max() / closed[0]))
    return found


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    spiceinit(folder)
    (folder / "cells.spice").write_text(stand_in())
    _, bench = bench_figures(folder, ".include cells.spice")
    return bench, second_simulation(folder)


CROSSINGS = {12: "crossings_follower", 5: "crossings_hold", 6: "crossings_autozero",
             7: "crossings_integrate_inc", 8: "crossings_integrate_g8", 9: "crossings_gap"}


def test_every_crossing_is_counted(loops):
    bench, exact = loops
    assert max(len(exact[k][0]) for k in LOOPS) >= 3, "the stand-in lost its second crossings"
    for k in LOOPS:
        assert bench[CROSSINGS[k]] == len(exact[k][0]), k


@pytest.mark.parametrize("k", LOOPS)
def test_margin_is_the_least_over_the_return_ratios_crossings(loops, k):
    bench, exact = loops
    crossings, _ = exact[k]
    assert crossings, k
    assert bench[LOOPS[k]] == pytest.approx(min(crossings), abs=0.5)


@pytest.mark.parametrize("k", PEAKS)
def test_peaking_is_that_of_the_closed_loop(loops, k):
    bench, exact = loops
    _, peak = exact[k]
    assert bench[PEAKS[k]] == pytest.approx(peak, abs=0.05)


def test_cycle_figures_are_the_worst_configuration(loops):
    bench, _ = loops
    assert bench["pm_cycle_deg"] == min(bench[LOOPS[k]] for k in (5, 6, 7, 8, 9))
    assert bench["peak_cycle_db"] == max(bench[PEAKS[k]] for k in PEAKS)


def test_loop_without_a_unity_crossing_reads_as_a_miss(tmp_path):
    spiceinit(tmp_path)
    (tmp_path / "cells.spice").write_text(stand_in(gm1="1n", rz="1"))
    body = BENCH.read_text().split("\n", 1)[1]
    out = run(tmp_path, "bench", "opamp bench on the stand-in\n"
              + header(".include cells.spice") + "\n" + body)
    assert "no unity crossing in loop 6" in out
    assert re.search(r"^pm_autozero_deg = -999\s*$", out, re.M), out[-2000:]
    # the follower's unity-gain frequency has no crossing to find either, which voids the run
    with pytest.raises(ClassicError, match="fu_hz"):
        parse_log(out, {})
