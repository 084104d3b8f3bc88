import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nicecap.model import Design, run  # noqa: E402

SEED = 20261220
KIT_MM = 0.0047          # cap_mim_m3_1: sw_mm_cmim / sqrt(wc lc), wc = W + 0.15 um
ASSUMED_MM = 0.028       # the figure assumed before: 2.8 % / sqrt(W L)
MIM_FF_UM2 = 2.0         # sw_cap_mim_ca


def unit_sigma(unit_um, coefficient=KIT_MM):
    grown = unit_um + 0.15 if coefficient == KIT_MM else unit_um
    return coefficient / grown


def unit_fF(unit_um):
    return MIM_FF_UM2 * (unit_um + 0.15) ** 2


def design(tau=5, **changes):
    b = {5: 4, 7: 6, 9: 8}[tau]
    return replace(Design(b_units=b, f_units=1, bd_units=b, unit_fF=unit_fF(18)), **changes)


def columns(rows):
    table = np.array(rows, dtype=float)
    return {name: table[:, i] for i, name in enumerate(("n", "u", "g", "bo", "w", "xhat", "x"))}


def figures(d, u):
    c = columns(run(d, u))
    changes = int(np.count_nonzero(np.diff(c["g"])))
    down = int(np.count_nonzero(np.diff(c["g"]) < 0))
    error = np.max(np.abs(c["xhat"] - c["x"])) / d.full_scale * 100
    return {"peak_w": float(np.max(np.abs(c["w"]))), "err_pct": float(error),
            "changes": changes, "down": down, "up": changes - down,
            "levels": len(set(c["g"]))}


# STIMULI

def sine(d, amplitude=0.9, period=None, count=None):
    tau = (d.b_units + d.f_units) / d.f_units
    period = period or math.ceil(5.6 * tau)
    count = count or 4 * period
    n = np.arange(count)
    return amplitude * d.u_lim * np.sin(2 * np.pi * n / period)


def steps(d):
    tau = (d.b_units + d.f_units) / d.f_units
    hold = math.floor(3 * tau)
    levels = (0.5, 1.5, 3, 5, 8, 5, 3, 1.5, 0.5, 0.2)
    return np.concatenate([np.full(hold, level * d.u_lim) for level in levels])


def bang_bang(d, cycles=None, hold_max=None, seed=SEED):
    """8 U_lim from rest, each level held 1 to floor(3 tau) cycles, first and second holds full."""
    tau = (d.b_units + d.f_units) / d.f_units
    hold_max = hold_max or math.floor(3 * tau)
    rng = np.random.default_rng(seed)
    cycles = cycles or 20 * hold_max
    out, sign = [], 1.0
    out += [sign] * hold_max
    sign = -sign
    out += [sign] * hold_max
    while len(out) < cycles:
        sign = -sign
        out += [sign] * int(rng.integers(1, hold_max + 1))
    return 8 * d.u_lim * np.array(out[:cycles])


def short_form(d, cycles=80, margin=2):
    """The transfer bench's composed input and its segments (first cycle, end): overload
    from rest with a full reversal, a return through every g to 1 (as long as the model
    needs, and a margin), a g = 1 sine of one period of 5.6 tau, and a rest."""
    tau = (d.b_units + d.f_units) / d.f_units
    hold = math.floor(3 * tau)
    period = math.ceil(5.6 * tau)
    u = [0.0, 0.0] + [8 * d.u_lim] * hold + [-8 * d.u_lim] * hold
    back = 0
    while columns(run(d, u + [0.0] * back))["g"][-1] < 1:
        back += 1
    parts = {"overload": (2, len(u)), "return": (len(u), len(u) + back + margin)}
    u += [0.0] * (back + margin)
    parts["sine"] = (len(u), len(u) + period)
    u += list(sine(d, period=period, count=period))
    if len(u) > cycles:
        raise ValueError(f"the short form needs {len(u)} cycles, more than {cycles}")
    parts["rest"] = (len(u), cycles)
    return np.array(u + [0.0] * (cycles - len(u))), parts


# SECTIONS

def rules():
    d = design()
    print("# both rules at the specification's stimuli, tau = 5, ideal circuit")
    print("stimulus, rule, peak |w| V, largest error % FS, g changes (down/up), g levels")
    for name, u in (("sine 0.9 U_lim, period 28", sine(d)), ("g steps", steps(d)),
                    ("bang-bang 8 U_lim, holds <= 15", bang_bang(d)),
                    ("8 U_lim held 10 tau", np.full(60, 8 * d.u_lim))):
        for rule in ("plain", "lookahead"):
            f = figures(replace(d, rule=rule), u)
            print(f"{name}, {rule}, {f['peak_w']:.4f}, {f['err_pct']:.2e}, "
                  f"{f['changes']} ({f['down']}/{f['up']}), {f['levels']}")


