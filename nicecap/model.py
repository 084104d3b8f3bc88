import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GAINS = (1.0, 0.5, 0.25, 0.125)
BITS = (1, 1, 2, 4)                         # units of the A and C arrays' bits
SELECT = {1: (0,), 2: (2,), 4: (3,), 8: (0, 1, 2, 3)}   # units wanted: bits that give them
SCHEMES = ("none", "cds", "ios")


class ModelError(ValueError):
    """A design or an input that the model cannot run."""


# u has the sign of equation (1). The A array samples vin in phi1 and dumps it in phi2,
# which adds +A (vin - vcm), so u = vcm - vin.
#
# Offset schemes. none: every plate is taken against vcm, and the offset acts through the
# summing node. cds: every charge into the summing node is taken against the offset-shifted
# virtual ground, but the output carries vos, and C, Bd and the comparators see it. ios: the
# offset is stored at the op-amp's input in a phase of its own, and residual_offset is left.
@dataclass
class Design:
    b_units: int = 4                 # B = B1 + B2; B3 = B / 2
    f_units: int = 1
    bd_units: int = 4
    v_max: float = 0.3
    v_hi: float = 0.28
    v_lo: float = 0.06
    rule: str = "lookahead"          # or plain
    unit_fF: float = 700.0           # one MIM unit
    gain: float = math.inf           # op-amp open-loop gain
    vos: float = 0.0                 # op-amp input offset, V
    scheme: str = "ios"
    residual_offset: float = 0.0     # V, under ios
    q_fC: float = 0.0                # left on the summing node each cycle
    comp_hi: float = 0.0             # comparator offsets referred to w^, V
    comp_lo: float = 0.0
    vcm_offset: float = 0.0          # vcmo - vcmi
    parasitic_units: float = 0.0     # summing node to ground
    unit_errors: dict = field(default_factory=dict)   # capacitor: relative error of each unit

    @property
    def a_units(self):
        return sum(BITS)

    @property
    def a(self):
        return self.b_units / (self.b_units + self.f_units)

    @property
    def b(self):
        return self.a_units / (self.b_units + self.f_units)

    @property
    def u_lim(self):
        return self.v_max * self.f_units / self.a_units

    @property
    def full_scale(self):
        return 8 * self.v_max

    def check(self):
        for name in ("b_units", "f_units", "bd_units"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise ModelError(f"{name} = {value!r}: a capacitor must be a positive number "
                                 f"of units")
        if self.b_units % 2:
            raise ModelError(f"b_units = {self.b_units}: B splits into B1 and B2, so it must "
                             f"be even")
        for name in ("v_max", "v_hi", "v_lo", "unit_fF", "gain"):
            value = getattr(self, name)
            if not value > 0:
                raise ModelError(f"{name} = {value!r} must be more than 0")
        if not self.v_lo < self.v_hi:
            raise ModelError(f"v_lo = {self.v_lo} must be below v_hi = {self.v_hi}")
        if self.rule not in ("plain", "lookahead"):
            raise ModelError(f"rule = {self.rule!r}: plain or lookahead")
        if self.scheme not in SCHEMES:
            raise ModelError(f"scheme = {self.scheme!r}: one of {', '.join(SCHEMES)}")
        for name in ("vos", "residual_offset", "q_fC", "comp_hi", "comp_lo", "vcm_offset",
                     "parasitic_units"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not a finite number")
        for name, errors in self.unit_errors.items():
            if name not in self.unit_counts():
                raise ModelError(f"unit errors for {name!r}, which is no capacitor "
                                 f"({', '.join(self.unit_counts())})")
            errors = np.asarray(errors, dtype=float)
            if errors.shape != (self.unit_counts()[name],) or not np.all(np.isfinite(errors)):
                raise ModelError(f"{name} needs {self.unit_counts()[name]} finite unit errors")
            if np.any(errors <= -1):
                raise ModelError(f"{name}: a unit error of -100 % or less leaves no capacitor")
        return self

    def unit_counts(self):
        half = self.b_units // 2
        return {"a": self.a_units, "b1": half, "b2": half, "b3": half, "f": self.f_units,
                "bd": self.bd_units, "c": sum(BITS), "cfb": 1}

    def caps(self):
        """Each capacitor in units, with its units' errors."""
        out = {}
        for name, count in self.unit_counts().items():
            errors = np.asarray(self.unit_errors.get(name, np.zeros(count)), dtype=float)
            out[name] = 1.0 + errors
        return out


def array_units(units, g, of_g):
    """Units of a binary array selected for g: A takes g A units, C takes C / g."""
    wanted = round(sum(BITS) * g) if of_g == "a" else round(1 / g)
    starts = np.cumsum((0,) + BITS)
    return np.concatenate([units[starts[i]:starts[i + 1]] for i in SELECT[wanted]])


def decide(design, w, u_next, g):
    """g[n+1] from w[n] and u[n+1]: halve when |w^| is past v_hi, double when under v_lo."""
    guess = w if design.rule == "plain" else design.a * w - design.b * g * u_next
    index = GAINS.index(g)
    hi = guess + design.comp_hi
    lo = guess + design.comp_lo
    if (hi > design.v_hi or hi < -design.v_hi) and index < len(GAINS) - 1:
        return GAINS[index + 1]
    if -design.v_lo < lo < design.v_lo and index > 0:
        return GAINS[index - 1]
    return g


def run(design, u):
    """Cycle by cycle (n, u, g, bo, w, xhat, x): row n is the state after the input u[n], from
    rest with g = 1. w is the output against vcmo, xhat the charge that the C array dumps
    into the bench's unit-size feedback capacitor, x the prototype's state (1)."""
    design.check()
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0:
        raise ModelError("the input holds no samples")
    if not np.all(np.isfinite(u)):
        raise ModelError("the input holds a value that is not a finite number")
    caps = design.caps()
    b1, b2, b3 = caps["b1"].sum(), caps["b2"].sum(), caps["b3"].sum()
    f, bd, cfb = caps["f"].sum(), caps["bd"].sum(), caps["cfb"].sum()
    par = design.parasitic_units
    q = design.q_fC / design.unit_fF                     # units x volts
    d = design.vcm_offset
    offset = design.residual_offset if design.scheme == "ios" else design.vos
    inner = offset if design.scheme == "cds" else 0.0   # summing-side plates
    outer = d + inner                                   # output-side plates of F and B3

    rows = []
    out = d + offset                                    # against vcmi
    g, bo, x = 1.0, 0, 0.0
    for n, u_n in enumerate(u):
        g_next = decide(design, out - d, u_n, g)
        dec, inc = g_next < g, g_next > g
        active = [b1, b3 if bo else b2]
        spare = b2 if bo else b3
        s1 = offset - out / design.gain
        a_sel = array_units(caps["a"], g_next, "a").sum()

        # CHARGE AT THE SUMMING NODE, end of phi1
        if dec:
            carried = active[0] * (s1 - out) + spare * (inner - outer)
            bo ^= 1
            active = [b1, b3 if bo else b2]
        else:
            carried = sum(active) * (s1 - out)
        charge = carried + f * (inner - outer) + a_sel * (inner + u_n) + par * s1
        bd_in = bd if inc else 0.0
        charge += bd_in * (d - out)

        # PHI2: the same charge plus q, with s2 = offset - out2 / gain
        feedback = sum(active) + f
        node = feedback + a_sel + bd_in + par
        out = (node * offset - bd_in * inner - charge - q) / (node / design.gain + feedback)
        g = g_next

        x = design.a * x - design.b * u_n
        c_sel = array_units(caps["c"], g, "c").sum()
        rows.append((n, float(u_n), g, bo, out - d, c_sel * (out - d) / cfb, x))
    return rows


COLUMNS = ("n", "u", "g", "bo", "w", "xhat", "x")


def read_input(path):
    """The column u of a CSV file (a header line naming u, or one number a line); lines
    that start with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no input file {path}")
    numbered = [(number, ln.strip()) for number, ln in
                enumerate(path.read_text().splitlines(), 1)
                if ln.strip() and not ln.strip().startswith("#")]
    if not numbered:
        raise ModelError(f"{path} is empty")
    numbers = [number for number, _ in numbered]
    table = list(csv.reader(ln for _, ln in numbered))
    header = [h.strip() for h in table[0]]
    column = 0
    if "u" in header:
        column, table, numbers = header.index("u"), table[1:], numbers[1:]
    values = []
    for number, row in zip(numbers, table):
        try:
            values.append(float(row[column]))
        except (ValueError, IndexError):
            raise ModelError(f"{path}, line {number}: {','.join(row)!r} is not a number "
                             f"in column u") from None
    if not values:
        raise ModelError(f"{path} holds no samples of u")
    if not all(math.isfinite(v) for v in values):
        raise ModelError(f"{path} holds a value of u that is not a finite number")
    return values


def to_csv(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for n, u, g, bo, w, xhat, x in rows:
        writer.writerow((n, f"{u:.9g}", f"{g:g}", bo, f"{w:.9g}", f"{xhat:.9g}", f"{x:.9g}"))
    return text.getvalue()


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nicecap.model",
                                 description="the companding accumulator, cycle by cycle")
    ap.add_argument("--input", required=True, help="CSV with a column u, volts")
    ap.add_argument("--output", help="CSV to write (default: standard output)")
    ap.add_argument("--rule", choices=("plain", "lookahead"), default="lookahead")
    ap.add_argument("--scheme", choices=SCHEMES, default="ios")
    for name, kind in (("b_units", int), ("f_units", int), ("bd_units", int),
                       ("v_max", float), ("v_hi", float), ("v_lo", float), ("gain", float),
                       ("vos", float), ("residual_offset", float), ("q_fC", float),
                       ("unit_fF", float), ("comp_hi", float), ("comp_lo", float),
                       ("vcm_offset", float), ("parasitic_units", float)):
        ap.add_argument("--" + name.replace("_", "-"), type=kind, dest=name,
                        default=getattr(Design, name))
    args = vars(ap.parse_args(argv))
    path, output = args.pop("input"), args.pop("output")
    try:
        rows = run(Design(**args), read_input(path))
    except ModelError as e:
        print(f"model: {e}", file=sys.stderr)
        return 2
    text = to_csv(rows)
    if output:
        Path(output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
