#!/usr/bin/env python3
"""THD against output level from the model's sweep (thd.csv of
scripts/model_sweeps.py) as a small PNG: model_plot.py CSV PNG [LABEL].
Needs matplotlib (in build/venv)."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(path, png, label=""):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    ok = [r for r in rows if r["thd_pct"]]
    bad = [r for r in rows if not r["thd_pct"]]
    fig, ax = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    ax.semilogy([float(r["out_peak_if"]) for r in ok], [float(r["thd_pct"]) for r in ok], "o-", label="model")
    ax.axhline(3, color="tab:red", lw=0.8, ls="--", label="thd row, 3%")
    ax.axvline(0.5, color="0.6", lw=0.8, ls=":")
    for r in bad:
        ax.axvline(float(r["level_if"]), color="0.8", lw=3, alpha=0.5)
    if bad:
        ax.plot([], [], color="0.8", lw=3, alpha=0.5, label="no figure (diverged)")
    ax.set_xlabel("output peak / I_f")
    ax.set_ylabel("THD at f0, %")
    ax.set_xlim(0, 1.05)
    ax.set_title(f"Aitpass model, THD against level {label}".strip(), fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
