import numpy as np
import pytest

from rowel import follower
from rowel.measure import MeasurementError


def sweep(curvature=0.0, gain=0.82):
    hold = np.linspace(1.45, 2.25, 6)
    x = hold - hold[0]
    out = 1.35 + gain * x + curvature * x * (x[-1] - x)
    column = out - 0.8
    return np.column_stack([hold, column, out])


def test_straight_follower():
    result = follower.figures(sweep())
    assert result["follower_nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    assert result["chain_gain"] == pytest.approx(0.82)
    assert result["column_dark_v"] == pytest.approx(0.55)


def test_bowed_follower_known_end_point_share():
    # bow of 0.01 * 0.4 * 0.4 = 1.6 mV in the middle, over a 0.656 V span
    result = follower.figures(sweep(curvature=0.01))
    x = np.linspace(0, 0.8, 6)
    bow = 0.01 * x * (0.8 - x)
    assert result["follower_nonlinearity_endpoint_pct"] == pytest.approx(100 * bow.max() / 0.656, rel=1e-6)
    assert 0 < result["follower_nonlinearity_pct"] < result["follower_nonlinearity_endpoint_pct"]


def test_halved_gain_is_seen():
    assert follower.figures(sweep(gain=0.41))["chain_gain"] == pytest.approx(0.41)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        follower.figures(sweep()[:, :2])


def test_falling_sweep_fails():
    with pytest.raises(MeasurementError):
        follower.figures(sweep()[::-1])


def test_main_fails_on_missing_file(tmp_path):
    assert follower.main([str(tmp_path / "none.txt")]) == 1
