#!/usr/bin/env python3
"""Post script of the core bench: the frequency at which the two sections in
cascade have turned the phase by 180 degrees from its low-frequency value.

Reads core.txt (IOUT per unit input current) from the run's folder
($SIGNOFF_DIR, else the current folder) and prints f180_mhz, interpolated
linearly in log frequency between the two points around the crossing.
Exits non-zero, printing no figure, when the data is missing or the phase
never turns by 180 degrees inside the sweep.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, read_wrdata  # noqa: E402


def f180(freq, h):
    turn = np.unwrap(np.angle(h)) - np.angle(h[0])
    turn = np.abs(turn)
    above = np.nonzero(turn >= math.pi)[0]
    if len(above) == 0 or above[0] == 0:
        raise ExtractError("the phase does not turn by 180 degrees inside the sweep")
    i = above[0]
    t = (math.pi - turn[i - 1]) / (turn[i] - turn[i - 1])
    return 10 ** (math.log10(freq[i - 1]) + t * (math.log10(freq[i]) - math.log10(freq[i - 1])))


def main(folder):
    try:
        freq, data = read_wrdata(os.path.join(folder, "core.txt"))
        h = data["h"]
        if not np.iscomplexobj(h):
            raise ExtractError("core.txt: h is not complex")
        f = f180(freq, h)
    except (ExtractError, OSError, ValueError, KeyError) as e:
        print(f"core_post: {e}")
        return 1
    print(f"f180_mhz = {f / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
