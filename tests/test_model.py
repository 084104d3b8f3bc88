import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nicecap.model import Design, decide, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"
IDEAL = Design()
V_HI, V_LO, V_MAX = IDEAL.v_hi, IDEAL.v_lo, IDEAL.v_max
U_LIM = IDEAL.u_lim                      # 37.5 mV at A/F = 8
TAU = 1 / (1 - IDEAL.a)                  # 5 cycles at B = 4, F = 1
EPS = 1e-6                               # just past or just short of a threshold, V


def columns(rows):
    return {name: np.array([r[i] for r in rows], dtype=float)
            for i, name in enumerate(("n", "u", "g", "bo", "w", "xhat", "x"))}


def settled(design, u0, cycles=300):
    """The last row of a long hold of u0 from rest."""
    return run(design, [u0] * cycles)[-1]


def lookahead(w_hat, g, **changes):
    """decide() on a look-ahead estimate w_hat formed by the input alone (w = 0)."""
    design = Design(**changes)
    return decide(design, 0.0, -w_hat / (design.b * g), g)


# (3)-(4) AGAINST (1)-(2)

@pytest.mark.parametrize("rule", ["lookahead", "plain"])
def test_expanded_output_is_the_prototype(rule):
    rng = np.random.default_rng(7)
    levels = rng.uniform(-8 * U_LIM, 8 * U_LIM, 60)
    u = np.repeat(levels, rng.integers(1, 16, 60))
    out = columns(run(Design(rule=rule), u))

    assert set(out["g"]) == {1.0, 0.5, 0.25, 0.125}
    assert np.max(np.abs(out["xhat"] - out["x"])) < 1e-12
    assert np.max(np.abs(out["w"] / out["g"] - out["x"])) < 1e-12


# HAND CALCULATIONS AT g = 1

def test_dc_gain_is_a_over_f():
    u0 = 0.03                            # x settles at -0.24 V, inside v_hi
    out = columns(run(IDEAL, [u0] * 200))

    assert np.all(out["g"] == 1.0)
    assert IDEAL.b / (1 - IDEAL.a) == pytest.approx(8.0)
    assert out["w"][-1] == pytest.approx(-8 * u0, abs=1e-12)
    assert out["x"][-1] == pytest.approx(-8 * u0, abs=1e-12)


def test_first_step_from_rest():
    u0 = 0.03
    first = run(IDEAL, [u0])[0]
    assert IDEAL.b == 8 / 5
    assert first[4] == -8 / 5 * u0
    assert first[6] == -8 / 5 * u0


# DECISIONS

@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012])
@pytest.mark.parametrize("sign", [1, -1])
def test_dec_threshold(sign, offset):
    # The comparator offset adds to w^, so the trip point moves by -offset
    trip = sign * V_HI - offset
    assert lookahead(trip + sign * EPS, 1.0, comp_hi=offset) == 0.5
    assert lookahead(trip - sign * EPS, 1.0, comp_hi=offset) == 1.0


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012])
@pytest.mark.parametrize("sign", [1, -1])
def test_inc_threshold(sign, offset):
    trip = sign * V_LO - offset
    assert lookahead(trip - sign * EPS, 0.5, comp_lo=offset) == 1.0
    assert lookahead(trip + sign * EPS, 0.5, comp_lo=offset) == 0.5


def test_lookahead_weighs_w_by_a():
    assert decide(IDEAL, (V_HI + EPS) / IDEAL.a, 0.0, 0.25) == 0.125
    assert decide(IDEAL, (V_HI - EPS) / IDEAL.a, 0.0, 0.25) == 0.25


def test_plain_rule_uses_w_alone():
    plain = Design(rule="plain")

    # w past v_hi, but the input pulls w^ back to 0.064 V
    assert decide(plain, V_HI + EPS, 0.1, 1.0) == 0.5
    assert decide(IDEAL, V_HI + EPS, 0.1, 1.0) == 1.0

    # w short of v_hi, but the input pushes w^ to 0.384 V
    assert decide(plain, V_HI - EPS, -0.1, 1.0) == 1.0
    assert decide(IDEAL, V_HI - EPS, -0.1, 1.0) == 0.5

    assert decide(plain, -(V_LO - EPS), 0.2, 0.5) == 1.0
    assert decide(plain, -(V_LO + EPS), 0.0, 0.5) == 0.5


