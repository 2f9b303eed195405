"""Short tests of the real-number model in Icarus: a known second-order
response through the model's own simulation, and parameter files that must
fail (missing, garbled, a name missing)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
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