def prediction_error(d, u):
    """Largest |w^ - w[n+1]| over the cycles where g holds."""
    c = columns(run(d, u))
    worst = 0.0
    for n in range(1, len(u)):
        if c["g"][n] == c["g"][n - 1]:
            guess = d.a * c["w"][n - 1] - d.b * c["g"][n - 1] * u[n]
            worst = max(worst, abs(guess - c["w"][n]))
    return worst


def unit_errors(d, sigma, rng):
    return {name: rng.normal(0, sigma, count) for name, count in d.unit_counts().items()}


def guard_bands():
    d = design()
    rng = np.random.default_rng(SEED)
    sigma_u = unit_sigma(18)
    u = np.concatenate([bang_bang(d), steps(d)])
    worst = max(prediction_error(replace(d, unit_errors=unit_errors(d, sigma_u, rng)), u)
                for _ in range(40))
    step = d.b * 8 * d.u_lim                         # one full-scale input at g = 1
    print("# guard bands, tau = 5, V_max = 0.3 V")
    print(f"prediction error of the look-ahead, 18 um units, 40 samples: {worst * 1e3:.3f} mV")
    print(f"one cycle of 8 U_lim at g = 1 moves w by b 8 U_lim = {step:.3f} V")
    print("comparator sigma referred to w^ mV, V_hi V, V_lo for hysteresis V, "
          "V_lo for no overshoot after an Inc V")
    for sigma in (2.0, 3.0, 4.0, 5.0):
        three = 3 * sigma * 1e-3
        v_hi = d.v_max - three - worst
        hysteresis = (v_hi - three) / 2 - three
        overshoot = (2 * d.v_max - step) / (2 * d.a) - three
        print(f"{sigma:.1f}, {math.floor(v_hi * 1000) / 1000:.3f}, {hysteresis:.4f}, "
              f"{overshoot:.4f}")


def overshoot():
    print("# largest |w| over 20 seeds of the bang-bang input, look-ahead rule, ideal circuit")
    print("tau, V_lo V, largest |w| V, mean g changes")
    for tau in (5, 7, 9):
        d = design(tau)
        for v_lo in (0.11, 0.09, 0.075, 0.06):
            found = [figures(replace(d, v_lo=v_lo), bang_bang(d, seed=seed)) for seed in range(20)]
            print(f"{tau}, {v_lo}, {max(f['peak_w'] for f in found):.4f}, "
                  f"{np.mean([f['changes'] for f in found]):.1f}")


# plausible offset and injection at each corner: the op-amp offset 3 sigma against the op-amp's
# own row (5 mV), the residual of input offset storage, the charge left each cycle by the
# summing node's nfet switches with half-size dummies, and the op-amp gain
CORNERS = {
    "tt":      {"vos": 0.015, "residual": 0.00050, "q_fC": 0.20, "gain_dB": 75},
    "ss_cold": {"vos": 0.015, "residual": 0.00060, "q_fC": 0.25, "gain_dB": 78},
    "ss_hot":  {"vos": 0.015, "residual": 0.00055, "q_fC": 0.25, "gain_dB": 72},
    "ff_cold": {"vos": 0.015, "residual": 0.00060, "q_fC": 0.25, "gain_dB": 76},
    "ff_hot":  {"vos": 0.015, "residual": 0.00060, "q_fC": 0.30, "gain_dB": 70},
}


def budget_input(d):
    return np.concatenate([sine(d), steps(d), bang_bang(d)])


def budget():
    d = design()
    u = budget_input(d)
    print(f"# error budget over the sine, the g steps and the bang-bang input, tau = 5, "
          f"F = {d.unit_fF:.0f} fF; largest |xhat - x| % FS")
    print("corner, scheme, offset only, injection only, gain only, all three")
    for corner, c in CORNERS.items():
        gain = 10 ** (c["gain_dB"] / 20)
        for scheme in ("none", "cds", "ios"):
            parts = {
                "offset": replace(d, scheme=scheme, vos=c["vos"], residual_offset=c["residual"]),
                "injection": replace(d, scheme=scheme, q_fC=c["q_fC"]),
                "gain": replace(d, scheme=scheme, gain=gain),
            }
            parts["all"] = replace(parts["offset"], q_fC=c["q_fC"], gain=gain)
            print(corner, scheme, ", ".join(f"{figures(p, u)['err_pct']:.3f}"
                                            for p in parts.values()), sep=", ")


