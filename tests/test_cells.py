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
