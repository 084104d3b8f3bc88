import math
import re
import subprocess
from pathlib import Path

import pytest

from nicecap.__main__ import instance_from_sch, main
from nicecap.primitives import caparray
from nicecap.primitives.params import ParamError
from kit import COMBINED, cap_parameter, mim_fF

ROOT = Path(__file__).resolve().parents[1]
UNIT_UM = float(instance_from_sch(ROOT / "xschem/caparray_ref.sch")[1]["unit_um"])


@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6])
def test_every_bit_sits_about_the_centre(bits):
    rows, columns = caparray.grid(bits)
    where = caparray.placement(bits)
    assert sorted(where) == [(r, c) for r in range(rows) for c in range(columns)]
    units = caparray.bit_units(bits)
    for k in range(bits):
        cells = [cell for cell, bit in where.items() if bit == k]
        assert len(cells) == units[k]
        if units[k] > 1:
            assert sum(2 * r - rows + 1 for r, _ in cells) == 0
            assert sum(2 * c - columns + 1 for _, c in cells) == 0
    # the two one-unit bits mirror each other through the centre
    (r0, c0), = [cell for cell, bit in where.items() if bit == 0]
    (r1, c1), = [cell for cell, bit in where.items() if bit == 1]
    assert (r0 + r1, c0 + c1) == (rows - 1, columns - 1)


@pytest.mark.parametrize("values, words", [
    ({"unit_um": "1.995"}, "smallest cap_mim_m3_1"),
    ({"bits": "7"}, "one of"),
    ({"bits": "1"}, "one of"),
    ({"unit_um": "x"}, "not a length"),
])
def test_bad_parameter_refused(values, words):
    with pytest.raises(ParamError, match=words):
        caparray.draw("a", **values)


def test_smallest_unit_is_drawn():
    cell = caparray.draw("a", unit_um="2", bits="2")
    assert sum(1 for layer, _ in cell.shapes if layer == "mimcap") == 2 + 10


@pytest.mark.parametrize("unit_um", ["4.275", "2.375", "2.305"])
def test_unit_of_odd_grid_steps_is_drawn(unit_um):
    # half such a unit is off the grid: the dummies' via3 and the bridges sit 2.5 nm low
    cell = caparray.draw("a", unit_um=unit_um)
    unit = round(float(unit_um) * 1000)
    caps = [r for layer, r in cell.shapes if layer == "mimcap"]
    assert len(caps) == 8 + 16
    assert all(r.w == unit and r.h == unit for r in caps)
    m4 = [r for layer, r in cell.shapes if layer == "m4"]
    across = [r for r in m4 if r.h == caparray.BRIDGE_W]       # dummies' and row bridges
    up = [r for r in m4 if r.w == caparray.BRIDGE_W]           # column bridges
    assert len(across) > 16 and up
    for b in across:
        cap = next(c for c in caps if c.y0 <= b.y0 and b.y1 <= c.y1)
        assert (b.y0 + b.y1) - (cap.y0 + cap.y1) == -5
    for b in up:
        cap = next(c for c in caps if c.x0 <= b.x0 and b.x1 <= c.x1)
        assert (b.x0 + b.x1) - (cap.x0 + cap.x1) == -5
    assert sum(1 for layer, _ in cell.shapes if layer == "via3") == 16


@pytest.mark.parametrize("unit_um", ["4.275", "2.375", "2.305"])
def test_unit_of_odd_grid_steps_builds_in_magic(tmp_path, unit_um):
    assert main(["build", "caparray", f"unit_um={unit_um}", "--name", "x",
                 "--out", str(tmp_path)]) == 0
    assert "<< mimcap >>" in (tmp_path / "x.mag").read_text()


def test_reference_unit_keeps_its_centred_bridges():
    cell = caparray.draw("a", unit_um="18")
    caps = [r for layer, r in cell.shapes if layer == "mimcap"]
    vias = [r for layer, r in cell.shapes if layer == "via3"]
    for v in vias:
        cap = next(c for c in caps if c.y0 <= v.y0 and v.y1 <= c.y1)
        assert v.y0 + v.y1 == cap.y0 + cap.y1


def mismatch_coefficient():
    text = (COMBINED / "continuous/models_global.spice").read_text()
    m = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", text)
    assert m, "no sw_mm_cmim in the kit"
    return float(m.group(1))


def bench(*options):
    p = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "caparray", *options],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def figure(text, corner, name):
    line = next((ln for ln in text.splitlines() if ln.startswith(f"caparray {corner}:")), "")
    m = re.search(rf"\b{name}=([-0-9.eE+]+)", line)
    assert m, text
    return float(m.group(1))


@pytest.fixture(scope="module")
def tt():
    """Needs `make build`: the bench runs on the extracted caparray_ref."""
    return bench("--corner", "tt", "--samples", "40")


def test_unit_against_the_kit_area(tt):
    # the model's own area figure with its width bias
    assert 0.95 < figure(tt, "tt", "unit_ff") / mim_fF(UNIT_UM) < 1.05


def test_msb_sigma_against_the_kit_coefficient(tt):
    # sigma of C(bit 3) / (4 C(bit 0)): four units against one, sqrt(1/4 + 1) sigma_u; the
    # extracted wiring, which does not vary, dilutes it by C(mim) / C(unit)
    sigma_u = mismatch_coefficient() / (UNIT_UM + cap_parameter("sw_cap_mim_dw") * 1e6) * 100
    hand = math.sqrt(1 / 4 + 1) * sigma_u * mim_fF(UNIT_UM) / figure(tt, "tt", "unit_ff")
    line = next(ln for ln in tt.splitlines() if ln.startswith("caparray tt mismatch:"))
    sigma = float(re.search(r"msb_ratio_err_pct=[^(]*\(sigma ([0-9.eE+-]+)\)", line).group(1))
    assert 0.7 < sigma / hand < 1.3, (sigma, hand)


def test_expanded_output_is_ratiometric_at_the_cap_high_corner(tt):
    ss = bench("--corner", "ss_cold")
    # bit 3 dumped into bit 0 as the feedback unit: x^ = 4 w within 1 %
    msb = figure(ss, "ss_cold", "msb_ratio_err_pct")
    assert abs(msb) < 1
    # dividing the charge by the typical unit instead reads the cap-high corner high
    assert figure(ss, "ss_cold", "unit_ff") / figure(tt, "tt", "unit_ff") - 1 > 0.05
