#!/usr/bin/env python3
"""Post script of the stab bench: the margins of every loop of the macro.

Reads stab_meta.txt (the reference current, and the DC of each node the
fixtures copy), stab_v_<g>.txt (va_*, vb_*: voltage injection) and
stab_i_<g>.txt (iy_*: current injection) for each sweep group g, and
computes each loop's gain T by Middlebrook's double injection
(aitpass_post.loop_gain).

Phase margins: T must be a positive gain at the sweep's first point (negative
feedback) and fall through unity in the sweep, else the run fails; at every crossing
of |T| = 1 the margin is 180 degrees plus the phase of T, taken continuous
from its first point (0 for negative feedback, -90 for an integrator).
Prints dc_<loop>_db (|T| at the sweep's first point), pm_<loop>_deg and
fu_<loop>_mhz (the least margin and its crossing), crossings_<loop> when
there are several, and pm_min_deg over them all. The servos' loops (sv1r,
sv2r in RUN, sv1c, sv2c in CAL) are broken in the macro itself at their
integrating node W; the others in fixtures (benches/stab.sp).

The macro's own loop (section 2's output to the adder's FB) is no amplifier
loop: it is negative at DC and regenerative at f0 with |T| = K under one, and
an all-pass loop keeps |T| near K far past f0. Its f0 is the first crossing
of its phase through -180 degrees; that region is the filter's resonance and
is judged by the q rows, not here. Every later crossing of -180 - k 360
degrees would oscillate if |T| were over one there: gm_loop_db is the least
-20 log10 |T| over those crossings (printed only when there is one), and
peak_loop_db with fpeak_loop_mhz is the largest |T| above 4 f0, past the
resonance's skirt. None of these enter pm_min_deg.

A node copied to the fixtures at 0 V (a name the deck no longer finds), a
fixture whose DC differs from the same node of the macro (more than 1 mV on
a gate or a low-impedance node, about 3% of a weak-inversion current; 5 mV
on a cascoded drain or a buffer's output), an operating point that ngspice
reached by a transient, an error line in the log, or a loop missing from the
files fails the run; so does any loop without a unity crossing, unless it is
listed in NO_CROSSING with the circuit's reason, starts as negative feedback
and stays under unity gain everywhere (then it is said so in a line without
a figure, and it takes no part in pm_min_deg). On a failure the post prints
every loop's fault and no figure.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aitpass_post import ExtractError, check_reference, loop_gain, read_meta, read_wrdata  # noqa: E402

GROUPS = ("a", "b", "c", "d", "e")
CONVEYORS = [f"{c}{s}{v}" for s in (1, 2) for c in "ab" for v in "rlh"]
PM_LOOPS = CONVEYORS + ["cl1", "cl2", "fl1", "fl2", "ad", "bu", "bc", "sv1c", "sv2c", "sv1r", "sv2r"]
GM_LOOPS = ["loop"]
# loops allowed to stay under unity gain at every frequency, each with the
# circuit's reason (a dead fixture is no reason): none. The CAL servos were,
# at ss_cold, until their mirrors reached W through nMOS switches (design
# notes 38); a CAL loop under one now fails the run
NO_CROSSING = {}
# (check name suffix, tolerance in volts) for the fixtures' DC against the
# macro's: gates and low-impedance nodes, then cascoded drains and the VQ
# buffers' outputs (the macro's VQ carries the range stages' current through
# the buffer's 1/gm, 1.5 mV at ss_hot; the buffer's bias is checked at its
# pair's common source)
DC_TOL = {"g": 1e-3, "drv": 1e-3, "u": 1e-3, "v": 1e-3, "k3g": 1e-3, "cs": 1e-3,
          "x": 5e-3, "in": 5e-3, "if2": 5e-3, "out": 5e-3}


def _phase(t):
    ph = np.unwrap(np.angle(t))
    return ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi))


def margins(freq, t):
    """(frequency, phase margin in degrees) at each crossing of |T| = 1."""
    freq = np.asarray(freq, float)
    t = np.asarray(t, complex)
    if len(freq) < 3 or len(freq) != len(t) or np.any(np.diff(freq) <= 0):
        raise ExtractError("loop gain sweep too short or not increasing")
    mag = np.abs(t)
    if not np.all(mag > 0):
        raise ExtractError("loop gain is zero at a point")
    if not np.real(t[0]) > 0:
        raise ExtractError(f"loop gain {t[0]:.3g} at the sweep's first point is not negative feedback")
    if not mag[0] > 1:
        raise ExtractError(f"loop gain {abs(t[0]):.3g} at the sweep's first point is under one (no crossing)")
    ph = _phase(t)
    lm, lf = np.log(mag), np.log(freq)
    out = []
    for k in range(len(mag) - 1):
        if lm[k] * lm[k + 1] < 0:
            x = lm[k] / (lm[k] - lm[k + 1])
            f = math.exp(lf[k] + x * (lf[k + 1] - lf[k]))
            p = ph[k] + x * (ph[k + 1] - ph[k])
            out.append((f, 180 + math.degrees(p)))
    if not out:
        raise ExtractError("the loop gain never crosses unity in the sweep")
    return out


def resonant_loop(freq, t):
    """The macro's loop: f0, the gain margins at the phase crossings past f0,
    and the peak of |T| above 4 f0 (see the module's text)."""
    freq = np.asarray(freq, float)
    t = np.asarray(t, complex)
    mag = np.abs(t)
    if not np.all(mag > 0):
        raise ExtractError("loop gain is zero at a point")
    if not np.real(t[0]) > 0:
        raise ExtractError(f"loop gain {t[0]:.3g} at the sweep's first point is not negative feedback")
    ph = np.degrees(_phase(t))
    lf = np.log(freq)
    cross = []
    for k in range(len(ph) - 1):
        lo, hi = sorted((ph[k], ph[k + 1]))
        # the odd multiples of 180 degrees between the two points
        for m in range(math.floor((lo - 180) / 360), math.ceil((hi - 180) / 360) + 1):
            lvl = 180 + 360 * m
            if (ph[k] - lvl) * (ph[k + 1] - lvl) < 0:
                x = (lvl - ph[k]) / (ph[k + 1] - ph[k])
                f = math.exp(lf[k] + x * (lf[k + 1] - lf[k]))
                g = math.exp(math.log(mag[k]) + x * (math.log(mag[k + 1]) - math.log(mag[k])))
                cross.append((f, g, lvl))
    cross.sort()
    down = [c for c in cross if c[2] < 0]
    if not down or down[0][2] != -180:
        raise ExtractError("the loop's phase never reaches -180 degrees: no f0")
    f0 = down[0][0]
    later = [c for c in cross if c[0] > f0]
    hi = freq > 4 * f0
    if np.count_nonzero(hi) < 2:
        raise ExtractError("the sweep ends below 4 f0")
    k = int(np.argmax(np.where(hi, mag, 0)))
    return f0, later, (freq[k], mag[k])


def read_groups(folder):
    v, i, f = {}, {}, {}
    for g in GROUPS:
        fv, vg = read_wrdata(os.path.join(folder, f"stab_v_{g}.txt"))
        fi, ig = read_wrdata(os.path.join(folder, f"stab_i_{g}.txt"))
        if len(fv) != len(fi) or np.any(fv != fi):
            raise ExtractError(f"group {g}: the two sweeps differ")
        for k in vg:
            if k.startswith("va_"):
                lp = k[3:]
                if lp in f:
                    raise ExtractError(f"loop {lp} in two groups")
                if "vb_" + lp not in vg or "iy_" + lp not in ig:
                    raise ExtractError(f"loop {lp}: a vector is missing")
                v[lp], i[lp], f[lp] = (vg[k], vg["vb_" + lp]), ig["iy_" + lp], fv
    missing = [lp for lp in PM_LOOPS + GM_LOOPS if lp not in f]
    if missing:
        raise ExtractError("loops missing from the files: " + " ".join(missing))
    return {lp: (f[lp], loop_gain(v[lp][0], v[lp][1], i[lp])) for lp in f}


def check_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: no such file")
    with open(path, errors="replace") as fi:
        log = fi.read()
    if "Transient op started" in log:
        raise ExtractError("an operating point was reached by a transient (the DC solution failed)")
    bad = [ln.strip() for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    if bad:
        raise ExtractError("ngspice reported: " + bad[0])


def check_dc(meta):
    """Each fixture's DC against the same node of the macro."""
    faults = []
    for k, f in meta.items():
        if not k.startswith("dcf_"):
            continue
        name = k[4:]
        m = meta.get("dcm_" + name)
        if m is None:
            raise ExtractError(f"dc check {name}: no macro value")
        tol = DC_TOL[name.rsplit("_", 1)[1]]
        if not abs(f - m) <= tol:
            faults.append(f"fixture {name} at {f:.6g} V, the macro at {m:.6g} V")
    return faults


def main(folder):
    faults = []
    try:
        check_log(folder)
        meta = read_meta(os.path.join(folder, "stab_meta.txt"))
        check_reference(meta["if_ua"])
        check_reference(meta["cal_if_ua"])
        taps = {k: x for k, x in meta.items() if k.startswith("tap_")}
        if not taps:
            raise ExtractError("no copied node in stab_meta.txt")
        dead = [k[4:] for k, x in taps.items() if not abs(x) > 1e-3]
        if dead:
            raise ExtractError("nodes copied at 0 V (not found in the macro): " + " ".join(dead))
        faults += check_dc(meta)
        loops = read_groups(folder)
    except (ExtractError, OSError, KeyError) as e:
        print(f"stab_post: {e}")
        return 1
    pms, dcs, flat = {}, {}, []
    for lp in PM_LOOPS:
        f, t = loops[lp]
        dcs[lp] = 20 * math.log10(abs(t[0]))
        try:
            cr = margins(f, t)
        except ExtractError as e:
            if lp in NO_CROSSING and 0 < np.real(t[0]) and np.all(np.abs(t) < 1):
                flat.append(lp)
                continue
            faults.append(f"loop {lp}: {e}")
            continue
        pm, fu = min((p, fx) for fx, p in cr)
        pms[lp] = (pm, fu, len(cr))
    try:
        f0, later, (fpk, tpk) = resonant_loop(*loops["loop"])
    except ExtractError as e:
        faults.append(f"loop loop: {e}")
    if faults:
        for x in faults:
            print(f"stab_post: {x}")
        return 1
    for lp in PM_LOOPS:
        print(f"dc_{lp}_db = {dcs[lp]:.4g}")
        if lp in flat:
            print(f"stab_post: loop {lp} stays under unity gain at every frequency ({NO_CROSSING[lp]}): "
                  "no crossing, margin unbounded")
            continue
        pm, fu, n = pms[lp]
        print(f"pm_{lp}_deg = {pm:.4g}")
        print(f"fu_{lp}_mhz = {fu / 1e6:.4g}")
        if n > 1:
            print(f"crossings_{lp} = {n}")
    print(f"loop_f0_mhz = {f0 / 1e6:.4g}")
    if later:
        g, fg = max((g, fx) for fx, g, _ in later)
        print(f"gm_loop_db = {-20 * math.log10(g):.4g}")
        print(f"fgm_loop_mhz = {fg / 1e6:.4g}")
    print(f"peak_loop_db = {20 * math.log10(tpk):.4g}")
    print(f"fpeak_loop_mhz = {fpk / 1e6:.4g}")
    print(f"pm_min_deg = {min(p for p, _, _ in pms.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", os.getcwd())))
