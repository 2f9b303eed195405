#!/usr/bin/env python3
"""Post script of the wake bench: t_wake from EN's crossing of VDD/2.

Reads from the run's folder wake_meta.txt (the deck's tone, its run length
and its operating point), wake_ac.txt (the running part's response),
wake_ref.txt (the running part's output under the same tone, its last four
periods after 6 tau) and wake.txt (the macro's IOUT, EN, READY and each
servo's VQA - VQ in mV against time, from t = 0).

The settled amplitude is the mean envelope (half the peak-to-peak of each
period of the tone) of wake_ref.txt. t_wake is the end of the last period,
counted from EN's crossing of VDD/2, whose envelope in wake.txt lies outside
1 dB of it (R11); when the run's last period does, t_wake is the run's length
from EN (R9). Prints what it read: the bench's own f0, Q and gain (fitted,
aitpass_post.bandpass), the prediction, the settled amplitude and the
macro's own over its last four periods, and VQA - VQ at the operating point,
at the CAL to RUN edge and at the end of the run.

Fails, printing no figure, when the reference current is under half its
design value at the operating point or at the end of the run (R8), when the
tone lies off the fitted peak by more than a tenth of the half-bandwidth,
when the settled amplitude is not within 20% of the AC prediction or moves
over 1% across its four periods, when the run ended less than 5 tau after
the release, or when the macro's output over its last four periods lies over
0.5 dB from the settled amplitude and further from it than 2 us before (the
run then cannot show that the output stays inside 1 dB).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, bandpass, check_reference, read_meta, read_wrdata  # noqa: E402

DB = 1.0


def crossing(t, v, level):
    """First time v rises through level."""
    idx = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def envelope(t, y, t0, f0):
    """Half the peak-to-peak of y in each whole period 1/f0 from t0; returns
    each period's end and its envelope."""
    per = 1.0 / f0
    ends, env = [], []
    e = t0
    while e + per <= t[-1] * (1 + 1e-12):
        m = (t >= e) & (t <= e + per)
        if np.count_nonzero(m) < 16:
            raise ExtractError(f"under 16 points in the period from {e * 1e6:.3f} us")
        seg = y[m]
        env.append(0.5 * (seg.max() - seg.min()))
        ends.append(e + per)
        e += per
    return np.array(ends), np.array(env)


def main(folder):
    try:
        meta = read_meta(os.path.join(folder, "wake_meta.txt"))
        check_reference(meta["if_op_ua"])
        check_reference(meta["if_ua"])
        fa, va = read_wrdata(os.path.join(folder, "wake_ac.txt"))
        f0, q, gain_db = bandpass(fa, va["h"])
        ftone = meta["f0_hz"]
        detune = 2 * q * (ftone / f0 - 1)
        if not abs(detune) <= 0.1:
            raise ExtractError(f"the tone at {ftone:.6g} Hz lies off the fitted peak {f0:.6g} Hz "
                               f"by {detune:+.3f} of the half-bandwidth")
        tau = q / (math.pi * f0)

        tr, vr = read_wrdata(os.path.join(folder, "wake_ref.txt"))
        _, env_r = envelope(tr, vr["yr"], tr[0], ftone)
        if len(env_r) < 3:
            raise ExtractError("the running part's record holds under three periods")
        settled = float(np.mean(env_r))
        drift = (env_r.max() - env_r.min()) / settled
        if not drift <= 0.01:
            raise ExtractError(f"the running part's amplitude moves {100 * drift:.2f}% over its last periods")
        pred = meta["pred_peak"]
        ratio = settled / pred
        if not 0.8 <= ratio <= 1.2:
            raise ExtractError(f"settled amplitude {settled:.3g} A is {ratio:.2f} of the AC prediction {pred:.3g} A")

        t, v = read_wrdata(os.path.join(folder, "wake.txt"))
        if np.any(np.diff(t) < 0):
            raise ExtractError("wake.txt: time not increasing")
        vdd = float(np.max(v["en_v"]))
        t_en = crossing(t, v["en_v"], vdd / 2)
        if t_en is None:
            raise ExtractError("EN never crossed VDD/2")
        print(f"wake_post: f0 {f0 / 1e6:.4f} MHz, Q {q:.2f}, gain {gain_db:+.2f} dB (fit); tone {ftone / 1e6:.4f} MHz; "
              f"I_f {meta['if_op_ua']:.3f} uA at the operating point, {meta['if_ua']:.3f} uA at the end")
        print(f"wake_post: VQA - VQ at the operating point {meta['dq1_op_mv']:+.2f} / {meta['dq2_op_mv']:+.2f} mV")
        t_rel = crossing(t, v["rdy"], vdd / 2)
        if t_rel is None:
            # R9: the event never happened; the row fails on the run's length
            print(f"t_wake_us = {(t[-1] - t_en) * 1e6:.4g}")
            print("wake_post: READY never rose")
            return 0
        d1 = float(np.interp(t_rel, t, v["dq1"]))
        d2 = float(np.interp(t_rel, t, v["dq2"]))
        print(f"wake_post: VQA - VQ at the CAL to RUN edge {d1:+.2f} / {d2:+.2f} mV, "
              f"at the end {v['dq1'][-1]:+.2f} / {v['dq2'][-1]:+.2f} mV")
        if t[-1] < t_rel + 5 * tau * 0.999:
            raise ExtractError("the run ended less than 5 tau after the release")
        ends, env = envelope(t, v["yo"], t_en, ftone)
        lo, hi = settled * 10 ** (-DB / 20), settled * 10 ** (DB / 20)
        out = np.where((env < lo) | (env > hi))[0]
        own = float(np.mean(env[-4:]))
        own_db = 20 * math.log10(own / settled)
        before = env[(ends > ends[-1] - 4e-6) & (ends <= ends[-1] - 2e-6)]
        before_db = 20 * math.log10(float(np.mean(before)) / settled)
        print(f"wake_post: settled {settled * 1e6:.4g} uA, {ratio:.3f} of the AC prediction {pred * 1e6:.4g} uA; "
              f"the macro's last four periods {own * 1e6:.4g} uA ({own_db:+.3f} dB; {before_db:+.3f} dB 2 us before)")
        ended_out = len(out) > 0 and out[-1] == len(env) - 1
        if not ended_out and abs(own_db) > 0.5 and abs(own_db) > abs(before_db):
            raise ExtractError("the output still moves away from its settled amplitude at the end of the run, "
                               "over 0.5 dB from it: the run cannot show the wake-up over")
    except (ExtractError, OSError, KeyError) as e:
        print(f"wake_post: {e}")
        return 1
    if ended_out:
        print(f"t_wake_us = {(t[-1] - t_en) * 1e6:.4g}")
        print("wake_post: the output's last period lies outside 1 dB of the settled amplitude")
    else:
        tw = ends[out[-1]] - t_en if len(out) else 0.0
        print(f"t_wake_us = {tw * 1e6:.4g}")
    print(f"t_release_us = {(t_rel - t_en) * 1e6:.4g}")
    print(f"settled_ua = {settled * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
