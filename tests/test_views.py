import re
from pathlib import Path

import pytest

from nicecap.primitives import BY_NAME
from nicecap.primitives.params import parse

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def symbol(mod):
    text = (XSCHEM / mod.SYMBOL).read_text()
    template = re.search(r'template="([^"]*)"', text).group(1)
    params = dict(w.split("=", 1) for w in template.split())
    params.pop("name")
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M)
    return params, pins


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_symbol_parameters_and_pins_match_python(name):
    mod = BY_NAME[name]
    params, pins = symbol(mod)
    assert list(params) == list(mod.PARAMS)
    assert pins == mod.PORTS
    # symbol defaults match Python
    assert parse(mod.PARAMS, params) == parse(mod.PARAMS, {})


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_layout_labels_every_port_once(name):
    cell = BY_NAME[name].draw("x")
    assert sorted(lb.text for lb in cell.labels if lb.port) == sorted(BY_NAME[name].PORTS)
