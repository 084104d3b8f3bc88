import pytest

from nicecap import magic
from nicecap.__main__ import main
from nicecap.geometry import Cell, Rect
from nicecap.magic import MagicError


def small():
    c = Cell("small")
    c.paint("m1", Rect(0, 0, 1000, 500))
    c.port("a", "m1", Rect(0, 0, 1000, 500))
    return c


def test_good_cell_is_written(tmp_path):
    mag = magic.build(small(), tmp_path)
    text = mag.read_text()
    assert "<< metal1 >>" in text and "port 1" in text
    assert (tmp_path / "small.gds").read_bytes().startswith(b"\x00\x06\x00\x02")


def test_cli_draws_a_primitive(tmp_path):
    assert main(["build", "tgate", "wn_um=2", "wp_um=4", "fingers=2", "--name", "tg",
                 "--out", str(tmp_path)]) == 0
    text = (tmp_path / "tg.mag").read_text()
    assert "<< nmos >>" in text and "<< pmos >>" in text
    assert "<< dnwell >>" not in text


def test_cli_draws_the_tied_switch_over_deep_nwell(tmp_path):
    assert main(["build", "tgate_tied", "wn_um=2", "wp_um=4", "fingers=2", "--name", "tt",
                 "--out", str(tmp_path)]) == 0
    text = (tmp_path / "tt.mag").read_text()
    assert "<< dnwell >>" in text and "<< nmos >>" in text and "<< pmos >>" in text


def test_missing_output_fails(tmp_path, monkeypatch):
    # runs to the end, saves nothing
    monkeypatch.setattr(magic, "tcl_for", lambda cell, out: 'puts "NICECAP-END x"\nquit -noprompt\n')
    with pytest.raises(MagicError, match="wrote no"):
        magic.build(small(), tmp_path)


def test_missing_gds_fails_and_leaves_no_cell(tmp_path, monkeypatch):
    good = magic.tcl_for
    monkeypatch.setattr(magic, "tcl_for",
                        lambda cell, out: good(cell, out).replace("gds write small\n", ""))
    with pytest.raises(MagicError, match="wrote no .*small.gds"):
        magic.build(small(), tmp_path)
    assert not (tmp_path / "small.mag").exists()


def test_refused_command_fails_and_leaves_no_cell(tmp_path, monkeypatch):
    good = magic.tcl_for
    monkeypatch.setattr(magic, "tcl_for",
                        lambda cell, out: good(cell, out).replace("paint m1", "paint nosuchlayer"))
    with pytest.raises(MagicError, match="refused"):
        magic.build(small(), tmp_path)
    assert not (tmp_path / "small.mag").exists() and not (tmp_path / "small.gds").exists()


def test_stop_before_the_end_fails(tmp_path, monkeypatch):
    good = magic.tcl_for
    monkeypatch.setattr(magic, "tcl_for",
                        lambda cell, out: good(cell, out).replace("save ", "error boom\nsave "))
    with pytest.raises(MagicError):
        magic.build(small(), tmp_path)
    assert not (tmp_path / "small.mag").exists()


def test_half_written_gds_is_removed(tmp_path, monkeypatch):
    # stops after the GDS is written
    good = magic.tcl_for
    monkeypatch.setattr(magic, "tcl_for",
                        lambda cell, out: good(cell, out).replace("puts ", "error boom\nputs "))
    with pytest.raises(MagicError):
        magic.build(small(), tmp_path)
    assert not (tmp_path / "small.mag").exists() and not (tmp_path / "small.gds").exists()


def test_missing_magic_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on PATH"):
        magic.build(small(), tmp_path)
    monkeypatch.undo()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MagicError, match="rc file"):
        magic.build(small(), tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MagicError, match="PDK_ROOT"):
        magic.build(small(), tmp_path)
