#!/usr/bin/env python3
"""doc/ac_corners.png: |IOUT/IIN| against frequency at the five corners.

Usage: plot_ac.py OUT.png RUN_DIR...

Each RUN_DIR is the --out folder of `signoff sim signoff/aitpass.toml ac
--corner C --samples 0` (`make plots`), holding spec/ac/C/cl.txt (the ac
deck's closed-loop response), spec/values.csv (its f0 and Q at C) and the
file commit (the commit it ran, written by the Makefile). Fails when a file
is missing, a corner has no f0 or Q, or the runs are of different commits.
"""
import csv
import io
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from aitpass_post import ExtractError, read_wrdata  # noqa: E402

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}


def save(fig, out):
    """PNG with a 64-colour palette: a third of the size of RGBA."""
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(out, optimize=True)


def corners():
    with open(os.path.join(ROOT, "signoff", "aitpass.limits.toml"), "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def figures(run_dir, corner):
    """f0 (MHz) and Q of the run at its corner, from its values.csv."""
    got = {}
    with open(os.path.join(run_dir, "spec", "values.csv"), newline="") as f:
        for r in csv.DictReader(f):
            if r["where"] == corner and r["row"] in ("f0_corners", "q_corners"):
                got[r["row"]] = float(r["value"])
    if len(got) != 2:
        raise ExtractError(f"{run_dir}: no f0 and Q at {corner} in spec/values.csv")
    return got["f0_corners"], got["q_corners"]


def main(out, run_dirs):
    known = corners()
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    commits = set()
    for run_dir in run_dirs:
        found = [c for c in known if os.path.isdir(os.path.join(run_dir, "spec", "ac", c))]
        if len(found) != 1:
            raise ExtractError(f"{run_dir}: not one ac run of one corner ({found})")
        c = found[0]
        with open(os.path.join(run_dir, "commit")) as f:
            commits.add(f.read().strip())
        freq, v = read_wrdata(os.path.join(run_dir, "spec", "ac", c, "cl.txt"))
        f0, q = figures(run_dir, c)
        m = (freq >= 0.5e6) & (freq <= 3e6)
        k = known[c]
        ax.semilogx(freq[m] / 1e6, 20 * np.log10(np.abs(v["h"][m])), color=COLOURS.get(c),
                    label=f"{c} ({k['vdd']:g} V, {k['temp']:g} C): f0 {f0:.5g} MHz, Q {q:.4g}")
    if len(commits) != 1:
        raise ExtractError(f"the runs are of different commits: {sorted(commits)}")
    ax.axhline(0, color="grey", lw=0.6)
    ax.set_xlim(0.5, 3)
    ax.set_ylim(-40, 6)
    ticks = [0.5, 0.7, 1, 1.3, 2, 3]
    ax.set_xticks(ticks, [f"{t:g}" for t in ticks])
    ax.minorticks_off()
    ax.grid(True, which="major", color="0.85")
    ax.set_xlabel("frequency (MHz); the bench's grid, 100 points a decade")
    ax.set_ylabel("|IOUT / IIN| (dB)")
    ax.set_title(f"Aitpass AC response at the corners, nominal (no mismatch)\n"
                 f"ac bench, signoff sim at commit {commits.pop()}, extracted core", fontsize=11)
    ax.legend(loc="lower center", fontsize=9)
    fig.tight_layout()
    save(fig, out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2:]))
    except (ExtractError, OSError, KeyError, ValueError) as e:
        sys.exit(f"plot_ac: {e}")
