import re
import subprocess
from pathlib import Path

import pytest

from kit import COMBINED, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss_cold"                 # the thinnest tail margin
TOLERANCE_MV = 2

# op-amp 1 of benches/opamp.sp, its tail margin read from MT itself
DECK = """* op-amp 1 of the bench at ss, -40 C: the tail margin from MT's own vdsat
.lib {lib} ss
.include {netlist}
.temp -40
Vdd vdd 0 1.62
Ib vdd ib 2u
Vcm cm 0 0.45
Vr r 0 0.45
Ri r f 100meg
Rf o f 100meg
Vi n f dc 0
CL o 0 10p
Xa vdd 0 ib cm n o opamp
.control
set num_threads=1
op
let vdsat = abs(@m.xa.xmt.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let margin = (v(vdd) - v(xa.tail)) * 1e3 - vdsat
echo "vdsat_mV = $&vdsat"
echo "margin_mV = $&margin"
.endc
.end
"""


def figures(text, names):
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    for name in names:
        assert name in found, text[-2000:]
    return found


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    """Needs `make build` for build/spice/opamp.spice."""
    deck = tmp_path_factory.mktemp("tail") / "tail.sp"
    deck.write_text(DECK.format(lib=COMBINED / "sky130.lib.spice",
                                netlist=ROOT / "build/spice/opamp.spice"))
    spiceinit(deck.parent)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       timeout=300, cwd=deck.parent)
    assert p.returncode == 0, p.stdout + p.stderr
    reference = figures(p.stdout, ("vdsat_mV", "margin_mV"))

    p = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "opamp", "--schematic",
                        "--corner", CORNER, "--samples", "0"], cwd=ROOT, capture_output=True,
                       text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    log = ROOT / f"build/signoff/opamp.sim.opamp/spec/opamp/{CORNER}/run.log"
    bench = figures(log.read_text(), ("tail_margin_mV",))
    return reference, bench


def test_replica_reads_the_tail_margin_of_mt(readings):
    reference, bench = readings
    # the tolerance is far below vdsat, so a swapped sign or a doubled vdsat fails
    assert reference["vdsat_mV"] > 10 * TOLERANCE_MV, reference
    assert abs(bench["tail_margin_mV"] - reference["margin_mV"]) < TOLERANCE_MV, \
        (bench, reference)
