#!/usr/bin/env python3
"""Post script of the ac bench: f0, Q, gain at f0 and the loop at f0.

Reads cl.txt (closed-loop IOUT per unit source current), lv.txt and li.txt
(the double injection) and op.txt (the reference current) from the run's
folder ($SIGNOFF_DIR, else the current folder) and prints

    f0_mhz, q, gain_db, loop_db, loop_deg

Exits non-zero, printing no figure, when the reference current is under half
its design value (R8) or the extractor refuses the response (R5). A refused
response whose loop gain passes one at -180 degrees prints only the loop's
q = (1 + K)/(2 (1 - K)), negative, so that the q row fails on a figure (R14).
"""
import cmath
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, at, bandpass, loop_gain, loop_q, read_wrdata  # noqa: E402


def main(folder):
    try:
        with open(os.path.join(folder, "if.txt")) as f:
            if_ua = float(f.read().split("=")[-1])
        check_reference(if_ua)
        freq, cl = read_wrdata(os.path.join(folder, "cl.txt"))
        fv, lv = read_wrdata(os.path.join(folder, "lv.txt"))
        fi, li = read_wrdata(os.path.join(folder, "li.txt"))
        if len(fv) != len(fi) or len(fv) != len(freq):
            raise ExtractError("the three sweeps differ")
        t = loop_gain(lv["va"], lv["vb"], li["iy"])
        try:
            f0, q, gain_db = bandpass(freq, cl["h"])
        except ExtractError as e:
            fk, k, q = loop_q(freq, t, freq[int(np.argmax(np.abs(cl["h"])))])
            if k < 1:
                raise
            print(f"ac_post: {e}; the loop gain is {k:.4g} at -180 degrees ({fk / 1e6:.4g} MHz): no f0, its q only")
            print(f"q = {q:.4g}")
            return 0
        t0 = at(freq, t, f0)
    except (ExtractError, OSError, ValueError, KeyError) as e:
        print(f"ac_post: {e}")
        return 1
    print(f"if_ua = {if_ua:.4g}")
    print(f"f0_mhz = {f0 / 1e6:.5g}")
    print(f"q = {q:.4g}")
    print(f"gain_db = {gain_db:.4g}")
    print(f"loop_db = {20 * math.log10(abs(t0)):.4g}")
    print(f"loop_deg = {math.degrees(cmath.phase(t0)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