def monte_carlo(samples=400):
    c = CORNERS["tt"]
    d0 = design()
    u = budget_input(d0)
    print("# unit mismatch with the tt budget of ios, the offset and q in all four sign pairs; "
          "q on a unit of the size")
    print("coefficient, unit um, unit fF, sigma_u %, median largest error % FS, "
          "99th percentile, samples of 400 over 1 %")
    for name, coefficient, units in (("kit", KIT_MM, (4, 8, 12, 18)),
                                     ("assumed", ASSUMED_MM, (12, 18, 20))):
        for unit in units:
            rng = np.random.default_rng(SEED + unit)
            sigma_u = unit_sigma(unit, coefficient)
            errors = []
            for k in range(samples):
                offset_sign, q_sign = (1 if k % 2 else -1), (1 if k // 2 % 2 else -1)
                d = replace(d0, scheme="ios", residual_offset=offset_sign * c["residual"],
                            q_fC=q_sign * c["q_fC"], unit_fF=unit_fF(unit),
                            gain=10 ** (c["gain_dB"] / 20),
                            unit_errors=unit_errors(d0, sigma_u, rng))
                errors.append(figures(d, u)["err_pct"])
            errors = np.array(errors)
            print(f"{name}, {unit}, {unit_fF(unit):.0f}, {sigma_u * 100:.3f}, "
                  f"{np.median(errors):.3f}, {np.percentile(errors, 99):.3f}, "
                  f"{int(np.sum(errors > 1))}")


def cycles():
    print("# transfer bench: cycles of the never-shortened stimulus and CPU at 2 s x N/260 a cycle")
    print("tau, B units, cycles (14 tau + 10), CPU-min for 45 runs at 400 transistors")
    for tau in (5, 7, 9):
        n = 14 * tau + 10
        print(f"{tau}, {tau - 1}, {n}, {45 * n * 2 * 400 / 260 / 60:.0f}")


def short():
    d = design()
    u, parts = short_form(d)
    f = figures(d, u)
    c = columns(run(d, u))
    sine_part = slice(*parts["sine"])
    print("# the composed short-form input, tau = 5, ideal circuit")
    print("segments (first cycle, end):", ", ".join(f"{k} {a}-{b}" for k, (a, b) in parts.items()))
    print(f"cycles {len(u)}, peak |w| {f['peak_w']:.4f} V, g levels {f['levels']}, "
          f"g changes {f['changes']} ({f['down']} down, {f['up']} up), "
          f"sine segment peak |w| {np.max(np.abs(c['w'][sine_part])):.4f} V, "
          f"g during the sine {sorted(float(g) for g in set(c['g'][sine_part]))}")
    budget_c = CORNERS["tt"]
    rng = np.random.default_rng(SEED)
    worst = []
    for k in range(40):
        offset_sign, q_sign = (1 if k % 2 else -1), (1 if k // 2 % 2 else -1)
        sample = replace(d, scheme="ios", residual_offset=offset_sign * budget_c["residual"],
                         q_fC=q_sign * budget_c["q_fC"], gain=10 ** (budget_c["gain_dB"] / 20),
                         unit_errors=unit_errors(d, unit_sigma(18), rng))
        worst.append(figures(sample, u))
    print(f"40 samples, 18 um units (kit), tt budget of ios: largest error "
          f"{max(w['err_pct'] for w in worst):.3f} % FS, largest |w| "
          f"{max(w['peak_w'] for w in worst):.4f} V")


def write_short(path):
    d = design()
    Path(path).write_text(f"# written by python3 doc/study_decision_rule.py write-short {path}\n"
                          "u\n" + "".join(f"{v:.9g}\n" for v in short_form(d)[0]))


SECTIONS = {"rules": rules, "guard": guard_bands, "overshoot": overshoot, "budget": budget, "mc": monte_carlo,
            "cycles": cycles, "short": short}

if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "write-short":
        write_short(sys.argv[2])
    elif len(sys.argv) == 2 and sys.argv[1] in SECTIONS:
        SECTIONS[sys.argv[1]]()
    else:
        sys.exit(f"usage: python3 doc/study_decision_rule.py {'|'.join(SECTIONS)} "
                 f"| write-short FILE")
