#!/usr/bin/env python3
"""Inversion coefficient of one exponential unit, from gm/I.

    python3 scripts/inversion.py CORNER TEMP I_F W L NG
    e.g. python3 scripts/inversion.py ss -40 3.617e-6 40u 1u 4

Sweeps V_GS of one sg13_lv_nmos at V_DS 0.2 V (mos_CORNER, TEMP in C) and
takes n from gm/I at 5 nA; IC follows from the EKV form
gm/I = 2 / (n V_T (1 + sqrt(1 + 4 IC))). Prints n, IC and V_GS at I_F.
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

if len(sys.argv) != 7:
    sys.exit(__doc__)
corner, temp, i_f, w, l, ng = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), *sys.argv[4:]
lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
deck = f"""inversion
.lib {lib}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
Vd d 0 0.2
Vg g 0 0.3
XM d g 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
.control
set num_threads=1
dc Vg 0 0.8 0.0005
wrdata id.txt -i(Vd)
.endc
.end
"""
with tempfile.TemporaryDirectory() as d:
    with open(os.path.join(d, "ic.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(lib, ".spiceinit")) as src, open(os.path.join(d, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    subprocess.run(["ngspice", "-b", "ic.sp"], cwd=d, env=dict(os.environ, PDK="ihp-sg13g2"),
                   capture_output=True, check=True)
    try:
        vg, i = np.loadtxt(os.path.join(d, "id.txt")).T
    except OSError:
        sys.exit("inversion: ngspice wrote no sweep")
if not (i.min() < 5e-9 and i.max() > i_f):
    sys.exit("inversion: the sweep does not span 5 nA to I_F")
gmi = np.gradient(np.log(i), vg)
vt = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
weak = np.interp(np.log(5e-9), np.log(i), gmi)
r = np.interp(np.log(i_f), np.log(i), gmi) / weak
ic = ((2 / r - 1) ** 2 - 1) / 4
vgs = np.interp(np.log(i_f), np.log(i), vg)
print(f"{corner} {temp:g} C, {i_f * 1e6:.3f} uA, w={w} l={l} ng={ng}: n {1 / (weak * vt):.3f}, "
      f"IC {ic:.3f}, V_GS {vgs * 1e3:.1f} mV")