def test_no_step_past_either_end():
    assert decide(IDEAL, 0.0, -1.0, 0.125) == 0.125
    assert decide(IDEAL, 0.0, 0.0, 1.0) == 1.0


# g HELD AT 1 AND AT 1/8

def test_small_input_holds_g_at_1():
    n = np.arange(300)
    u = 0.9 * U_LIM * np.sin(2 * np.pi * n / (10 * TAU))
    out = columns(run(IDEAL, u))

    assert np.all(out["g"] == 1.0)
    assert np.max(np.abs(out["w"])) > 0.6 * V_MAX
    assert np.max(np.abs(out["w"] - out["x"])) < 1e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_holds_g_at_one_eighth(sign):
    hold = math.floor(3 * TAU)
    u = [sign * 8 * U_LIM] * hold + [-sign * 8 * U_LIM] * hold
    out = columns(run(IDEAL, u))
    g = out["g"][:hold]
    reached = int(np.argmax(g == 0.125))

    assert g[reached] == 0.125
    assert np.all(np.diff(g) <= 0)
    assert np.all(g[reached:] == 0.125)
    assert np.min(out["g"]) == 0.125
    assert np.max(np.abs(out["w"])) <= V_MAX


# bo, B2 AND B3

def test_bo_toggles_on_every_dec_and_b2_b3_alternate():
    design = Design(unit_errors={"b2": [0.01, 0.01], "b3": [-0.01, -0.01]})
    b1, b2, b3, f, bd = 2.0, 2.02, 1.98, 1.0, 4.0
    u = [0.02] * 3 + [0.3] * 4 + [0.0] * 12
    rows = run(design, u)

    # hand charge balance, with bo kept from the g sequence alone
    w, g, bo = 0.0, 1.0, 0
    steps = []
    for _, u_n, g_n, bo_n, w_n, _, _ in rows:
        if g_n < g:
            bo ^= 1
            carried = b1                 # B1 keeps w, the spare joins it empty
            steps.append("dec")
        elif g_n > g:
            carried = b1 + (b3 if bo else b2) + bd
            steps.append("inc")
        else:
            carried = b1 + (b3 if bo else b2)
            steps.append("hold")
        w = (carried * w - 8 * g_n * u_n) / (b1 + (b3 if bo else b2) + f)
        g = g_n
        assert bo_n == bo
        assert w_n == pytest.approx(w, abs=1e-12)

    assert steps.count("dec") >= 2 and steps.count("inc") >= 1 and "hold" in steps


# ERROR TERMS

def test_offset_without_compensation():
    vos = 1e-3
    at_rest = settled(Design(scheme="none", vos=vos), 0.0)
    assert at_rest[2] == 1.0
    assert at_rest[4] == pytest.approx(9 * vos, rel=1e-9)      # (1 + gA/F) vos

    full = settled(Design(scheme="none", vos=vos), 0.25)
    assert full[2] == 0.125
    assert full[5] - full[6] == pytest.approx(16 * vos, rel=1e-9)


def test_offset_with_cds():
    vos = 1e-3
    full = settled(Design(scheme="cds", vos=vos), 0.25)
    assert full[2] == 0.125
    assert full[5] - full[6] == pytest.approx(8 * vos, rel=1e-9)


def test_offset_with_ios():
    residual = 0.2e-3
    full = settled(Design(scheme="ios", vos=5e-3, residual_offset=residual), 0.25)
    assert full[2] == 0.125
    assert full[5] - full[6] == pytest.approx(16 * residual, rel=1e-9)

    stored = settled(Design(scheme="ios", vos=5e-3), 0.25)
    assert stored[5] - stored[6] == pytest.approx(0.0, abs=1e-12)


def test_injected_charge():
    design = Design(q_fC=2.0, unit_fF=700.0)
    q = 2.0 / 700.0                      # units x V
    out = columns(run(design, [0.0] * 200))

    assert np.all(out["g"] == 1.0)
    assert out["w"][0] == pytest.approx(-q / 5, rel=1e-12)    # -q/(B+F) in one cycle
    assert out["w"][-1] == pytest.approx(-q / 1, rel=1e-9)    # -q/F settled


