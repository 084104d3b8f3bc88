import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def columns(path):
    """wrdata output: x, y pairs for each vector; returns x and the y columns."""
    rows = [[float(v) for v in line.split()] for line in Path(path).read_text().splitlines()
            if line.strip()]
    if not rows or any(len(r) != len(rows[0]) or len(r) % 2 for r in rows):
        raise ValueError(f"{path} is not a wrdata table")
    return [r[0] for r in rows], [[r[i] for r in rows] for i in range(1, len(rows[0]), 2)]


def bode(runs, out):
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        f, (gain, angle) = columns(Path(runs) / corner / "opamp_bode.txt")
        mag.semilogx(f, gain, label=corner)
        phase.semilogx(f, angle, label=corner)
    mag.axhline(0, color="k", linewidth=0.5)
    phase.axhline(-120, color="k", linewidth=0.5, linestyle="--")
    mag.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.set_title("follower with 10 pF (beta = 1)", fontsize=9)
    mag.legend(fontsize=7)
    for ax in (mag, phase):
        ax.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def settling(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        t, (rise, fall) = columns(Path(runs) / corner / "opamp_settle.txt")
        for wave, style in ((rise, "-"), (fall, "--")):
            final, start = wave[-1], wave[t.index(min(t, key=lambda x: abs(x - 0.99e-6)))]
            ax.plot([(x - 1e-6) * 1e9 for x in t], [100 * (v - final) / abs(final - start)
                                                    for v in wave], style, linewidth=0.8,
                    label=f"{corner} {'rise' if style == '-' else 'fall'}")
    ax.axhline(0.1, color="k", linewidth=0.5)
    ax.axhline(-0.1, color="k", linewidth=0.5)
    ax.axvline(480, color="k", linewidth=0.5, linestyle=":")
    ax.set_xlim(0, 700)
    ax.set_ylim(-1, 1)
    ax.set_xlabel("time after the step (ns)")
    ax.set_ylabel("error (% of the step)")
    ax.set_title("0.23 V step at beta = 0.29 with 10 pF", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/opamp_plots.py RUNS doc/opamp_bode.png doc/opamp_settle.png")
    bode(sys.argv[1], sys.argv[2])
    settling(sys.argv[1], sys.argv[3])
