#!/usr/bin/env python3
"""Post script of the startup bench: reference start-up time, worst case.

Reads startup_meta.txt (the target current from the forced operating point)
and startup.txt (the reference current, EN and VDD against time), and prints
t_ref_us, the largest of the four cases' times from trigger to the last time
the current lay under 90% of the target (see benches/startup.sp). A case that
never reaches 90% in its window counts as the run's length (R9). Fails when the target
itself is under half the design value of I_f (R8).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, read_meta, read_wrdata  # noqa: E402
# (name, trigger, window end, trigger kind)
CASES = [("ramp", 0.0, 20e-6), ("long_pd", 32e-6, 42e-6),
         ("short_pd", 44e-6, 52e-6), ("pulse_in_wait", 56.5e-6, 66e-6)]


def settle_time(t, i, t0, t1, thr, run_len):
    m = (t >= t0) & (t <= t1)
    tt, ii = t[m], i[m]
    if len(tt) < 10:
        raise ExtractError("too few points in a window")
    low = np.where(ii < thr)[0]
    if len(low) == 0:
        return 0.0
    k = low[-1]
    if k == len(ii) - 1:
        return run_len  # never settled in its window: the run's length (R9)
    # interpolate the last upward crossing
    tc = tt[k] + (thr - ii[k]) * (tt[k + 1] - tt[k]) / (ii[k + 1] - ii[k])
    return tc - t0


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "startup_meta.txt"))
        target = meta["target_ua"]
        check_reference(target)
        t, v = read_wrdata(os.path.join(folder, "startup.txt"))
        if t[-1] < CASES[-1][2] * 0.999:
            raise ExtractError("the run ended early")
        times = {}
        for name, t0, t1 in CASES:
            times[name] = settle_time(t, v["if_ua"], t0, t1, 0.9 * target, t[-1] - t[0])
    except (ExtractError, OSError, KeyError) as e:
        print(f"startup_post: {e}")
        return 1
    for name, _, _ in CASES:
        print(f"t_{name}_us = {times[name] * 1e6:.4g}")
    print(f"target_ua = {target:.4g}")
    print(f"t_ref_us = {max(times.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
