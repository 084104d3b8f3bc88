import os
import re
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"


def cap_parameter(name):
    """A nominal figure of parameters_cap_nom.spice, such as sw_cap_mim_ca (F/um2)."""
    text = (COMBINED / "continuous/parameters_cap_nom.spice").read_text()
    m = re.search(rf"\.param {name} = \{{(\d[0-9.]*(?:e[-+]?\d+)?)\+", text)
    assert m, f"no {name} in the kit"
    return float(m.group(1))


def mim_fF(side_um):
    """A square cap_mim_m3_1 by the model's area figure and width bias."""
    grown = side_um + cap_parameter("sw_cap_mim_dw") * 1e6
    return cap_parameter("sw_cap_mim_ca") * grown ** 2 * 1e15


def vth_coefficient(device):
    """The combined models' Vth matching coefficient of a device, such as pfet_01v8, in V um."""
    text = (COMBINED / "continuous/models_global.spice").read_text()
    m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text)
    assert m, f"no Vth matching coefficient for {device}"
    return float(m.group(1))


def spiceinit(folder):
    """The kit's ngspice start-up file in `folder`, as the kit asks: ngbehavior=hsa reads W and
    nf as BSIM does, and signoff's runs use it too."""
    text = (COMBINED / "spinit").read_text()
    assert "ngbehavior=hsa" in text, "the kit's spinit no longer sets ngbehavior=hsa"
    (Path(folder) / ".spiceinit").write_text(text)
