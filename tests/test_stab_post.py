"""Tests of the stab bench's post script (benches/stab_post.py).

Cases from tests/gen_cases.py: a two-pole loop of known phase margin and a
resonant loop of known f0 and gain margin, both as the double injection sees
them; the two-pole case cut short. A run folder is built from them in a
temporary directory: every loop of the bench the two-pole case, the macro's
loop the resonant one.
"""
import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import aitpass_post as ap  # noqa: E402
import stab_post as sp  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def load(name, vec):
    freq, v = ap.read_wrdata(case(name))
    return freq, ap.loop_gain(v["va_" + vec], v["vb_" + vec], v["iy_" + vec])


def test_two_pole_margin():
    with open(case("stab_twopole.json")) as f:
        want = json.load(f)
    cr = sp.margins(*load("stab_twopole.txt", "t"))
    assert len(cr) == 1
    assert cr[0][0] == pytest.approx(want["fu_hz"], rel=2e-3)
    assert cr[0][1] == pytest.approx(want["pm_deg"], abs=0.3)


def test_double_injection_recovers_the_loop():
    freq, t = load("stab_twopole.txt", "t")
    s = 1j * freq
    assert np.allclose(t, 1000 / ((1 + s / 1e3) * (1 + s / 2e6)), rtol=1e-6)


def test_positive_feedback_fails():
    freq, t = load("stab_twopole.txt", "t")
    with pytest.raises(ap.ExtractError, match="is not negative feedback"):
        sp.margins(freq, -t)


def test_loop_under_unity_fails():
    freq, t = load("stab_twopole.txt", "t")
    with pytest.raises(ap.ExtractError, match="under one"):
        sp.margins(freq, t / 2000)


def test_no_crossing_fails():
    freq, t = load("stab_twopole.txt", "t")
    keep = freq < 1e5
    with pytest.raises(ap.ExtractError, match="never crosses unity"):
        sp.margins(freq[keep], t[keep])


def test_resonant_loop():
    with open(case("stab_resonant.json")) as f:
        want = json.load(f)
    f0, later, (fpk, tpk) = sp.resonant_loop(*load("stab_resonant.txt", "loop"))
    assert f0 == pytest.approx(want["f0_hz"], rel=0.01)
    assert len(later) >= 1
    f540, t540, lvl = later[0]
    assert lvl == -540
    assert f540 == pytest.approx(want["f540_hz"], rel=0.01)
    assert t540 == pytest.approx(want["t540"], rel=0.02)
    assert fpk > 4 * f0 and tpk < 0.93


def test_garbled_file_fails():
    with pytest.raises(ap.ExtractError):
        ap.read_wrdata(case("stab_twopole_garbled.txt"))


def make_run(folder, log="ngspice log\n", taps=0.4):
    """A run folder as the bench leaves it, from the two cases."""
    tp = open(case("stab_twopole.txt")).read().splitlines()
    rs = open(case("stab_resonant.txt")).read().splitlines()
    head, rows = tp[1], tp[2:]
    loops = sp.PM_LOOPS + sp.GM_LOOPS
    groups = {g: [lp for k, lp in enumerate(loops) if k % len(sp.GROUPS) == j] for j, g in enumerate(sp.GROUPS)}
    assert head.split()[1:3] == ["va_t", "va_t"]
    for g, names in groups.items():
        vcols, icols = [], []
        for lp in names:
            src = rs[2:] if lp == "loop" else rows
            cols = [ln.split() for ln in src]
            vcols.append((lp, [c[1:5] for c in cols]))
            icols.append((lp, [c[5:7] for c in cols]))
        freq = [ln.split()[0] for ln in rows]
        with open(os.path.join(folder, f"stab_v_{g}.txt"), "w") as fo:
            fo.write(" frequency" + "".join(f" va_{lp} va_{lp} vb_{lp} vb_{lp}" for lp, _ in vcols) + "\n")
            for k, fr in enumerate(freq):
                fo.write(" " + fr + "".join(" " + " ".join(c[k]) for _, c in vcols) + "\n")
        with open(os.path.join(folder, f"stab_i_{g}.txt"), "w") as fo:
            fo.write(" frequency" + "".join(f" iy_{lp} iy_{lp}" for lp, _ in icols) + "\n")
            for k, fr in enumerate(freq):
                fo.write(" " + fr + "".join(" " + " ".join(c[k]) for _, c in icols) + "\n")
    with open(os.path.join(folder, "stab_meta.txt"), "w") as fo:
        fo.write("if_ua = 5.1\n")
        fo.write("cal_if_ua = 5.1\n")
        for name in ("fa", "fu1", "ff2"):
            fo.write(f"tap_{name} = {taps if name == 'fu1' else 0.4}\n")
    with open(os.path.join(folder, "run.log"), "w") as fo:
        fo.write(log)
    return folder


def run_main(folder, capsys):
    rc = sp.main(str(folder))
    out = capsys.readouterr().out
    figs = {}
    for ln in out.splitlines():
        if " = " in ln:
            k, v = ln.split(" = ")
            figs[k] = float(v)
    return rc, figs, out


def test_whole_run(tmp_path, capsys):
    with open(case("stab_twopole.json")) as f:
        want = json.load(f)
    rc, figs, out = run_main(make_run(tmp_path), capsys)
    assert rc == 0, out
    assert figs["pm_min_deg"] == pytest.approx(want["pm_deg"], abs=0.3)
    for lp in sp.PM_LOOPS:
        assert figs[f"pm_{lp}_deg"] == pytest.approx(want["pm_deg"], abs=0.3)
    assert figs["gm_loop_db"] == pytest.approx(-20 * math.log10(0.0984), abs=0.2)
    assert "pm_loop_deg" not in figs


def test_missing_file_fails(tmp_path, capsys):
    os.remove(os.path.join(make_run(tmp_path), "stab_i_b.txt"))
    rc, figs, out = run_main(tmp_path, capsys)
    assert rc != 0 and "no such file" in out and not figs


def test_garbled_run_file_fails(tmp_path, capsys):
    make_run(tmp_path)
    shutil.copy(case("stab_twopole_garbled.txt"), os.path.join(tmp_path, "stab_v_a.txt"))
    rc, figs, _ = run_main(tmp_path, capsys)
    assert rc != 0 and not figs


def test_missing_loop_fails(tmp_path, capsys):
    make_run(tmp_path)
    path = os.path.join(tmp_path, "stab_v_c.txt")
    lines = open(path).read().splitlines()
    keep = lines[0].split()[:5]
    with open(path, "w") as fo:
        for ln in lines:
            fo.write(" ".join(ln.split()[:len(keep)]) + "\n")
    rc, figs, out = run_main(tmp_path, capsys)
    assert rc != 0 and "missing" in out and not figs


def test_node_copied_at_zero_fails(tmp_path, capsys):
    rc, figs, out = run_main(make_run(tmp_path, taps=0.0), capsys)
    assert rc != 0 and "fu1" in out and not figs


def test_transient_operating_point_fails(tmp_path, capsys):
    rc, figs, out = run_main(make_run(tmp_path, log="Note: Transient op started\n"), capsys)
    assert rc != 0 and "transient" in out and not figs
