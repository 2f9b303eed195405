#!/usr/bin/env python3
"""Post script of the wake bench: t_wake from EN's crossing of VDD/2.

Reads wake_meta.txt and wake.txt (IOUT, EN and READY against time) and
prints t_wake_us: the last time the output's envelope (half its peak-to-peak
over each period of f0) lies outside 1 dB of its settled amplitude (the mean
envelope over the last four periods), minus the time EN crossed VDD/2 (R11).
It fails, printing no figure, when the run ended less than 5 tau after the
release, when the settled amplitude is not within 20% of the bench's own AC
prediction, or when the reference current is under half its design value
(R8). A wake-up that never settles prints the run's length from EN (R9).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, read_meta, read_wrdata, wake_time  # noqa: E402


def crossing(t, v, level):
    """First time v rises through level."""
    idx = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "wake_meta.txt"))
        check_reference(meta["if_ua"])
        t, v = read_wrdata(os.path.join(folder, "wake.txt"))
        vdd = float(np.max(v["en_v"]))
        t_en = crossing(t, v["en_v"], vdd / 2)
        if t_en is None:
            raise ExtractError("EN never crossed VDD/2")
        t_rel = crossing(t, v["rdy"], vdd / 2)
        f0, tau = meta["f0_hz"], meta["tau"]
        if t_rel is None:
            # R9: the event never happened; the row fails on the run's length
            print(f"t_wake_us = {(t[-1] - t_en) * 1e6:.4g}")
            print("wake_post: READY never rose")
            return 0
        if t[-1] < t_rel + 5 * tau * 0.999:
            raise ExtractError("the run ended less than 5 tau after the release")
        settle_from = t[-1] - 4.0 / f0
        tw, settled = wake_time(t, v["yo"], t_en, settle_from, f0, db=1.0)
        ratio = settled / meta["pred_peak"]
        if not 0.8 <= ratio <= 1.2:
            raise ExtractError(f"settled amplitude {settled:.3g} A is {ratio:.2f} of the AC prediction")
    except (ExtractError, OSError, KeyError) as e:
        print(f"wake_post: {e}")
        return 1
    print(f"t_wake_us = {tw * 1e6:.4g}")
    print(f"t_release_us = {(t_rel - t_en) * 1e6:.4g}")
    print(f"settled_ua = {settled * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
