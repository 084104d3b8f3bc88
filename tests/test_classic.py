import csv
import os
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from nicecap import classic

CASE = Path(__file__).parent / "cases" / "classic"
CORNERS = ["tt", "ss_cold", "ss_hot_low_rc", "ff_hot", "sf"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A folder laid out as signoff leaves it: one run folder a corner of bench probe."""
    for name in ("probe.toml", "probe.limits.toml"):
        shutil.copy(CASE / name, tmp_path / name)
    shutil.copytree(CASE / "lib", tmp_path / "lib")
    for corner in CORNERS:
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE / "run.sp", folder / "run.sp")
        shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(*args):
    return classic.main(["probe.toml", "probe", "--runs", "runs", "--out", "out",
                         "--library", "lib/models.lib.spice", "--jobs", "2", *args])


def values(project):
    out = {}
    with (project / "out" / "values.csv").open() as f:
        for row in csv.DictReader(f):
            out.setdefault(row["run"], {}).setdefault(row["figure"], []).append(float(row["value"]))
    return out


# RUNS

def test_each_corner_takes_its_section_and_its_r_and_c(project):
    assert run("--corners", "tt,ss_cold,ss_hot_low_rc,ff_hot") != 0    # ff has no R and C
    assert run("--corners", "tt,ss_cold,ss_hot_low_rc") == 0
    v = values(project)
    # process * 100 + rc: tt typical 110, ss high 220, ss low 230
    assert v["tt"]["corner_code"] == [pytest.approx(110)]
    assert v["ss_cold"]["corner_code"] == [pytest.approx(220)]
    assert v["ss_hot_low_rc"]["corner_code"] == [pytest.approx(230)]
    assert v["tt"]["r_mc_ohm"] == [pytest.approx(1000)]
    deck = (project / "out" / "ss_cold" / "run.sp").read_text()
    assert "/libs.tech/combined/" not in deck
    # signoff's own switch lines are gone; the section's one stays
    assert [ln for ln in deck.splitlines() if "mc_mm_switch" in ln.lower()] == \
        [".param mc_mm_switch=0"]


def test_samples_take_the_mismatch_section_and_fixed_seeds(project, capsys):
    assert run("--corners", "none", "--samples", "5") == 0
    v = values(project)
    draws = [v[f"tt_mm_sample_{k}"]["r_mc_ohm"][0] for k in range(1, 6)]
    assert len(set(draws)) == 5
    printed = capsys.readouterr().out
    assert f"probe_mc: sigma over 5 samples = {statistics.stdev(draws):.6g}" in printed
    assert run("--corners", "none", "--samples", "5") == 0
    again = values(project)
    assert [again[f"tt_mm_sample_{k}"]["r_mc_ohm"][0] for k in range(1, 6)] == draws
    table = (project / "out" / "table.md").read_text()
    assert "| probe_mc (ohm) | at most 2000 | sigma |" in table


# REFUSALS

def test_missing_cell_netlist_fails(project, capsys):
    (project / "runs" / "ss_cold" / "cells.spice").unlink()
    assert run("--corners", "tt,ss_cold") == 1
    assert "no cell netlist" in capsys.readouterr().err


def test_cell_netlist_without_the_cell_fails(project, capsys):
    (project / "runs" / "tt" / "cells.spice").write_text(".subckt other a b\n.ends other\n")
    assert run("--corners", "tt") == 1
    assert "unknown subckt" in capsys.readouterr().err


def test_missing_library_section_fails(project, capsys):
    assert run("--corners", "sf") == 1
    assert "has no section sf" in capsys.readouterr().err


def test_missing_r_and_c_include_fails(project, capsys):
    assert run("--corners", "ff_hot") == 1
    assert "section ff has no R and C include" in capsys.readouterr().err


def test_missing_r_and_c_corner_fails(project, capsys):
    (project / "lib" / "r+c" / "res_high__cap_high.spice").unlink()
    assert run("--corners", "ss_cold") == 1
    assert "no R and C corner r+c/res_high__cap_high.spice" in capsys.readouterr().err


def test_ngspice_error_fails(project, capsys):
    deck = project / "runs" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("let r = -1 / i(vb)", "let r = -1 / i(vnone)"))
    assert run("--corners", "tt") == 1
    assert "ngspice error" in capsys.readouterr().err


def test_figure_not_printed_fails(project, capsys):
    deck = project / "runs" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace('echo "corner_code = $&code"\n', ""))
    assert run("--corners", "tt") == 1
    assert "did not print corner_code" in capsys.readouterr().err


def test_each_run_needs_only_its_own_rows_figures(project):
    # a corner run need not print the sample row's figure, nor a sample run the corner row's
    deck = project / "runs" / "tt" / "run.sp"
    text = deck.read_text()
    deck.write_text(text.replace('echo "r_mc_ohm = $&r"\n', ""))
    assert run("--corners", "tt") == 0
    deck.write_text(text.replace('echo "corner_code = $&code"\n', ""))
    assert run("--corners", "none", "--samples", "2") == 0


def test_garbled_figure_fails(project, capsys):
    deck = project / "runs" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace('echo "corner_code = $&code"',
                                             'echo "corner_code = 1.2.3"'))
    assert run("--corners", "tt") == 1
    assert "corner_code: '1.2.3' is not a number" in capsys.readouterr().err


def test_deck_without_combined_models_fails(project, capsys):
    deck = project / "runs" / "tt" / "run.sp"
    deck.write_text("".join(ln for ln in deck.read_text().splitlines(True)
                            if "/libs.tech/combined/" not in ln))
    assert run("--corners", "tt") == 1
    assert "includes no combined models" in capsys.readouterr().err


def test_missing_deck_and_config_fail(project, capsys):
    shutil.rmtree(project / "runs" / "tt")
    assert run("--corners", "tt") == 1
    assert "no deck runs/tt/run.sp" in capsys.readouterr().err
    assert classic.main(["nothing.toml", "probe"]) == 1
    assert "no configuration nothing.toml" in capsys.readouterr().err


def test_unknown_bench_and_corner_fail(project, capsys):
    assert classic.main(["probe.toml", "nobench", "--library", "lib/models.lib.spice"]) == 1
    assert "no bench 'nobench'" in capsys.readouterr().err
    assert run("--corners", "hot") == 1
    assert "no corner hot" in capsys.readouterr().err


def test_log_parsing():
    rows = {"a_ohm": {"name": "a", "max": 1}, "b_db": {"name": "b", "min": 1}}
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "a_ohm               =  5.108288e+03 at=  5.800000e-01\n"
            "b_dB = 3\nb_db = 4\nother = x\n")
    assert classic.parse_log(text, rows) == {"a_ohm": [5108.288], "b_db": [3.0, 4.0]}
    # a figure that no row reads is kept when it is a number and passed over when not
    assert classic.parse_log(text + "extra = 2\n", rows)["extra"] == [2.0]
    with pytest.raises(classic.ClassicError, match="ngspice error"):
        classic.parse_log(text + "Error: measure  x  when(WHEN) : out of interval\n", rows)
    with pytest.raises(classic.ClassicError, match="ngspice error"):
        classic.parse_log(text + " meas tran x when v(a)=2 failed!\n", rows)
    with pytest.raises(classic.ClassicError, match="did not print a_ohm"):
        classic.parse_log("b_db = 1\n", rows)
    with pytest.raises(classic.ClassicError, match="a_ohm: '' is not a number"):
        classic.parse_log("b_db = 1\na_ohm = \n", rows)
    # a figure called errors is not an error
    assert classic.parse_log("errors = 0\n", {"errors": {"name": "e", "max": 0}}) == \
        {"errors": [0.0]}


# PICKS

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_is_the_far_side_of_the_row(values):
    assert classic.worst(values, {"name": "r", "max": 5}) == 3.0
    assert classic.worst(values, {"name": "r", "min": 0}) == 1.0
    with pytest.raises(classic.ClassicError, match="neither min nor max"):
        classic.worst(values, {"name": "r"})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    rows = {"x": {"name": "rx", "max": 10}, "y": {"name": "ry", "min": 0}}
    results = {"a": {"x": [1.0], "y": [5.0]}, "b": {"x": [2.0, 0.5], "y": [4.0]}}
    table = classic.summarise(rows, results, list(order), 0)
    assert table[0]["worst_at"] == "b" and table[0]["corners"]["b"] == 2.0
    assert table[1]["worst_at"] == "b" and table[1]["corners"]["b"] == 4.0


def test_sample_statistics():
    rows = {"s": {"name": "rs", "max": 1, "samples": 3, "statistic": "sigma"},
            "w": {"name": "rw", "max": 1, "samples": 3}}
    results = {f"tt_mm_sample_{k}": {"s": [v], "w": [v, -v]}
               for k, v in enumerate([0.1, 0.5, 0.3], 1)}
    table = classic.summarise(rows, results, [], 3)
    assert table[0]["value"] == pytest.approx(statistics.stdev([0.1, 0.5, 0.3]))
    assert table[1]["value"] == 0.5
    results["tt_mm_sample_2"]["s"].append(0.2)
    with pytest.raises(classic.ClassicError, match="printed 2 times"):
        classic.summarise(rows, results, [], 3)


# THE KIT'S OWN LIBRARY

NFET_BENCH = """Va d 0 0.9
Vg g 0 0.9
X1 d g nf
.control
op
let id_uA = -i(va) * 1e6
echo "id_uA = $&id_uA"
.endc
"""


def test_tt_equals_the_kits_own_section(tmp_path, monkeypatch):
    """The runner's tt deck against a plain deck that loads the kit's tt section by .lib:
    the same current to six digits."""
    library = Path(os.environ["PDK_ROOT"]) / classic.KIT_LIBRARY
    cells = ".subckt nf d g\nXM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1\n.ends nf\n"
    folder = tmp_path / "runs" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    (folder / "run.sp").write_text(
        f"* run at tt\n.include {combined}/continuous/models_fet.spice\n.temp 27\n"
        f".include cells.spice\n{NFET_BENCH}.end\n")
    (tmp_path / "probe.limits.toml").write_text(
        (CASE / "probe.limits.toml").read_text().split("[[spec]]")[0]
        + '[[spec]]\nname = "id"\nfigure = "probe.id_uA"\nmin = 0\n')
    shutil.copy(CASE / "probe.toml", tmp_path / "probe.toml")
    monkeypatch.chdir(tmp_path)
    assert classic.main(["probe.toml", "probe", "--runs", "runs", "--out", "out",
                         "--corners", "tt"]) == 0
    with (tmp_path / "out" / "values.csv").open() as f:
        runner = float(next(csv.DictReader(f))["value"])

    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text("\n".join(classic.SPICEINIT) + "\n")
    (plain / "plain.sp").write_text(f"* plain\n.lib {library} tt\n.temp 27\n{cells}"
                                    f"{NFET_BENCH}.end\n")
    p = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=plain, capture_output=True,
                       text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    direct = classic.parse_log(p.stdout, {"id_ua": {"name": "id", "min": 0}})["id_ua"][0]
    assert runner > 1 and runner == pytest.approx(direct, rel=1e-6)
