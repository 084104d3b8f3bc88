import subprocess
from pathlib import Path

import pytest

from nicecap.wirecheck import WireCheckError, compare, main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wirecheck"
SCH = CASES / "schematic.spice"


def test_match():
    assert compare(CASES / "match.spice", SCH, "ring") == []


@pytest.mark.parametrize("case, words", [
    ("device.spice", "holds a device"),
    ("split.spice", "neither a port nor the substrate"),
    ("ports.spice", "ports differ"),
])
def test_mismatch(case, words):
    problems = compare(CASES / case, SCH, "ring")
    assert any(words in p for p in problems), problems


def test_schematic_with_a_device_is_a_mismatch():
    # device on the schematic side
    problems = compare(SCH, CASES / "device.spice", "ring")
    assert any("schematic holds an element" in p for p in problems)


@pytest.mark.parametrize("case", ["noends.spice", "short_element.spice", "missing.spice"])
def test_garbled_or_missing_fails(case):
    with pytest.raises(WireCheckError):
        compare(CASES / case, SCH, "ring")


def test_wrong_cell_name_fails():
    with pytest.raises(WireCheckError, match="no .subckt"):
        compare(CASES / "match.spice", SCH, "other")


def test_command_exit_codes(capsys):
    assert main([str(CASES / "match.spice"), str(SCH), "ring"]) == 0
    assert main([str(CASES / "device.spice"), str(SCH), "ring"]) == 1
    assert main([str(CASES / "missing.spice"), str(SCH), "ring"]) == 2
    assert main([]) == 2


@pytest.mark.parametrize("cell", ["guardring_ptap", "guardring_ntap"])
def test_built_guard_ring_matches_its_schematic(cell):
    """Needs `make build`; signoff extract writes build/extracted/CELL.spice."""
    p = subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    problems = compare(ROOT / "build/extracted" / f"{cell}.spice",
                       ROOT / "build/spice" / f"{cell}.spice", cell)
    assert problems == []
