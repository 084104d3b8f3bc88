import re
from pathlib import Path

import pytest

from nicecap.__main__ import instance_from_sch
from nicecap.primitives import BY_SYMBOL
from nicecap.primitives.params import ParamError, parse

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def ports(mod, fixed):
    """The ports a primitive draws, where they follow what its symbol fixes."""
    if callable(getattr(mod, "ports", None)):
        return mod.ports(fixed)
    by_kind = getattr(mod, "PORTS_BY_KIND", None)
    return by_kind[fixed["kind"]] if by_kind else mod.PORTS


def symbol(name):
    text = (XSCHEM / name).read_text()
    template = re.search(r'template="([^"]*)"', text).group(1)
    params = dict(w.split("=", 1) for w in template.split())
    params.pop("name")
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M)
    return params, pins


@pytest.mark.parametrize("name", sorted(BY_SYMBOL))
def test_symbol_parameters_and_pins_match_python(name):
    mod, fixed = BY_SYMBOL[name]
    params, pins = symbol(name)
    assert list(params) == [p for p in mod.PARAMS if p not in fixed]
    assert pins == ports(mod, fixed)
    # symbol defaults match Python, with what the symbol fixes
    assert parse(mod.PARAMS, {**params, **fixed}) == parse(mod.PARAMS, fixed)


@pytest.mark.parametrize("name", sorted(BY_SYMBOL))
def test_layout_labels_every_port_once(name):
    mod, fixed = BY_SYMBOL[name]
    cell = mod.draw("x", **fixed)
    assert sorted(lb.text for lb in cell.labels if lb.port) == sorted(ports(mod, fixed))


def test_instance_cannot_contradict_its_symbol(tmp_path):
    sch = tmp_path / "pair.sch"
    sch.write_text("v {xschem version=3.4.7}\n"
                   "C {diffpair_nfet.sym} 0 0 0 0 {name=x1 w_um=8 fingers=2}\n")
    module, values = instance_from_sch(sch)
    assert module.NAME == "diffpair" and values["kind"] == "nfet"
    sch.write_text("v {xschem version=3.4.7}\n"
                   "C {diffpair_nfet.sym} 0 0 0 0 {name=x1 kind=pfet w_um=8}\n")
    with pytest.raises(ParamError, match="draws kind=nfet"):
        instance_from_sch(sch)
