import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = ("bit1_err_pct", "bit2_err_pct", "msb_ratio_err_pct")   # bits 1 to 3 against bit 0


def read(run_log):
    text = Path(run_log).read_text()
    found = {}
    for name in NAMES:
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            raise ValueError(f"{run_log} has no {name}")
        found[name] = float(m.group(1))
    return found


def main(runs, out):
    logs = sorted(Path(runs).glob("tt_sample_*/run.log"), key=lambda p: int(p.parent.name[10:]))
    if len(logs) != 40:
        raise SystemExit(f"{runs} holds {len(logs)} sample runs, not 40")
    samples = [read(p) for p in logs]
    fig, ax = plt.subplots(figsize=(6, 3))
    for i, (name, bit) in enumerate(zip(NAMES, ("bit 1 (1 unit)", "bit 2 (2 units)",
                                                 "bit 3 (4 units)"))):
        values = [s[name] for s in samples]
        ax.plot([i + 1 + (k - 20) * 0.008 for k in range(40)], values, "o", markersize=3,
                label=bit)
    ax.axhline(0, color="k", linewidth=0.5)
    ax.set_xticks([1, 2, 3], ["bit 1", "bit 2", "bit 3"])
    ax.set_ylabel("C(bit) / (n C(bit 0)) - 1 (%)")
    ax.set_title("caparray_ref, 40 mismatch samples at tt", fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/caparray_samples.py build/signoff/primitives/spec/caparray "
                 "doc/caparray_samples.png")
    main(sys.argv[1], sys.argv[2])
