"""Runs of the real-number model (model/aitpass_model.sv) in Icarus."""
import math
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "aitpass_model.sv"), os.path.join(ROOT, "model", "tb_model.sv")]
NAMES = ["if_a", "f_ref", "s1_h0", "s1_hinf", "s1_fw", "s1_fe", "s2_h0", "s2_hinf", "s2_fw", "s2_fe",
         "k2", "k2_deg", "k3", "k3_deg", "kout", "c2", "c3", "c4", "c5"]


class ModelError(Exception):
    """The model did not run, or its record gives no figure."""


def write_params(path, p, note):
    with open(path, "w") as f:
        f.write(f"# {note}\n")
        for k in NAMES:
            f.write(f"{k} = {p[k]:.9g}\n")


def read_params(path):
    out = {}
    with open(path) as f:
        for ln in f:
            if ln.strip() and not ln.lstrip().startswith("#"):
                k, v = ln.split("=")
                out[k.strip()] = float(v)
    return out


def compile_model(folder):
    vvp = os.path.join(folder, "model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError(f"iverilog failed: {r.stderr.strip()}")
    return vvp


def run(vvp, params, out, amp, freq, tstop_ns, tsave_ns=0.0, ts_ns=1.0, stop=0.0):
    """Drives the model (tb_model.sv) and returns (t, iout); the run ends
    early once |iout| passes stop (A), when stop is positive."""
    r = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={out}", f"+amp={amp:.9g}",
                        f"+freq={freq:.9g}", f"+tstop={tstop_ns:.9g}", f"+tsave={tsave_ns:.9g}",
                        f"+ts={ts_ns:.9g}", f"+stop={stop:.9g}"], capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or not os.path.isfile(out):
        raise ModelError(f"the model failed: {(r.stdout + r.stderr).strip()}")
    d = np.loadtxt(out, ndmin=2)
    if d.shape[0] < 10 or d.shape[1] != 2:
        raise ModelError(f"{out}: no usable record")
    if not np.all(np.isfinite(d)):
        raise ModelError(f"{out}: the output diverged (not finite)")
    return d[:, 0], d[:, 1]


def poles(t, y):
    """Dominant pole pair of a ringing record (even step): least squares of
    y[n] = a1 y[n-1] + a2 y[n-2] (Prony). Returns (f0 Hz, Q); Q is negative
    when the pair grows (right half-plane)."""
    h = np.diff(t)
    if len(y) < 20 or np.max(np.abs(h - h.mean())) > 1e-3 * h.mean():
        raise ModelError("too few samples or an uneven step")
    y = y / np.max(np.abs(y))
    a = np.stack([y[1:-1], y[:-2]], axis=1)
    (a1, a2), *_ = np.linalg.lstsq(a, y[2:], rcond=None)
    z = np.roots([1, -a1, -a2])
    if np.all(np.isreal(z)):
        raise ModelError("no ringing: the fitted poles are real")
    s = np.log(z[np.argmax(np.imag(z))].astype(complex)) / h.mean()
    wn = abs(s)
    return wn / (2 * math.pi), wn / (-2 * s.real)


def impulse_poles(params, folder):
    """f0 and Q of the model from its impulse response in RUN: one step of
    1e-6 I_f into IIN, the ringing fitted from 2 us to 30 us, or to where it
    has grown to 0.05 I_f."""
    if_a = read_params(params)["if_a"]
    vvp = compile_model(folder)
    t, y = run(vvp, params, os.path.join(folder, "impulse.txt"), 1e-6 * if_a, 0, 30000, 2000, 20, 0.05 * if_a)
    big = np.nonzero(np.abs(y) > 0.05 * if_a)[0]
    n = big[0] if len(big) else len(y)
    if n < 60:
        raise ModelError("the impulse response grows too fast to fit")
    return poles(t[:n], y[:n])
