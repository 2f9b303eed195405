#!/usr/bin/env python3
"""Post script of the noise bench: in-band SNR at an output of 0.5 I_f peak.

Reads noise_ac.txt (the bench's own AC), noise_sp.txt (the output noise
density of the IOUT sense, A/sqrt(Hz)) and noise_meta.txt (I_f), integrates
the noise power over f0 +- f0/(2Q) and prints snr_db against 0.5 I_f/sqrt(2).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, bandpass, read_meta, read_wrdata  # noqa: E402


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "noise_meta.txt"))
        if_ua = meta["if_ua"]
        check_reference(if_ua)
        f, ac = read_wrdata(os.path.join(folder, "noise_ac.txt"))
        f0, q, _ = bandpass(f, ac["h"])
        fn, sp = read_wrdata(os.path.join(folder, "noise_sp.txt"))
        dens = np.abs(sp["sn"])
        lo, hi = f0 - f0 / (2 * q), f0 + f0 / (2 * q)
        if lo < fn[0] or hi > fn[-1]:
            raise ExtractError("the band lies outside the noise sweep")
        grid = np.linspace(lo, hi, 2001)
        d2 = np.interp(grid, fn, dens ** 2)
        n_rms = math.sqrt(np.trapezoid(d2, grid))
        if not n_rms > 0:
            raise ExtractError("no noise")
        sig = 0.5 * if_ua * 1e-6 / math.sqrt(2)
    except (ExtractError, OSError, KeyError) as e:
        print(f"noise_post: {e}")
        return 1
    print(f"noise_na = {n_rms * 1e9:.4g}")
    print(f"snr_db = {20 * math.log10(sig / n_rms):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
