"""Short tests of the real-number model in Icarus: a known second-order
response through the model's own simulation, parameter files that must fail
(missing, garbled, a name missing), the sequencer's states, and the model
bench's section fit."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_run as mr  # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return mr.compile_model(str(tmp_path_factory.mktemp("model")))


def test_second_order_poles(vvp, tmp_path):
    # -K3/(1 + K H^2), H = -(s - w)/(s + w): poles at w, Q = (1 + K)/(2 (1 - K))
    f0, q = mr.impulse_poles(case("model_second_order.params"), str(tmp_path))
    assert f0 == pytest.approx(1e6, rel=1e-3)
    assert q == pytest.approx(1.9 / 0.2, rel=1e-2)


def test_second_order_gain_at_f0(vvp, tmp_path):
    # a small tone at f0, after 10 tau: |T(f0)| = K3/(1 - K) = 1
    amp = 1e-3 * 5e-6
    t, y = mr.run(vvp, case("model_second_order.params"), str(tmp_path / "tone.txt"), amp, 1e6, 40000, 36000, 1)
    tt = t - t[0]
    c = 2 * np.mean(y * np.exp(-2j * math.pi * 1e6 * tt))
    assert abs(c) / amp == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("params, says", [("no_such_file.params", "cannot open"),
                                          ("model_garbled.params", "unparsed line"),
                                          ("model_no_kout.params", "no kout")])
def test_bad_parameter_file_fails(vvp, tmp_path, params, says):
    with pytest.raises(mr.ModelError, match=says):
        mr.run(vvp, case(params), str(tmp_path / "out.txt"), 1e-9, 0, 100)


def test_states(tmp_path):
    # OFF: 0; WAIT: the loop closed on clamped sections, -K3/(1 + K2) of the
    # input; CAL: loop open, 0; RUN: the band-pass, gain 1 at f0
    vvp = str(tmp_path / "modes.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, mr.SOURCES[0], case("tb_modes.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + os.path.join(ROOT, "model", "nominal.params")],
                       capture_output=True, text=True)
    pk = {ln.split()[0]: float(ln.split()[1]) for ln in r.stdout.splitlines() if len(ln.split()) == 2}
    assert pk["off"] == 0
    assert pk["wait"] == pytest.approx(1e-7 * 0.0645161 / (1 + 0.935484), rel=1e-2)
    assert pk["cal"] == 0
    assert pk["run"] == pytest.approx(1e-7, rel=0.05)


def test_section_fit_recovers_its_form():
    import model as mb
    # on the model bench's grid (100 a decade), f_ref between its points
    f = 10 ** np.arange(5.6, 6.9, 0.01)
    p = (1.04, 1.9, 1.7, 5.9)
    h = mb.section_form(p, 1j * f / 1.2607e6)
    assert mb.fit_section(f, h, 1.2607e6) == pytest.approx(p, rel=2e-3)
