import re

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


def test_label_with_tcl_specials_reaches_the_mag(tmp_path):
    c = small()
    c.port('b[0]', "m1", Rect(0, 0, 500, 500))
    c.port('x$y;z"w{[1]}\\', "m1", Rect(500, 0, 1000, 500))
    text = magic.build(c, tmp_path).read_text()
    assert " b[0]\n" in text
    assert ' x$y;z"w{[1]}\\\n' in text


def test_label_that_magic_refuses_is_refused_before_magic(tmp_path):
    c = small()
    c.port("a b[0]", "m1", Rect(0, 0, 500, 500))
    with pytest.raises(MagicError, match="'a b\\[0\\]' in small: Magic refuses"):
        magic.build(c, tmp_path)
    assert not any(tmp_path.iterdir())


def test_quoted_label_reaches_magic_as_one_word(tmp_path, monkeypatch):
    # Unquoted, Tcl would run "[0]" as a command and stop. Quoted, Magic gets the whole text
    # and refuses the space itself.
    monkeypatch.setattr(magic, "LABEL_REFUSED", re.compile("(?!)"))
    c = small()
    c.port("a b[0]", "m1", Rect(0, 0, 500, 500))
    assert "label a\\ b\\[0\\] c m1" in magic.tcl_for(c)
    with pytest.raises(MagicError, match='Label name contains illegal character " "') as e:
        magic.build(c, tmp_path)
    assert "Error parsing" not in str(e.value)


def test_cell_named_invalid_is_written(tmp_path):
    c = small()
    c.name = "invalid_probe"
    assert magic.build(c, tmp_path).is_file()


def test_harmless_not_found_line_passes(tmp_path, monkeypatch):
    good = magic.tcl_for
    line = 'puts {Warning:  Dereferenced cell "a" not found in search paths;  using original location /x.}'
    monkeypatch.setattr(magic, "tcl_for",
                        lambda cell, out: good(cell, out).replace("drc off\n", f"drc off\n{line}\n"))
    assert magic.build(small(), tmp_path).is_file()
    assert "not found" in (tmp_path / "small.magic.log").read_text()


@pytest.mark.parametrize("old, new, says", [
    ("box values 0 0 200 100", "box values 0 0 x 100", "Coordinate value cannot be parsed"),
    ("label a c m1", "label a q m1", "Unknown vector outline font"),
    ("label a c m1", "label a c nosuchlayer", "Unknown layer: nosuchlayer"),
    ("port make 1", "port make 1\nport make 1", "Exactly one label"),
    ("paint m1", "paint", "Usage: paint"),
    ("drc off", "drc nosuch", "isn't a valid drc option"),
])
def test_refused_command_in_magic_form_fails(tmp_path, monkeypatch, old, new, says):
    good = magic.tcl_for
    monkeypatch.setattr(magic, "tcl_for", lambda cell, out: good(cell, out).replace(old, new, 1))
    with pytest.raises(MagicError, match=re.escape(says)):
        magic.build(small(), tmp_path)
    assert not (tmp_path / "small.mag").exists()


# lines that Magic 8.3.629 printed in batch for refused commands
REFUSED = [
    'Error parsing "one.tcl": invalid command name "nosuchcommand"',
    'Error parsing "one.tcl": couldn\'t change working directory to "/x": no such file or directory',
    "Unrecognized layer: nosuchlayer",
    "Unknown layer: nosuchlayer",
    'Unknown vector outline font "q"',
    "Coordinate value cannot be parsed:  assuming 0",
    "Usage: label text [direction [layer]]",
    'Label name contains illegal character " "',
    "Label name contains illegal control character 0x9",
    "Exactly one label may be present under the cursor box.",
    "Cell nosuchcell couldn't be read",
    'Warning: Cannot open file "/x/t1.mag" for writing!',
    "Cannot open /x/t1.gds to write GDS-II stream output",
    '"x" is not a valid direction or position.',
    "nosuch isn't a valid drc option.",
]

HARMLESS = [
    "   Generating output for cell invalid_probe",
    "NICECAP-END invalid_probe",
    'Warning:  Dereferenced cell "a" not found in search paths;  using original location /x.',
    "Input style sky130(): scaleFactor=2, multiplier=2",
    "The following types are not handled by extraction and will be treated as non-electrical types:",
]


@pytest.mark.parametrize("line", REFUSED)
def test_refusal_form_is_matched(line):
    assert magic.refusals("Loading\n" + line + "\nmore\n") == [line]


@pytest.mark.parametrize("line", HARMLESS)
def test_harmless_line_is_not_matched(line):
    assert magic.refusals(line + "\n") == []
