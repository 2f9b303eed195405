#!/usr/bin/env python3
"""The long sweeps on the real-number model: THD against output level at
f0, and the in-band dynamic range against the noise bench's noise.

    model_sweeps.py PARAMS NOISE_LOG OUT

PARAMS is the model bench's parameter file, NOISE_LOG the output of
`signoff sim ... noise` (its noise_na, the in-band output noise), OUT a
folder. Writes OUT/thd.csv and OUT/summary.txt and prints the summary. Each
level: the model in RUN with a tone at its own f0, the level corrected to
within 2% at most three times (as the tone bench), THD of harmonics 2 to 9
over 16 periods after 7 tau. A level whose output does not settle, or does
not reach its target, is recorded as such and gives no THD.
"""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from aitpass_post import ExtractError, harmonics  # noqa: E402
from model_run import ModelError, compile_model, impulse_poles, read_params, run  # noqa: E402

LEVELS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
THD_MAX = 3.0


def noise_na(path):
    with open(path) as f:
        m = re.search(r"noise_na=([0-9.eE+-]+)", f.read())
    if not m:
        raise ModelError(f"{path}: no noise_na")
    return float(m.group(1))


def tone(vvp, params, folder, if_a, f0, q, level):
    """(input peak, output peak, THD %, HD2 %, HD3 %, note) at one level."""
    tau = q / (math.pi * f0)
    t_set = 7 * tau * 1e9
    t_end = t_set + 16 / f0 * 1e9
    amp = level * if_a
    target = level * if_a
    for k in range(4):
        try:
            t, y = run(vvp, params, os.path.join(folder, "tone.txt"), amp, f0, t_end + 2, t_set - 10, 1.0)
        except ModelError as e:
            if "diverged" not in str(e):
                raise
            return amp, math.nan, None, None, None, f"the output diverged at input {amp / if_a:.3g} I_f"
        h = harmonics(t, y, f0, 16)
        half = len(y) // 2
        env = (np.ptp(y[:half]) / 2, np.ptp(y[half:]) / 2)
        if abs(env[1] / env[0] - 1) > 0.01:
            return amp, h[0], None, None, None, f"not settled: the envelope moves {100 * (env[1] / env[0] - 1):.2g}% over 8 periods"
        err = h[0] / target - 1
        if abs(err) < 0.02:
            thd = 100 * math.sqrt(np.sum(h[1:] ** 2)) / h[0]
            return amp, h[0], thd, 100 * h[1] / h[0], 100 * h[2] / h[0], f"runs: {k + 1}"
        amp *= target / h[0]
    return amp, h[0], None, None, None, f"level {100 * err:+.2g}% off after three corrections"


def main(params, noise_log, out):
    os.makedirs(out, exist_ok=True)
    p = read_params(params)
    if_a = p["if_a"]
    n_rms = noise_na(noise_log) * 1e-9
    vvp = compile_model(out)
    f0, q = impulse_poles(params, out)
    if not q > 0:
        raise ModelError(f"the model's loop is unstable (Q {q:.3g})")
    rows = []
    for lv in LEVELS:
        rows.append((lv,) + tone(vvp, params, out, if_a, f0, q, lv))
        print(f"level {lv}: {rows[-1][-1]}", flush=True)
    with open(os.path.join(out, "thd.csv"), "w") as f:
        f.write("level_if,in_peak_if,out_peak_if,thd_pct,hd2_pct,hd3_pct,note\n")
        for lv, a_in, a_out, thd, h2, h3, note in rows:
            fmt = (lambda v: "" if v is None else f"{v:.4g}")
            f.write(f"{lv},{a_in / if_a:.4g},{a_out / if_a:.4g},{fmt(thd)},{fmt(h2)},{fmt(h3)},{note}\n")
    ok = [(r[2], r[3]) for r in rows if r[3] is not None]
    top = None
    for (o1, t1), (o2, t2) in zip(ok, ok[1:]):
        if t1 <= THD_MAX < t2:
            top = o1 + (THD_MAX - t1) * (o2 - o1) / (t2 - t1)
            break
    if top is None and ok and all(t <= THD_MAX for _, t in ok):
        top = ok[-1][0]
    lines = [f"params = {params}", f"model_f0_mhz = {f0 / 1e6:.5g}", f"model_q = {q:.4g}",
             f"noise_na = {n_rms * 1e9:.4g}",
             f"snr_half_if_db = {20 * math.log10(0.5 * if_a / math.sqrt(2) / n_rms):.4g}"]
    if top is None:
        lines.append("dr_db = none: no level with THD at most 3%")
    else:
        lines.append(f"out_peak_thd3_if = {top / if_a:.4g}")
        lines.append(f"dr_db = {20 * math.log10(top / math.sqrt(2) / n_rms):.4g}")
    for lv, a_in, a_out, thd, h2, h3, note in rows:
        lines.append(f"level {lv}: out {a_out / if_a:.4g} I_f, THD {'-' if thd is None else f'{thd:.3g}%'} ({note})")
    with open(os.path.join(out, "summary.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (ModelError, ExtractError, OSError, KeyError, ValueError) as e:
        print(f"model_sweeps: {e}")
        sys.exit(1)
