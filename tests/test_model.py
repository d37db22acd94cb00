# --------------------------------------------------------------------------
# test_model.py
# Fit and walk comparison of the channel model
# --------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

LEVELS = ["2u", "20u", "20m"]


# --------------------------------------------------------------------------
# Walk comparison
# --------------------------------------------------------------------------

def test_walk_error_removes_the_constant_delay():
    transistor = {"2u": 0.0, "20u": -80e-12, "20m": 170e-12}
    model = {level: value + 2e-9 for level, value in transistor.items()}
    error, offset = bench.walk_error(model, transistor, LEVELS)
    assert error == pytest.approx(0.0, abs=1e-15)
    assert offset == pytest.approx(2e-9)


def test_walk_error_is_half_the_spread_of_the_difference():
    transistor = {"2u": 0.0, "20u": -80e-12, "20m": 170e-12}
    model = {"2u": 30e-12, "20u": -80e-12, "20m": 120e-12}
    error, _ = bench.walk_error(model, transistor, LEVELS)
    assert error == pytest.approx(40e-12)


def test_walk_error_is_the_same_in_both_orders():
    transistor = {"2u": 0.0, "20u": -80e-12, "20m": 170e-12}
    model = {"2u": 30e-12, "20u": -80e-12, "20m": 120e-12}
    forward, _ = bench.walk_error(model, transistor, LEVELS)
    backward, _ = bench.walk_error(transistor, model, LEVELS)
    assert forward == pytest.approx(backward)


# --------------------------------------------------------------------------
# Fit helpers
# --------------------------------------------------------------------------

def test_least_squares_finds_a_known_exponential():
    x = np.linspace(0, 1, 50)
    y = 3.0 * np.exp(-x / 0.2)
    params, rms = fit.least_squares(lambda p: p[0] * np.exp(-x / p[1]) - y, [1.0, 0.5])
    assert params[0] == pytest.approx(3.0, rel=1e-4)
    assert params[1] == pytest.approx(0.2, rel=1e-4)
    assert rms < 1e-6


def test_one_pole_recovers_gain_and_time_constant():
    f = np.logspace(6, 10, 161)
    ratio = 3.2 / (1 + 2j * math.pi * f * 90e-12)
    gain, tau, rms = fit.one_pole(f, ratio)
    assert gain == pytest.approx(3.2, rel=1e-3)
    assert tau == pytest.approx(90e-12, rel=1e-3)


def test_coupling_recovers_ratio_and_corner():
    f = np.logspace(6, 10, 161)
    s = 2j * math.pi * f
    ratio = 0.9 * s * 10e-9 / (1 + s * 10e-9)
    k, tau, rms = fit.coupling(f, ratio)
    assert k == pytest.approx(0.9, rel=1e-3)
    assert tau == pytest.approx(10e-9, rel=1e-3)


def test_limiter_fit_recovers_a_known_knee():
    x = np.linspace(-0.4, 0.4, 401)
    y = fit.limiter([0.6, 2.5], x, 3.0)
    (level, sharpness), rms = fit.fit_limiter(x, y, 3.0, 0.4)
    assert level == pytest.approx(0.6, rel=1e-3)
    assert sharpness == pytest.approx(2.5, rel=1e-3)


# --------------------------------------------------------------------------
# Bad inputs
# --------------------------------------------------------------------------

def test_missing_block_run_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_table(tmp_path / "stages_dc.txt", ["bq"])


def test_garbled_block_run_fails(tmp_path):
    path = tmp_path / "stages_dc.txt"
    path.write_text("0.0 1.0\n0.1 garbled\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path, ["bq"])


def test_truncated_ac_run_fails(tmp_path):
    path = tmp_path / "chain_ac.txt"
    path.write_text("\n".join("1e6 1.0 0.0" for _ in range(20)) + "\n")
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_complex(path, ["in", "tia"])
