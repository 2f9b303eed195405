"""Short tests of the benches' extractors (benches/aitpass_post.py).

The cases are written by tests/gen_cases.py into tests/cases/: a parallel RLC
whose f0 and Q follow from R, L and C; the same response with its phase
mirrored (an unstable pole pair, R5); a garbled file; a wake-up waveform with
EN rising at 5 us (R11). A missing file must fail too.
"""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import aitpass_post as ap  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_rlc_f0_and_q():
    with open(case("rlc_bandpass.json")) as f:
        want = json.load(f)
    freq, v = ap.read_wrdata(case("rlc_bandpass.txt"))
    f0, q, _ = ap.bandpass(freq, v["h"])
    assert f0 == pytest.approx(want["f0_hz"], rel=2e-3)
    assert q == pytest.approx(want["q"], rel=5e-3)


def test_q_within_one_percent_on_the_bench_grid():
    # R24: Q from 5 to 100, f0 anywhere between two points of the ac grid
    with open(case("bandpass_grid.json")) as f:
        want = json.load(f)["cases"]
    freq, v = ap.read_wrdata(case("bandpass_grid.txt"))
    assert len(freq) == 201 and len(want) == 18
    for name, w in want.items():
        f0, q, gain_db = ap.bandpass(freq, v[name])
        assert q == pytest.approx(w["q"], rel=0.01), name
        assert f0 == pytest.approx(w["f0_hz"], rel=1e-3), name
        assert gain_db == pytest.approx(0.0, abs=0.05), name


def test_unstable_pole_pair_on_the_bench_grid_is_refused():
    freq, v = ap.read_wrdata(case("bandpass_grid_unstable.txt"))
    with pytest.raises(ap.ExtractError, match="unstable"):
        ap.bandpass(freq, v["h"])


def test_rlc_gain_at_f0():
    freq, v = ap.read_wrdata(case("rlc_bandpass.txt"))
    _, _, gain_db = ap.bandpass(freq, v["h"])
    assert gain_db == pytest.approx(20 * math.log10(1.2e3), abs=0.01)


def test_unstable_mirrored_phase_is_refused():
    freq, v = ap.read_wrdata(case("rlc_unstable.txt"))
    with pytest.raises(ap.ExtractError, match="unstable"):
        ap.bandpass(freq, v["h"])


def test_missing_file_fails():
    with pytest.raises(ap.ExtractError, match="no such file"):
        ap.read_wrdata(case("no_such_response.txt"))


def test_garbled_file_fails():
    with pytest.raises(ap.ExtractError):
        ap.read_wrdata(case("rlc_garbled.txt"))


def test_no_peak_inside_sweep_fails():
    freq, v = ap.read_wrdata(case("rlc_bandpass.txt"))
    keep = freq < 1.0e6  # below f0: no peak, no upper -3 dB point
    with pytest.raises(ap.ExtractError):
        ap.bandpass(freq[keep], v["h"][keep])


def test_ac_post_fails_on_an_empty_run_folder(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ac_post.py")],
                       cwd=tmp_path, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "f0_mhz" not in r.stdout


def test_wake_time_counts_from_en():
    with open(case("wake_en5us.json")) as f:
        want = json.load(f)
    t, v = ap.read_wrdata(case("wake_en5us.txt"))
    t_en = want["t_en_s"]
    tw, settled = ap.wake_time(t, v["yo"], t_en, t[-1] - 4 / want["f_hz"], want["f_hz"])
    # the envelope is read once a period: within one period of the truth
    assert abs(tw - want["t_wake_s"]) <= 1.0 / want["f_hz"]
    assert settled == pytest.approx(want["settled"], rel=0.01)
    # counted from t = 0 it would read 5 us longer (R11)
    assert tw < want["t_wake_s"] + 1e-6


def test_wake_never_settling_reads_run_length():
    t = np.arange(0, 30e-6, 2e-9)
    y = np.sin(2 * np.pi * 1e6 * t) * (1 + 0.5 * np.sin(2 * np.pi * 2e4 * t))
    # a 20 kHz wobble of +-50% never stays within 1 dB
    tw, _ = ap.wake_time(t, y, 5e-6, 20e-6, 1e6)
    assert tw == pytest.approx(t[-1] - 5e-6)


def test_thd_of_known_harmonics():
    f0 = 1.3e6
    t = np.linspace(0, 20 / f0, 40001)
    y = np.sin(2 * np.pi * f0 * t) + 0.02 * np.sin(4 * np.pi * f0 * t) + 0.01 * np.cos(6 * np.pi * f0 * t)
    thd, a1 = ap.thd_pct(t, y, f0, 16)
    assert thd == pytest.approx(100 * math.hypot(0.02, 0.01), rel=1e-3)
    assert a1 == pytest.approx(1.0, rel=1e-3)


def test_double_injection_recovers_a_known_loop():
    # driver: voltage source e = -A vb behind Zs; load Zl (see loop_gain)
    a, zs, zl = 20.0, 1e3, 5e3
    vb_v = 1.0 / (1 + a + zs / zl)          # voltage injection of 1 V between va and vb
    va_v = vb_v - 1.0
    # current injection of 1 A into vb: v = (iinj + e/zs) / (1/zs + 1/zl)
    v = 1.0 / (1 / zs + 1 / zl + a / zs)
    iy = (-a * v - v) / zs
    t = ap.loop_gain(np.array([va_v]), np.array([vb_v]), np.array([iy]))[0]
    assert t == pytest.approx(a * zl / (zs + zl), rel=1e-9)


def test_dead_reference_fails_the_run():
    # R8: a bench whose reference runs under half its design value fails
    ap.check_reference(4.9)
    with pytest.raises(ap.ExtractError, match="under half"):
        ap.check_reference(0.0)


def test_loop_q_signs():
    # an ideal loop K (s - w)^2/(s + w)^2 reaches -180 degrees at w with gain K
    # (t, positive at DC for negative feedback, is -K there): below one Q is
    # the design's, over one it is negative, so the q row fails on a figure
    f = np.logspace(5, 7, 201)
    x = 1j * f / 1.3e6
    for k, q in ((29 / 31, 15.0), (1.63, 2.63 / (2 * -0.63))):
        fk, kk, qq = ap.loop_q(f, k * ((x - 1) / (x + 1)) ** 2, 1.2e6)
        assert fk == pytest.approx(1.3e6, rel=1e-3)
        assert kk == pytest.approx(k, rel=1e-3)
        assert qq == pytest.approx(q, rel=1e-2)
