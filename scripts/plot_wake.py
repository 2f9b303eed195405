#!/usr/bin/env python3
"""doc/wake.png: the wake-up transient at one corner.

Usage: plot_wake.py OUT.png RUN_DIR

RUN_DIR is the --out folder of `signoff sim signoff/aitpass.toml wake
--corner C --samples 0` (`make plots`), holding spec/wake/C/ with wake.txt
(IOUT, EN and READY against time), wake_seq.txt (PWR_ON, CLAMP, CAL, READY)
and post.log (the post's settled amplitude and release time),
spec/values.csv (t_wake at C) and the file commit (the commit it ran,
written by the Makefile). Fails when a file or a figure is missing.
"""
import csv
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from aitpass_post import ExtractError, read_wrdata  # noqa: E402
from plot_ac import save  # noqa: E402


def post_figures(path):
    with open(path) as f:
        return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", f.read())}


def main(out, run_dir):
    with open(os.path.join(ROOT, "signoff", "aitpass.limits.toml"), "rb") as f:
        known = {c["name"]: c for c in tomllib.load(f)["corner"]}
    found = [c for c in known if os.path.isdir(os.path.join(run_dir, "spec", "wake", c))]
    if len(found) != 1:
        raise ExtractError(f"{run_dir}: not one wake run of one corner ({found})")
    c = found[0]
    k = known[c]
    folder = os.path.join(run_dir, "spec", "wake", c)
    with open(os.path.join(run_dir, "commit")) as f:
        commit = f.read().strip()
    t_wake = None
    with open(os.path.join(run_dir, "spec", "values.csv"), newline="") as f:
        for r in csv.DictReader(f):
            if r["row"] == "wake" and r["where"] == c:
                t_wake = float(r["value"])
    if t_wake is None:
        raise ExtractError(f"{run_dir}: no t_wake at {c} in spec/values.csv")
    post = post_figures(os.path.join(folder, "post.log"))
    for name in ("t_wake_us", "t_release_us", "settled_ua"):
        if name not in post:
            raise ExtractError(f"{folder}/post.log: no {name}")
    t, v = read_wrdata(os.path.join(folder, "wake.txt"))
    ts, s = read_wrdata(os.path.join(folder, "wake_seq.txt"))
    vdd = float(np.max(v["en_v"]))
    i = np.flatnonzero((v["en_v"][:-1] < vdd / 2) & (v["en_v"][1:] >= vdd / 2))
    if len(i) == 0:
        raise ExtractError("EN never crossed VDD/2")
    t_en = t[i[0]]
    us = 1e6

    fig, (ax, lx) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [3, 2]})
    # i(Vm) runs from IOUT into the 0.6 V load: the current the macro sinks is -i(Vm)
    y = -v["yo"] * us
    ax.plot(t * us, y, color="black", lw=0.6, label="current into IOUT")
    # the 1 dB window about the settled amplitude, centred on the last periods' mean
    tail = t > t[-1] - 4e-6
    mid = float(np.mean(y[tail]))
    a = post["settled_ua"]
    for sign in (1, -1):
        ax.fill_between([t_en * us, t[-1] * us], mid + sign * a * 10 ** (-1 / 20), mid + sign * a * 10 ** (1 / 20),
                        color="tab:green", alpha=0.25, lw=0, label="settled amplitude +- 1 dB" if sign > 0 else None)
    t_w = (t_en + t_wake / us) * us
    ax.axvline(t_w, color="tab:red", lw=1)
    ax.text(t_w + 0.3, mid + 1.6 * a, f"t_wake {t_wake:.4g} us after EN", color="tab:red", fontsize=9)
    ax.set_ylabel("IOUT (uA)")
    ax.set_ylim(-0.5, mid + 2.2 * a)
    ax.legend(loc="lower left", fontsize=8)
    ax.grid(True, color="0.9")
    ax.set_title(f"Aitpass wake-up at {c} ({k['vdd']:g} V, {k['temp']:g} C), tone at f0 for 0.5 I_f out\n"
                 f"wake bench, signoff sim at commit {commit}, extracted core, sequencer as kit cells", fontsize=10)

    traces = [("EN", t, v["en_v"]), ("PWR_ON", ts, s["pwr_v"]), ("CLAMP", ts, s["clamp_v"]),
              ("CAL", ts, s["cal_v"]), ("READY", ts, s["rdy"])]
    step = 1.6
    for n, (name, tt, w) in enumerate(reversed(traces)):
        lx.axhline(n * step, color="0.85", lw=0.5)
        lx.plot(tt * us, n * step + w / vdd, color="tab:blue", lw=1)
    lx.set_yticks([n * step + 0.5 for n in range(len(traces))], [name for name, _, _ in reversed(traces)])
    lx.set_ylim(-0.3, step * len(traces) - 0.4)
    lx.set_ylabel("0 / VDD", fontsize=8)
    lx.set_xlabel("time (us); CLK 2 MHz, EN at 1 us")
    lx.grid(True, axis="x", color="0.9")
    lx.set_xlim(0, t[-1] * us)
    fig.tight_layout()
    save(fig, out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (ExtractError, OSError, KeyError, ValueError) as e:
        sys.exit(f"plot_wake: {e}")