def test_finite_gain():
    # DC gain (A/F) / (1 + (1 + A/F)/G), so to first order it falls by 9/G
    gain = 10 ** (70 / 20)
    u0 = 0.03
    w = settled(Design(gain=gain), u0)[4]

    assert -w / u0 == pytest.approx(8 / (1 + 9 / gain), rel=1e-9)
    assert 1 + w / u0 / 8 == pytest.approx(9 / gain, rel=0.01)


def test_parasitic_with_finite_gain():
    # The parasitic holds -out/G in both phases, so it slows the first step and leaves DC alone
    gain, parasitic, u0 = 10 ** (60 / 20), 2.0, 0.03
    out = columns(run(Design(gain=gain, parasitic_units=parasitic), [u0] * 300))

    assert out["w"][0] == pytest.approx(-8 * u0 / (5 + (5 + 8 + parasitic) / gain), rel=1e-9)
    assert out["w"][-1] == pytest.approx(-8 * u0 / (1 + 9 / gain), rel=1e-9)


def test_vcm_offset_leaves_w_alone():
    # B3 and F reset to vcmo - vcmi and Bd samples against vcmo, so the split cancels
    errors = {"b2": [0.01, 0.01], "b3": [-0.01, -0.01]}
    u = [0.02] * 3 + [0.3] * 4 + [0.0] * 12
    split = columns(run(Design(vcm_offset=0.05, unit_errors=errors), u))
    single = columns(run(Design(unit_errors=errors), u))

    assert np.all(split["g"] == single["g"])
    assert np.max(np.abs(split["w"] - single["w"])) < 1e-12


def test_f_unit_error():
    u0 = 0.03
    w = settled(Design(unit_errors={"f": [0.01]}), u0)[4]

    assert -w / u0 == pytest.approx(8 / 1.01, rel=1e-9)
    assert 1 + w / u0 / 8 == pytest.approx(0.01, rel=0.02)


# COMMAND LINE

def model(*args):
    return subprocess.run([sys.executable, "-m", "nicecap.model", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_cli_writes_every_column(tmp_path):
    output = tmp_path / "steps_out.csv"
    p = model("--input", CASES / "steps.csv", "--output", output)
    assert p.returncode == 0, p.stderr

    table = list(csv.DictReader(output.read_text().splitlines()))
    expected = run(Design(), [0.3] * 4 + [0.0] * 4 + [-0.02] * 4)
    assert list(table[0]) == ["n", "u", "g", "bo", "w", "xhat", "x"]
    assert len(table) == len(expected) == 12
    for line, row in zip(table, expected):
        assert [float(line[k]) for k in line] == pytest.approx(row, abs=1e-9)

    p = model("--input", CASES / "steps.csv", "--rule", "plain")
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[0] == "n,u,g,bo,w,xhat,x"
    assert len(p.stdout.splitlines()) == 13


@pytest.mark.parametrize("text, words", [
    (None, "no input file"),
    ("", "empty"),
    ("\n\n", "empty"),
    ("u\n", "no samples"),
    ("n,u\n0,0.1\n1,\n", "line 3"),
    ("u\n0.1\n\nabc\n", "line 4"),
    ("0.1\nnan\n", "not a finite number"),
])
def test_cli_refuses_garbled_input(tmp_path, text, words):
    source = tmp_path / "u.csv"
    if text is not None:
        source.write_text(text)
    output = tmp_path / "out.csv"
    p = model("--input", source, "--output", output)

    assert p.returncode != 0
    assert p.stderr.startswith("model: ") and words in p.stderr, p.stderr
    assert "Traceback" not in p.stderr
    assert p.stdout == ""
    assert not output.exists()


@pytest.mark.parametrize("option, value, words", [
    ("--f-units", 0, "f_units"),
    ("--b-units", -4, "b_units"),
    ("--b-units", 3, "even"),
    ("--bd-units", 0, "bd_units"),
])
def test_cli_refuses_a_capacitor_of_no_units(tmp_path, option, value, words):
    output = tmp_path / "out.csv"
    p = model("--input", CASES / "steps.csv", option, value, "--output", output)

    assert p.returncode != 0
    assert p.stderr.startswith("model: ") and words in p.stderr, p.stderr
    assert p.stdout == ""
    assert not output.exists()
