import pytest

from nicecap.__main__ import main
from nicecap.primitives import guardring, tgate
from nicecap.primitives.params import ParamError


def test_tgate_at_the_kit_minimum_is_drawn():
    cell = tgate.draw("t", wn_um="0.42", wp_um="0.42", l_um="0.15")
    assert cell.shapes


@pytest.mark.parametrize("values, words", [
    ({"wn_um": "0.415"}, "below the kit minimum"),       # one grid step under 0.42 um
    ({"wp_um": "0.415"}, "below the kit minimum"),
    ({"l_um": "0.145"}, "below the kit minimum"),        # one grid step under 0.15 um
    ({"fingers": "0"}, "1 or more"),
    ({"fingers": "-2"}, "1 or more"),
    ({"fingers": "two"}, "not a whole number"),
    ({"fingers": "1.5"}, "not a whole number"),
    ({"wn_um": "abc"}, "not a length"),
    ({"wn_um": "-1"}, "more than 0"),
    ({"wn_um": "0.4213"}, "nanometres"),
    ({"wn_um": "1.001", "fingers": "2"}, "off the 5 nm grid"),   # 0.5005 um a finger
    ({"w_um": "1"}, "unknown parameter"),
    ({"wn_um": ""}, "no value"),
])
def test_tgate_bad_parameter_refused(values, words):
    with pytest.raises(ValueError, match=words):
        tgate.draw("t", **values)


def test_guardring_limits():
    guardring.draw("g", ring_um="0.29", inner_w_um="0.37", inner_h_um="0.37")
    with pytest.raises(ParamError, match="smallest tap ring"):
        guardring.draw("g", ring_um="0.285")
    with pytest.raises(ParamError, match="inner_w_um"):
        guardring.draw("g", inner_w_um="0.365")
    with pytest.raises(ParamError, match="one of"):
        guardring.draw("g", kind="pwell")


@pytest.mark.parametrize("args", [
    ["build", "tgate", "wn_um=0.415"],
    ["build", "tgate", "fingers=0"],
    ["build", "tgate", "wn_um"],
    ["build", "tgate", "wn_um=1", "wn_um=2"],
    ["build", "nosuch", "wn_um=1"],
    ["build", "guardring", "ring_um=x"],
])
def test_cli_refuses_and_writes_nothing(tmp_path, capsys, args):
    out = tmp_path / "out"
    assert main(args + ["--out", str(out)]) == 2
    assert "nicecap:" in capsys.readouterr().err
    assert not out.exists()


def test_cli_sch_refuses_garbled_schematic(tmp_path, capsys):
    sch = tmp_path / "bad.sch"
    sch.write_text("v {xschem version=3.4.7}\nC {tgate.sym} 0 0 0 0 {name=x1 wn_um=0.1}\n")
    out = tmp_path / "out"
    assert main(["sch", str(sch), "--out", str(out)]) == 2
    assert "below the kit minimum" in capsys.readouterr().err
    assert not out.exists()
    sch.write_text("not a schematic\n")
    assert main(["sch", str(sch), "--out", str(out)]) == 2
    assert "places 0 nicecap primitives" in capsys.readouterr().err
    assert main(["sch", str(tmp_path / "missing.sch"), "--out", str(out)]) == 2
    assert not out.exists()
