#!/usr/bin/env python3
"""Output noise density at f0 by device and by block, from a noise bench run.

Usage: noise_contrib.py OUT [CORNER [F0_HZ [N]]]

OUT is the --out folder of `signoff sim signoff/aitpass.toml noise`. The
script copies that run's deck into OUT/spec/noise/CORNER/contrib, replaces
its control section by one .noise at three points around F0_HZ (default
1.2685 MHz) with a summary at every point, runs ngspice on it (the run's own
.spiceinit) and prints the density at the middle point: the N largest
devices, then the blocks (the instance path's first two levels). The
extracted core's devices carry no schematic names, so they count as one
block, xdut.xcore.
"""
import collections
import os
import shutil
import subprocess
import sys


def read_raw(path):
    lines = open(path).read().split("\n")
    i = lines.index("Variables:") + 1
    names = []
    while not lines[i].startswith("Values:"):
        p = lines[i].split()
        if p:
            names.append(p[1])
        i += 1
    points, cur = [], []
    for line in lines[i + 1:]:
        p = line.split()
        if not p:
            continue
        if len(p) == 2 and len(cur) >= len(names):
            points.append(cur)
            cur = []
        cur.append(float(p[-1]))
    points.append(cur)
    if any(len(pt) != len(names) for pt in points):
        sys.exit("noise_contrib: a point of the raw file is short")
    return names, points


def main(out, corner="tt", f0=1.2685e6, n=30):
    run = os.path.join(out, "spec", "noise", corner)
    work = os.path.join(run, "contrib")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    for f in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(run, f), work)
    deck = open(os.path.join(work, "run.sp")).read()
    deck = deck[:deck.index(".control")] + (
        ".control\nset num_threads=1\nop\n"
        f"noise v(nout) Iin lin 3 {f0 * 0.995:.6g} {f0 * 1.005:.6g} 1\n"
        "setplot noise1\nset filetype=ascii\nwrite contrib.raw all\n.endc\n.end\n")
    open(os.path.join(work, "run.sp"), "w").write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(out, "spice")),
               PDK="ihp-sg13g2")
    with open(os.path.join(work, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log, stderr=log)
    raw = os.path.join(work, "contrib.raw")
    if rc or not os.path.exists(raw):
        sys.exit(f"noise_contrib: ngspice failed (rc {rc}), see {work}/run.log")
    names, points = read_raw(raw)
    d = dict(zip(names, points[1]))
    total = d["onoise_spectrum"]
    dev = collections.defaultdict(float)
    for name, v in d.items():
        if name.startswith("onoise_n."):
            # a device's total is the largest of its named sources
            key = name[len("onoise_n."):].rsplit(".", 1)[0]
            dev[key] = max(dev[key], v)
    blocks = collections.defaultdict(float)
    for key, v in dev.items():
        blocks[".".join(key.split(".")[:2])] += v * v
    summed = sum(v * v for v in dev.values()) ** 0.5
    print(f"f {d['frequency']:.6g} Hz: {total * 1e12:.1f} pA/rtHz "
          f"(devices summed in power: {summed * 1e12:.1f})")
    for key, v in sorted(dev.items(), key=lambda x: -x[1])[:n]:
        print(f"{key:42s} {v * 1e12:7.1f} pA/rtHz {100 * (v / total) ** 2:5.1f}%")
    print("blocks")
    for key, p in sorted(blocks.items(), key=lambda x: -x[1]):
        if p > 0:
            print(f"{key:42s} {p ** 0.5 * 1e12:7.1f} pA/rtHz {100 * p / total ** 2:5.1f}%")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    a = sys.argv[1:]
    sys.exit(main(a[0], a[1] if len(a) > 1 else "tt",
                  float(a[2]) if len(a) > 2 else 1.2685e6, int(a[3]) if len(a) > 3 else 30))
