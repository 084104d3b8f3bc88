import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def tree(tmp_path):
    for part in ("Makefile", "xschem", "signoff", "nicecap"):
        src = ROOT / part
        if src.is_dir():
            shutil.copytree(src, tmp_path / part)
        else:
            shutil.copy(src, tmp_path / part)
    return tmp_path


def make(tree, target, **env_changes):
    env = dict(os.environ)
    for k, v in env_changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return subprocess.run(["make", "--no-print-directory", target], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=300)


def test_netlist_with_pdk_unset(tree):
    p = make(tree, "build/spice/tgate_io.spice", PDK=None)
    assert p.returncode == 0, p.stdout + p.stderr
    assert ".subckt tgate_io " in (tree / "build/spice/tgate_io.spice").read_text()


def test_failing_xschem_prints_the_reason(tree):
    p = make(tree, "build/spice/tgate_io.spice", PDK="nokit")
    assert p.returncode != 0
    assert "xschem exited 1" in p.stdout
    assert "no kit xschemrc at" in p.stdout and "PDK=nokit" in p.stdout
    assert not (tree / "build/spice/tgate_io.spice").exists()


def test_pdk_root_unset_is_named(tree):
    p = make(tree, "build/spice/tgate_io.spice", PDK_ROOT=None)
    assert p.returncode != 0
    assert "set PDK_ROOT" in p.stdout


def test_missing_symbol_is_named(tree):
    sch = tree / "xschem/tgate_io.sch"
    sch.write_text(re.sub(r"\{tgate\w*\.sym\}", "{nosuch.sym}", sch.read_text()))
    p = make(tree, "build/spice/tgate_io.spice")
    assert p.returncode != 0
    assert "nosuch  IS MISSING" in p.stdout and "found no symbol" in p.stdout, p.stdout
    assert not (tree / "build/spice/tgate_io.spice").exists()
