#!/usr/bin/env python3
"""Headroom of every MOS device of the macro at one corner, from an operating point.

Takes a run folder that signoff left for the ac bench (its run.sp holds the
corner's models, temperature and supply, and the macro's blocks), replaces the
deck's control block by an operating point and `show all : vds vdss ids`, runs
ngspice there and prints, for each MOS device, V_DS (magnitude), V_DSsat and
their difference, the margin, smallest first. Devices that work in triode by
design (switches, the header, the u copy's cascode into a compressor node)
are marked so.

Usage: headroom.py RUN_FOLDER [N]    (print the N smallest margins; default all)
Example, after `signoff sim signoff/aitpass.toml ac --corner ss_cold --samples 0
--out /tmp/hr`:   python3 scripts/headroom.py /tmp/hr/spec/ac/ss_cold 40
"""
import os
import re
import shutil
import subprocess
import sys

# instances that are switches or work in triode on purpose
TRIODE = {
    "xpd.xhdr": "header (switch, on)",
    "xs1.xmsw": "clamp switch (off, VDS 0)",
    "xs2.xmsw": "clamp switch (off, VDS 0)",
    "xs1.xmuc": "u copy cascode into the next compressor (triode by design)",
    "xpd.xhip": "header driver (logic)",
    "xpd.xhin": "header driver (logic)",
}


def main(folder, count=None):
    src = os.path.join(folder, "run.sp")
    with open(src) as f:
        deck = f.read()
    i, j = deck.index(".control"), deck.index(".endc")
    ctl = ".control\nset num_threads=1\nop\nset width=400\nshow all : vds vdss ids\n"
    with open(os.path.join(folder, "headroom.sp"), "w") as f:
        f.write(deck[:i] + ctl + deck[j:])
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, check=False).stdout
    rows = []
    block = {}
    for line in out.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            block["names"] = [w.split(":")[0] for w in words[1:]]
        elif words[0] in ("vds", "vdss", "ids") and "names" in block:
            # devices without the parameter (resistors, capacitors) print '?'
            block[words[0]] = [float(w) if re.fullmatch(r"[-+0-9.eE]+", w) else None for w in words[1:]]
            if all(k in block for k in ("vds", "vdss", "ids")):
                for n, vds, vdss, ids in zip(block["names"], block["vds"], block["vdss"], block["ids"]):
                    if None in (vds, vdss, ids):
                        continue
                    rows.append((abs(vds) - abs(vdss), n, abs(vds), abs(vdss), abs(ids)))
                block = {}
    if not rows:
        sys.exit("headroom: no device read from ngspice's output")
    rows.sort()
    print(f"{'margin_mV':>10} {'vds_V':>8} {'vdsat_V':>8} {'ids_uA':>8}  device")
    for m, n, vds, vdss, ids in rows[: count or len(rows)]:
        note = next((v for k, v in TRIODE.items() if n.startswith(k)), "")
        if re.match(r"xseq\.", n):
            note = "sequencer (logic)"
        print(f"{m * 1e3:10.0f} {vds:8.3f} {vdss:8.3f} {ids * 1e6:8.3f}  {n}  {note}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else None)
