"""Extractors shared by the Aitpass benches' post scripts.

Each function takes arrays and returns figures, or raises ExtractError when
the data cannot give a trustworthy figure: a missing or garbled file, a
response with no peak or no -3 dB points inside the sweep, or a peak whose
phase rises through it (an unstable pole pair has the magnitude of a stable
one, design review R5). A post script turns ExtractError into a non-zero
exit, so the run fails rather than printing a figure.
"""
import math
import os

import numpy as np


class ExtractError(Exception):
    """The data cannot give the figure."""


IF_DESIGN_UA = 5.0


def check_reference(if_ua):
    """Every bench fails when its reference current is under half its design
    value at its operating point (design review R8)."""
    if not if_ua >= 0.5 * IF_DESIGN_UA:
        raise ExtractError(f"reference current {if_ua:.3g} uA is under half its design value (R8)")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with '#' are comments (the test cases' provenance).
    Returns (scale, {name: values}); a vector written as two columns of the
    same name (a complex AC vector) comes back complex.
    """
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    if len(lines) < 3:
        raise ExtractError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as e:
        raise ExtractError(f"{path}: unparsed line ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ExtractError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: a value is not finite")
    scale = data[:, 0]
    out = {}
    i = 1
    while i < len(names):
        n = names[i]
        if i + 1 < len(names) and names[i + 1] == n:
            out[n] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[n] = data[:, i]
            i += 1
    return scale, out


def resonance_fit(freq, h, k):
    """Fit N(s)/D(s), both of second order with real coefficients, to the
    points of h around its coarse peak k, where |h| is within 9 dB of it.

    Sanathanan-Koerner iteration of Levy's linear fit, with s scaled by the
    coarse peak's frequency. Returns the fitted response as a function of
    frequency, and D's coefficients (d0, d1) in the scaled s: a negative d1
    is a pole pair in the right half-plane.
    """
    mag = np.abs(h)
    m = mag >= mag[k] * 10 ** (-9 / 20)
    lo, hi = k, k
    while lo > 0 and m[lo - 1]:
        lo -= 1
    while hi < len(h) - 1 and m[hi + 1]:
        hi += 1
    lo, hi = max(0, min(lo, k - 3)), min(len(h) - 1, max(hi, k + 3))
    ws = freq[k]
    s = 1j * freq[lo:hi + 1] / ws
    y = h[lo:hi + 1]
    den = np.ones(len(s))
    for _ in range(8):
        # unknowns n0 n1 n2 d0 d1 of n0 + n1 s + n2 s^2 - y (d0 + d1 s) = y s^2
        a = np.stack([np.ones_like(s), s, s * s, -y, -y * s], axis=1) / den[:, None]
        b = y * s * s / den
        a = np.concatenate([a.real, a.imag])
        b = np.concatenate([b.real, b.imag])
        scale = np.linalg.norm(a, axis=0)
        scale[scale == 0] = 1.0
        c, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
        c = c / scale
        den = np.abs(c[3] + c[4] * s + s * s)
        if not np.all(np.isfinite(c)) or np.min(den) <= 0:
            raise ExtractError("the resonance fit failed")
    n0, n1, n2, d0, d1 = c
    err = np.abs((n0 + n1 * s + n2 * s * s) / (d0 + d1 * s + s * s) - y) / np.abs(y)
    if np.max(err) > 0.03:
        raise ExtractError(f"the response is not a resonance near its peak (fit off by {100 * np.max(err):.1f}%)")

    def model(f):
        sf = 1j * np.asarray(f, float) / ws
        return (n0 + n1 * sf + n2 * sf * sf) / (d0 + d1 * sf + sf * sf)

    return model, (d0, d1), (freq[lo], freq[hi])


def bandpass(freq, h):
    """f0 (Hz), Q and the gain at f0 (dB) of a band-pass response h(freq).

    The coarse peak of |h| on the sweep's grid is resolved by a fit of a
    second-order resonance to the points around it (resonance_fit); f0 is the
    fitted response's peak, Q is f0 over the distance between its -3 dB
    points, both read on a fine grid of the fit. Refuses a response whose
    phase rises from below to above the peak, or whose fitted poles lie in
    the right half-plane (R5).
    """
    freq = np.asarray(freq, float)
    h = np.asarray(h, complex)
    if len(freq) < 7 or len(freq) != len(h):
        raise ExtractError("response too short")
    if np.any(np.diff(freq) <= 0):
        raise ExtractError("frequencies not increasing")
    mag = np.abs(h)
    if not np.all(np.isfinite(mag)) or np.max(mag) <= 0:
        raise ExtractError("response not finite")
    k = int(np.argmax(mag))
    if k < 3 or k > len(mag) - 4:
        raise ExtractError("peak at the edge of the sweep")
    model, (d0, d1), (f_a, f_b) = resonance_fit(freq, h, k)
    if d1 <= 0 or d0 <= 0:
        raise ExtractError("the fitted poles lie in the right half-plane: unstable response (R5)")
    ff = np.logspace(math.log10(f_a), math.log10(f_b), 20001)
    fm = np.abs(model(ff))
    j = int(np.argmax(fm))
    if j == 0 or j == len(ff) - 1:
        raise ExtractError("the fitted peak lies outside the fitted points")
    level = fm[j] / math.sqrt(2)
    below = np.where(fm[:j] < level)[0]
    above = np.where(fm[j + 1:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise ExtractError("no -3 dB point inside the sweep")
    i = below[-1]
    f_lo = ff[i] + (level - fm[i]) * (ff[i + 1] - ff[i]) / (fm[i + 1] - fm[i])
    i = j + 1 + above[0]
    f_hi = ff[i - 1] + (level - fm[i - 1]) * (ff[i] - ff[i - 1]) / (fm[i] - fm[i - 1])
    f0 = float(ff[j])
    q = f0 / (f_hi - f_lo)
    # the measured phase across the band: an unstable pole pair turns it upward
    lf = np.log10(freq)
    ph = np.unwrap(np.angle(h))
    if np.interp(math.log10(f_hi), lf, ph) > np.interp(math.log10(f_lo), lf, ph):
        raise ExtractError("phase rises through the peak: unstable response (R5)")
    return f0, q, 20 * math.log10(fm[j])


def loop_q(freq, t, near):
    """Q = (1 + K)/(2 (1 - K)) from the loop gain t at its -180 degree point
    nearest the frequency `near`, K = |t| there; negative once K passes one.
    For a response that bandpass refuses, so that an unstable loop fails the
    q row on a figure (R14). Returns (f, K, Q)."""
    freq = np.asarray(freq, float)
    ph = np.unwrap(np.angle(np.asarray(t, complex)))
    x = (ph - math.pi) / (2 * math.pi)
    idx = [i for i in range(len(freq) - 1) if math.floor(x[i]) != math.floor(x[i + 1])]
    if not idx:
        raise ExtractError("the loop gain never reaches -180 degrees in the sweep")
    i = min(idx, key=lambda j: abs(math.log(freq[j] / near)))
    c = math.floor(max(x[i], x[i + 1]))
    r = (c - x[i]) / (x[i + 1] - x[i])
    lf = math.log10(freq[i]) + r * (math.log10(freq[i + 1]) - math.log10(freq[i]))
    k = abs(t[i]) + r * (abs(t[i + 1]) - abs(t[i]))
    if k == 1:
        raise ExtractError("the loop gain is one at -180 degrees")
    return 10 ** lf, k, (1 + k) / (2 * (1 - k))


def loop_gain(va, vb, iy, iinj=1.0):
    """Loop gain by Middlebrook's double injection at one break point.

    Voltage injection gives va (driver side) and vb (load side), with
    va - vb the injected voltage; current injection iinj into the load side
    gives iy, the driver's current through the break. Returns T, positive at
    DC for negative feedback.
    """
    tv = -va / vb
    ix = iy + iinj
    ti = -iy / ix
    return (tv * ti - 1) / (tv + ti + 2)


def at(freq, values, f):
    """Complex value at frequency f, interpolated in log f."""
    lf = np.log10(freq)
    x = math.log10(f)
    if x < lf[0] or x > lf[-1]:
        raise ExtractError(f"{f:g} Hz is outside the sweep")
    return complex(np.interp(x, lf, np.real(values)), np.interp(x, lf, np.imag(values)))


def wake_time(t, y, t_en, t_end_settle, f0, db=1.0):
    """Wake-up time: last time the output's envelope is outside +-db of its
    settled amplitude, minus the time EN crossed VDD/2.

    The envelope is the peak of |y - mean| over each period 1/f0; the settled
    amplitude is the mean envelope over the periods after t_end_settle. A run
    that never settles within db returns the run's length from t_en.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(t) < 10 or np.any(np.diff(t) < 0):
        raise ExtractError("waveform too short or time not increasing")
    per = 1.0 / f0
    edges = np.arange(t_en, t[-1] - per, per)
    if len(edges) < 8:
        raise ExtractError("run too short for the wake-up figure")
    mid, env = [], []
    for e in edges:
        m = (t >= e) & (t < e + per)
        if np.count_nonzero(m) < 4:
            raise ExtractError("too few samples in a period")
        seg = y[m]
        env.append(0.5 * (seg.max() - seg.min()))
        mid.append(e + per / 2)
    mid = np.array(mid)
    env = np.array(env)
    tail = env[mid >= t_end_settle]
    if len(tail) < 3:
        raise ExtractError("no settled periods")
    settled = float(np.mean(tail))
    if settled <= 0:
        raise ExtractError("no output amplitude")
    lo, hi = settled * 10 ** (-db / 20), settled * 10 ** (db / 20)
    out = np.where((env < lo) | (env > hi))[0]
    if len(out) == 0:
        return 0.0, settled
    last = out[-1]
    if last == len(env) - 1:
        return float(t[-1] - t_en), settled
    return float(mid[last] + per / 2 - t_en), settled


def harmonics(t, y, f0, ncyc, nharm=9):
    """Amplitudes of harmonics 1..nharm of y over the last ncyc whole periods.

    Integrates y against cos and sin by the trapezoid rule on the simulator's
    own (uneven) time points, over exactly ncyc periods of f0.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    t_end = t[-1]
    t_beg = t_end - ncyc / f0
    if t_beg < t[0] - 1e-15:
        raise ExtractError("waveform shorter than the periods asked for")
    # resample densely and evenly over the window (cubic-free: linear)
    n = max(64 * ncyc * nharm, 4096)
    tt = np.linspace(t_beg, t_end, n, endpoint=False)
    yy = np.interp(tt, t, y)
    yy = yy - yy.mean()
    amps = []
    for k in range(1, nharm + 1):
        w = 2 * np.pi * k * f0
        c = 2 * np.mean(yy * np.cos(w * tt))
        s = 2 * np.mean(yy * np.sin(w * tt))
        amps.append(math.hypot(c, s))
    return np.array(amps)


def thd_pct(t, y, f0, ncyc, nharm=9):
    """THD in percent: harmonics 2..nharm against the fundamental."""
    a = harmonics(t, y, f0, ncyc, nharm)
    if a[0] <= 0:
        raise ExtractError("no fundamental")
    return 100 * math.sqrt(np.sum(a[1:] ** 2)) / a[0], a[0]


def read_meta(path):
    """name = value lines written by a deck's echo."""
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: no such file")
    out = {}
    with open(path) as f:
        for ln in f:
            if not ln.strip():
                continue
            if "=" not in ln:
                raise ExtractError(f"{path}: unparsed line {ln.strip()!r}")
            k, v = ln.split("=", 1)
            try:
                out[k.strip()] = float(v)
            except ValueError as e:
                raise ExtractError(f"{path}: unparsed value in {ln.strip()!r}") from e
    return out
