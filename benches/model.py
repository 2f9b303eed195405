#!/usr/bin/env python3
"""Command bench model: the blocks' transfers at the corner, the model's
parameter file, the model's f0 and Q in Icarus, and the macro's own AC.

Simulates benches/model_blocks.sp through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, writes model.params there, runs
model/aitpass_model.sv on it and prints

    f0_err_pct (|model - ac| over ac), f0_mhz, q (the model's fitted
    poles, Q negative for a growing pair), ac_f0_mhz, ac_q, fref_mhz

and the parameters. Exits non-zero when a simulation fails. A macro whose
AC the extractor refuses (unstable, R5) gives no f0_err_pct; the model's f0
and Q are printed still.
"""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from aitpass_post import ExtractError, at, bandpass, check_reference, read_meta, read_wrdata  # noqa: E402
from model_run import ModelError, impulse_poles, write_params  # noqa: E402


class BenchError(Exception):
    """A simulation failed or gave no data."""


def run_blocks(folder):
    with open(os.path.join(ROOT, "benches", "model_blocks.sp")) as f:
        body = f.read().split("\n", 1)[1]
    deck = os.path.join(folder, "blocks.sp")
    with open(deck, "w") as f:
        f.write(f"* model blocks at {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        f.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        f.write(body)
    with open(os.path.join(folder, "blocks.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "blocks.log")) as f:
        errors = [ln.strip() for ln in f if ln.lower().startswith(("error", "doanalyses", "tran simulation(s) aborted"))]
    if rc != 0 or errors:
        raise BenchError(f"ngspice failed (exit {rc}): {'; '.join(errors[:3])}")


def blocks(folder):
    """Per frequency: K2 and K3 (YIN = -K3 IIN - K2 A), H1, H2 and the loop."""
    f, ra = read_wrdata(os.path.join(folder, "blocks_a.txt"))
    fb, rb = read_wrdata(os.path.join(folder, "blocks_b.txt"))
    if len(f) != len(fb) or np.any(np.abs(f / fb - 1) > 1e-9):
        raise ExtractError("the two AC sweeps differ")
    ya, aa, ia, va = ra["y"], ra["a"], ra["ii"], ra["vs"]
    yb, ab, ib, vb = rb["y"], rb["a"], rb["ii"], rb["vs"]
    det = ia * ab - aa * ib
    k3 = -(ya * ab - aa * yb) / det
    k2 = -(ia * yb - ya * ib) / det
    # S1: a Norton source H1 y into the node's own impedance z; run B adds 1 A
    z = vb - va / ya * yb
    h1 = va / (ya * z)
    h2 = aa / (h1 * ya)
    if np.real(h1[0]) < 0:
        h1, h2 = -h1, -h2
    return f, ra["h"], ya, aa, k2, k3, h1, h2, -k2 * h1 * h2


def crossing(f, loop, near):
    """The frequency nearest `near` where the loop's phase crosses zero downward."""
    ph = np.unwrap(np.angle(loop))
    ph -= 2 * np.pi * np.round(np.interp(near, f, ph) / (2 * np.pi))
    idx = [i for i in range(len(f) - 1) if ph[i] >= 0 > ph[i + 1]]
    if not idx:
        raise ExtractError("the loop's phase does not cross zero in the sweep")
    i = min(idx, key=lambda j: abs(f[j] - near))
    lf = np.log10(f[i:i + 2])
    return 10 ** (lf[0] + (0 - ph[i]) * (lf[1] - lf[0]) / (ph[i + 1] - ph[i]))


def section_form(p, x):
    """H = (h0 w - hinf x)/((x + w)(1 + x/we)), x = s/w_ref, w and we in w_ref."""
    h0, hinf, w, we = p
    return (h0 * w - hinf * x) / ((x + w) * (1 + x / we))


def fit_section(f, h, fref):
    """h0, hinf, w/w_ref and we/w_ref of section_form with the section's gain
    and phase and their slopes (in ln f, from a cubic over +-10%) at
    fref: four equations, solved by Newton."""
    m = (f > 0.9 * fref) & (f < 1.1 * fref)
    if np.count_nonzero(m) < 5:
        raise ExtractError("too few points near f_ref for a section's slopes")
    x = np.log(f[m] / fref)
    cr, ci = np.polyfit(x, h[m].real, 3), np.polyfit(x, h[m].imag, 3)
    target = np.array([cr[3], ci[3], cr[2], ci[2]])

    def res(p):
        v = section_form(p, 1j)
        dv = (section_form(p, 1j * (1 + 1e-6)) - section_form(p, 1j * (1 - 1e-6))) / 2e-6
        return np.array([v.real, v.imag, dv.real, dv.imag]) - target

    p = np.array([1.05, 1.5, 1.5, 6.0])
    for _ in range(60):
        r = res(p)
        jac = np.zeros((4, 4))
        for k in range(4):
            q = p.copy()
            q[k] *= 1 + 1e-7
            jac[:, k] = (res(q) - r) / (p[k] * 1e-7)
        p = p - np.linalg.solve(jac, r)
    if np.max(np.abs(res(p))) > 1e-6 or not (p[2] > 0 and p[3] > 0):
        raise ExtractError(f"a section's fit did not converge ({p})")
    return p


def distortion(folder, f, g12, f_tone, if_a):
    """c2..c5 of d(y) = y + I_f sum c_k (y/I_f)^k from the two tones, each
    harmonic of a referred to YIN through the chain's own AC at its
    frequency: c3 and c5 give the fundamental's gain change at both levels
    (the loop multiplies it by about 15), c2 and c4 the second harmonic, its
    size, signed by its part in phase with the fundamental's square. The
    third harmonic is the chain's memory more than its curve (in phase with
    the fundamental's cube by -0.1% of 9.8% at tt, 0.85 I_f): d leaves it."""
    rows = []
    for name in ("tone_lo.txt", "tone_hi.txt"):
        t, r = read_wrdata(os.path.join(folder, name))
        per = 1 / f_tone
        if t[-1] - t[0] < 2.9 * per:
            raise ExtractError(f"{name}: shorter than three periods")
        g = np.linspace(t[-1] - 3 * per, t[-1], 3 * 512, endpoint=False)
        hy, ha = [], []
        for k in range(1, 4):
            e = np.exp(-2j * np.pi * k * f_tone * g)
            hy.append(2 * np.mean(np.interp(g, t, r["y"]) * e))
            ha.append(2 * np.mean(np.interp(g, t, r["a"]) * e) / at(f, g12, k * f_tone))
        u = abs(hy[0]) / if_a
        gain = abs(ha[0]) / abs(hy[0]) - 1
        h2 = abs(ha[1]) / if_a * np.sign(np.real(ha[1] * np.exp(-2j * np.angle(hy[0]))))
        rows.append((u, gain, h2, abs(ha[1]) / abs(ha[0]), abs(ha[2]) / abs(ha[0])))
    (u1, g1, q1, _, _), (u2, g2, q2, _, _) = rows
    c3, c5 = np.linalg.solve([[3 * u1 ** 2 / 4, 10 * u1 ** 4 / 16], [3 * u2 ** 2 / 4, 10 * u2 ** 4 / 16]], [g1, g2])
    c2, c4 = np.linalg.solve([[u1 ** 2 / 2, u1 ** 4 / 2], [u2 ** 2 / 2, u2 ** 4 / 2]], [q1, q2])
    return (c2, c3, c4, c5), rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        run_blocks(folder)
        meta = read_meta(os.path.join(folder, "blocks_meta.txt"))
        if_a = meta["if_a"]
        check_reference(if_a * 1e6)
        f, h, y, a, k2, k3, h1, h2, loop = blocks(folder)
        try:
            f0_ac, q_ac, _ = bandpass(f, h)
            ac_note = None
        except ExtractError as e:
            f0_ac, q_ac, ac_note = None, None, str(e)
        fref = crossing(f, loop, f0_ac or meta["f_tone"])
        p = {"if_a": if_a, "f_ref": fref}
        meas = {}
        for i, hh in ((1, h1), (2, h2)):
            v = at(f, hh, fref)
            meas[f"g{i}"] = abs(v)
            meas[f"ph{i}_deg"] = math.degrees(np.angle(v))
            h0, hinf, w, we = fit_section(f, hh, fref)
            p.update({f"s{i}_h0": h0, f"s{i}_hinf": hinf, f"s{i}_fw": w * fref, f"s{i}_fe": we * fref})
        for name, kk in (("k2", k2), ("k3", k3)):
            v = at(f, kk, fref)
            p[name] = abs(v)
            p[f"{name}_deg"] = math.degrees(np.angle(v))
        ko = at(f, h / y, fref)
        p["kout"] = abs(ko) * (1 if ko.real > 0 else -1)
        cs, rows = distortion(folder, f, a / y, meta["f_tone"], if_a)
        p.update(zip(("c2", "c3", "c4", "c5"), cs))
        params = os.path.join(folder, "model.params")
        write_params(params, p, f"written by benches/model.py at {os.environ.get('SIGNOFF_CORNER', '?')}")
        f0_m, q_m = impulse_poles(params, folder)
    except (BenchError, ExtractError, ModelError, OSError, KeyError, ValueError, np.linalg.LinAlgError) as e:
        print(f"model: {e}")
        return 1
    print(f"if_ua = {if_a * 1e6:.4g}")
    print(f"fref_mhz = {fref / 1e6:.5g}")
    print(f"loop_db = {20 * math.log10(abs(at(f, loop, fref))):.4g}")
    for k, v in meas.items():
        print(f"{k} = {v:.5g}")
    for k in ("s1_h0", "s1_hinf", "s1_fw", "s1_fe", "s2_h0", "s2_hinf", "s2_fw", "s2_fe", "k2", "k2_deg",
              "k3", "k3_deg", "kout", "c2", "c3", "c4", "c5"):
        print(f"{k} = {p[k]:.5g}")
    for name, (u, gain, _, hd2, hd3) in zip(("lo", "hi"), rows):
        print(f"level_{name} = {u:.4g}")
        print(f"gain_change_{name}_pct = {100 * gain:.4g}")
        print(f"hd2_{name}_pct = {100 * hd2:.4g}")
        print(f"hd3_{name}_pct = {100 * hd3:.4g}")
    print(f"f0_mhz = {f0_m / 1e6:.5g}")
    print(f"q = {q_m:.4g}")
    if f0_ac is None:
        print(f"model: no f0_err_pct: the macro's AC is refused ({ac_note})")
        return 0
    print(f"ac_f0_mhz = {f0_ac / 1e6:.5g}")
    print(f"ac_q = {q_ac:.4g}")
    print(f"f0_err_pct = {100 * abs(f0_m / f0_ac - 1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
