import re

import pytest

from nicecap.__main__ import main
from nicecap.geometry import GridError
from nicecap.primitives import BY_NAME, caparray
from nicecap.primitives.params import ParamError

# primitive, the parameter at fault, the values given
LIMITS = [
    ("guardring", "kind", {"kind": "pwell"}),
    ("guardring", "inner_w_um", {"inner_w_um": "0.365"}),
    ("guardring", "inner_h_um", {"inner_h_um": "0.365"}),
    ("guardring", "ring_um", {"ring_um": "0.285"}),
    ("tgate", "wn_um", {"wn_um": "0.415"}),
    ("tgate", "wn_um", {"wn_um": "0.83", "fingers": "2"}),
    ("tgate", "wn_um", {"wn_um": "1.001", "fingers": "2"}),
    ("tgate", "wp_um", {"wp_um": "0.415"}),
    ("tgate", "wp_um", {"wn_um": "2", "wp_um": "2.01", "fingers": "4"}),
    ("tgate", "l_um", {"l_um": "0.145"}),
    ("tgate", "fingers", {"fingers": "0"}),
    ("tgate_tied", "wn_um", {"wn_um": "0.415"}),
    ("tgate_tied", "wp_um", {"wp_um": "0.83", "fingers": "2"}),
    ("tgate_tied", "l_um", {"l_um": "0.145"}),
    ("tgate_tied", "fingers", {"fingers": "-1"}),
    ("diffpair", "kind", {"kind": "nmos"}),
    ("diffpair", "w_um", {"w_um": "1.64"}),
    ("diffpair", "w_um", {"w_um": "8.01"}),
    ("diffpair", "l_um", {"l_um": "0.145"}),
    ("diffpair", "l_um", {"l_um": "0.195"}),
    ("diffpair", "fingers", {"fingers": "6"}),
    ("diffpair", "rows", {"rows": "3"}),
    ("caparray", "unit_um", {"unit_um": "1.995"}),
    ("caparray", "unit_um", {"unit_um": "4.2751"}),
    ("caparray", "unit_um", {"unit_um": "4.277"}),
    ("caparray", "bits", {"bits": "7"}),
    ("mirror", "kind", {"kind": "nfet"}),
    ("mirror", "w_um", {"w_um": "0.415"}),
    ("mirror", "w_um", {"w_um": "0.735"}),
    ("mirror", "l_um", {"l_um": "0.145"}),
    ("mirror", "wc_um", {"wc_um": "1.615"}),
    ("mirror", "lc_um", {"lc_um": "0.145"}),
    ("mirror", "units", {"units": "3"}),
    ("mirror", "units", {"units": "2", "k": "1"}),
    ("mirror", "k", {"k": "0"}),
]

# every parameter of every primitive, not a number and empty
GARBLED = [(prim, name, {name: value}) for prim, mod in sorted(BY_NAME.items())
           for name in mod.PARAMS for value in ("abc", "")]


def names(message, name):
    return re.search(rf"(?<![\w]){re.escape(name)}(?![\w])", message) is not None


@pytest.mark.parametrize("prim, name, values", LIMITS + GARBLED)
def test_refusal_names_its_parameter(prim, name, values):
    with pytest.raises(ParamError) as e:
        BY_NAME[prim].draw("x", **values)
    assert names(str(e.value), name), str(e.value)


@pytest.mark.parametrize("prim, name, values", LIMITS)
def test_cli_refusal_names_its_parameter(tmp_path, capsys, prim, name, values):
    out = tmp_path / "out"
    words = [f"{k}={v}" for k, v in values.items()]
    assert main(["build", prim, *words, "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert names(err, name), err
    assert not out.exists()


def test_unknown_parameter_is_named(capsys, tmp_path):
    assert main(["build", "tgate", "fingerz=2", "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err.startswith("nicecap: unknown parameter(s) fingerz;")


def test_schematic_refusal_names_its_parameter(tmp_path, capsys):
    sch = tmp_path / "bad.sch"
    sch.write_text("v {xschem version=3.4.7}\n"
                   "C {caparray4.sym} 0 0 0 0 {name=x1 unit_um=1.5}\n")
    assert main(["sch", str(sch), "--out", str(tmp_path / "out")]) == 2
    assert "unit_um = 1.5" in capsys.readouterr().err


def test_generator_fault_names_the_values(tmp_path, capsys, monkeypatch):
    def broken(name, **values):
        raise GridError("1977 nm is off the 5 nm grid")
    monkeypatch.setattr(caparray, "draw", broken)
    assert main(["build", "caparray", "unit_um=4.275", "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert "caparray with unit_um=4.275 failed in the generator: 1977 nm" in err
    assert not (tmp_path / "out").exists()
