#!/usr/bin/env python3
"""Headroom of every MOS device of the macro at one corner, from operating points.

Takes a run folder that signoff left for the ac bench (its run.sp holds the
corner's models, temperature and supply, and the macro's blocks, VDDA behind
the header), replaces the deck's control block by an operating point and
`show all : vds vdss ids`, and runs ngspice three times: conveyor A's Y1
(VQA) at VQ and at VQ +- 9 mV, the servo's range. For each MOS device it
prints V_DS (magnitude), V_DSsat and their difference, the margin, the least
of the three runs, smallest first. Devices that work in triode by design
(switches, the header) are marked so.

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
    "xcore.xs1.xmsw": "clamp switch (off, VDS 0)",
    "xcore.xs2.xmsw": "clamp switch (off, VDS 0)",
    "xpd.xhip": "header driver (logic)",
    "xpd.xhin": "header driver (logic)",
}


SERVO = 0.009

# the exponential units: the sections' own and the servos' sense copies
UNITS = r"(xcore\.)?xs[12]\.(xmc|xmu|xmx|xme[12]|xmf[12])|xadd\.xcore\.(xsy|xss)"


def margins(folder, deck, shift):
    """Margins of one operating point, with VQA = VQ + shift in both sections."""
    # the drawn core (xcore ... VQ1 VQ2 VQA1 VQA2 ...) or the two sections
    deck, n = re.subn(r"(?im)^(xcore\s+(?:\S+\s+){11})(\S+)(\s+)(\S+)", r"\g<1>vqa_hr1\g<3>vqa_hr2", deck, count=1)
    for s in ("1", "2"):
        if n != 1:
            deck, m = re.subn(rf"(?im)^(xs{s}\s+(?:\S+\s+){{6}})(\S+)(\s+)(\S+)", rf"\g<1>\g<2>\g<3>vqa_hr{s}", deck, count=1)
            if m != 1:
                sys.exit(f"headroom: neither ap_core's nor section {s}'s instance found in run.sp")
        deck = deck.replace(".control", f"Vqa_hr{s} vqa_hr{s} vq{s} {shift}\n.control", 1)
    i, j = deck.index(".control"), deck.index(".endc")
    ctl = ".control\nset num_threads=1\nop\nset width=400\nshow all : vds vdss ids\n"
    with open(os.path.join(folder, "headroom.sp"), "w") as f:
        f.write(deck[:i] + ctl + deck[j:])
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, check=False).stdout
    rows, block = {}, {}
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
                    rows[n] = (abs(vds) - abs(vdss), n, abs(vds), abs(vdss), abs(ids))
                block = {}
    if not rows:
        sys.exit("headroom: no device read from ngspice's output")
    return rows


def main(folder, count=None):
    with open(os.path.join(folder, "run.sp")) as f:
        deck = f.read()
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    runs = [margins(folder, deck, s) for s in (0, SERVO, -SERVO)]
    if any(r.keys() != runs[0].keys() for r in runs):
        sys.exit("headroom: the three operating points list different devices")
    rows = sorted(min(r[n] for r in runs) for n in runs[0])
    print(f"VQA at VQ and VQ +- {SERVO * 1e3:.0f} mV; the least margin of the three")
    print(f"{'margin_mV':>10} {'vds_V':>8} {'vdsat_V':>8} {'ids_uA':>8}  device")
    for m, n, vds, vdss, ids in rows[: count or len(rows)]:
        note = next((v for k, v in TRIODE.items() if n.startswith(k)), "")
        if re.match(r"xseq\.", n):
            note = "sequencer (logic)"
        print(f"{m * 1e3:10.0f} {vds:8.3f} {vdss:8.3f} {ids * 1e6:8.3f}  {n}  {note}")
    temp = re.search(r"(?im)^\.temp\s+(\S+)", deck)
    if not temp:
        sys.exit("headroom: no .temp in run.sp")
    vt = 1.380649e-23 * (float(temp.group(1)) + 273.15) / 1.602176634e-19
    units = sorted((min(r[n][2] for r in runs) / vt, n) for n in runs[0] if re.fullmatch(UNITS, n))
    if not units:
        sys.exit("headroom: no exponential unit found")
    print(f"exponential units, V_DS / V_T (V_T {vt * 1e3:.2f} mV), the least of the three")
    for x, n in units:
        print(f"{x:10.1f}  {n}")

if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else None)
