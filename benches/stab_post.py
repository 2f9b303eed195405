#!/usr/bin/env python3
"""Post script of the stab bench: the least phase margin of every loop.

Reads stab_v.txt (va_*, vb_*: voltage injection) and stab_i.txt (iy_*:
current injection) and, for each loop, computes the loop gain T by
Middlebrook's double injection (aitpass_post.loop_gain) and its phase margin
at every crossing of |T| = 1: 180 degrees plus the phase of T, with T's phase
taken continuous from its low-frequency value (0 for negative feedback). A
loop whose gain never falls through unity in the sweep, or whose DC loop gain
is not positive, fails the run. Prints pm_<loop>_deg for each loop and
pm_min_deg, the least.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, loop_gain, read_meta, read_wrdata  # noqa: E402


def margins(freq, t):
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t))
    # reference the phase to its low-frequency value, which is 0 (mod 360)
    # for negative feedback
    ph = ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    if not (np.real(t[0]) > 0 and mag[0] > 1):
        raise ExtractError(f"DC loop gain {t[0]:.3g} is not a positive gain over 1")
    out = []
    for k in range(len(mag) - 1):
        if (mag[k] - 1) * (mag[k + 1] - 1) < 0:
            x = (1 - mag[k]) / (mag[k + 1] - mag[k])
            p = ph[k] + x * (ph[k + 1] - ph[k])
            f = freq[k] + x * (freq[k + 1] - freq[k])
            out.append((f, 180 + math.degrees(p)))
    if not out:
        raise ExtractError("the loop gain never crosses unity in the sweep")
    return out


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "stab_meta.txt"))
        check_reference(meta["if_ua"])
        fv, v = read_wrdata(os.path.join(folder, "stab_v.txt"))
        fi, i = read_wrdata(os.path.join(folder, "stab_i.txt"))
        if len(fv) != len(fi):
            raise ExtractError("the two sweeps differ")
        loops = sorted(k[3:] for k in v if k.startswith("va_"))
        if not loops:
            raise ExtractError("no loop in the file")
        pms = {}
        for lp in loops:
            t = loop_gain(v["va_" + lp], v["vb_" + lp], i["iy_" + lp])
            cr = margins(fv, t)
            pms[lp] = (min(p for _, p in cr), cr[0][0], len(cr))
    except (ExtractError, OSError, KeyError) as e:
        print(f"stab_post: {e}")
        return 1
    for lp, (pm, fu, n) in pms.items():
        print(f"pm_{lp}_deg = {pm:.4g}")
        print(f"fu_{lp}_mhz = {fu / 1e6:.4g}")
        if n > 1:
            print(f"crossings_{lp} = {n}")
    print(f"pm_min_deg = {min(p for p, _, _ in pms.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
