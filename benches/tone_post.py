#!/usr/bin/env python3
"""Post script of the tone bench: THD of IOUT at f0 and the output peak.

Reads tone_meta.txt (f0, output peak, the level error, I_f) and tone.txt
(IOUT over 16 periods after 7 tau; the last 15 whole ones are used) from the run's folder and prints
thd_pct and out_peak_ua. Fails, printing no figure, when the level loop
ended outside 2% of 0.5 I_f (R6) or the reference current is under half its
design value (R8).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, read_meta, read_wrdata, thd_pct  # noqa: E402


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "tone_meta.txt"))
        check_reference(meta["if_ua"])
        if not abs(meta["err"]) < 0.02:
            print(f"tone level not within 2% of 0.5 I_f after three corrections ({meta['err']:+.3f})")
            return 1
        t, v = read_wrdata(os.path.join(folder, "tone.txt"))
        thd, _ = thd_pct(t, v["yo"], meta["f0_hz"], 15)
    except (ExtractError, OSError, KeyError) as e:
        print(f"tone_post: {e}")
        return 1
    print(f"thd_pct = {thd:.4g}")
    print(f"out_peak_ua = {meta['out_peak_ua']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
