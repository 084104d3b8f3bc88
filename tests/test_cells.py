import re

import pytest

from nicecap.cells import cells, main


def test_cells_with_and_without_a_layout(tmp_path):
    (tmp_path / "a.toml").write_text('include = "x"\n[library]\ncells = ["p", "q"]\n'
                                     'layout = "build/mag/{cell}.mag"\n')
    (tmp_path / "b.toml").write_text('[library]\ncells = ["amp"]\nlayout = ""\n')
    (tmp_path / "b.limits.toml").write_text('[library]\ncells = ["never"]\n')
    (tmp_path / "c.toml").write_text('include = "c.limits.toml"\n')
    assert cells(tmp_path) == (["p", "q"], ["amp"])


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "a.toml").write_text("[library\ncells = \n")
    with pytest.raises(ValueError):
        cells(tmp_path)


def test_command_refuses_a_wrong_word(capsys):
    assert main(["drawn"]) == 2
    assert "usage" in capsys.readouterr().err


def test_cell_entries_add_cells_and_take_a_layout_away(tmp_path):
    (tmp_path / "a.toml").write_text('[library]\ncells = ["p", "q"]\nlayout = "build/mag/{cell}.mag"\n'
                                     '[[cell]]\nname = "q"\nlayout = ""\n'
                                     '[[cell]]\nname = "r"\nparasitics = "rc"\n'
                                     '[[cell]]\nname = "s"\nlayout = "s.gds"\n')
    (tmp_path / "b.toml").write_text('[library]\ncells = ["amp"]\nlayout = ""\n'
                                     '[[cell]]\nname = "amp"\nlayout = "build/mag/amp.mag"\n')
    assert cells(tmp_path) == (["p", "r", "s", "amp"], ["q"])


@pytest.mark.parametrize("entries, words", [
    ('[[cell]]\nlayout = ""\n', "has no name"),
    ('[[cell]]\nname = "q"\n[[cell]]\nname = "q"\nlayout = ""\n', "two [[cell]] entries name q"),
])
def test_garbled_cell_entries_fail(tmp_path, entries, words):
    (tmp_path / "a.toml").write_text('[library]\ncells = ["p"]\n' + entries)
    with pytest.raises(ValueError, match=re.escape(words)):
        cells(tmp_path)
