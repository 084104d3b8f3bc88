import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDD = 1.62
LIMIT_OHM = 5000


def read(path):
    """wrdata columns: x, ron (tgate_io), x, ron (tgate_rail); x runs 0 to 1 of vdd."""
    signal, tied, rail = [], [], []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        x, r1, _, r2 = (float(v) for v in line.split())
        signal.append(x * VDD)
        tied.append(r1)
        rail.append(r2)
    if not signal:
        raise ValueError(f"{path} holds no data")
    return signal, tied, rail


def main(runs, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        signal, tied, rail = read(Path(runs) / corner / "tgate_ron.txt")
        left.plot(signal, [r / 1e3 for r in tied], label=corner)
        right.plot(signal, [r / 1e3 for r in rail], label=corner)
    for ax, title in ((left, "tgate_io, bodies on a"), (right, "tgate_rail, bodies on the rails")):
        ax.axhline(LIMIT_OHM / 1e3, color="k", linestyle="--", linewidth=0.8)
        ax.set_yscale("log")
        ax.set_xlabel("signal (V)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, which="both", linewidth=0.3)
    left.set_ylabel("on-resistance (kohm)")
    right.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/tgate_ron.py build/signoff/primitives/spec/tgate doc/tgate_ron.png")
    main(sys.argv[1], sys.argv[2])
