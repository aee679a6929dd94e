import numpy as np
import pytest

from rowel import ramp
from rowel.measure import MeasurementError

TIMES = 860e-6 * np.arange(16)


def test_known_slope():
    values = 1.45 + 500.0 * TIMES
    assert ramp.slope(TIMES, values) == pytest.approx(500.0, rel=1e-12)
    assert ramp.clean_error(ramp.slope, 500.0, TIMES) < 1e-9


def test_many_ramps_at_once():
    values = np.vstack([1.0 + 2.0 * TIMES, 3.0 - 7.0 * TIMES])
    assert ramp.slope(TIMES, values) == pytest.approx([2.0, -7.0], rel=1e-12)


def test_factor_of_two_fails():
    def doubled(times, values):
        return 2.0 * ramp.slope(times, values)

    assert ramp.clean_error(doubled, 500.0, TIMES) == pytest.approx(1.0)


def test_swapped_sample_order_fails():
    values = 1.45 + 500.0 * TIMES
    swapped = values.copy()
    swapped[[3, 11]] = swapped[[11, 3]]
    assert abs(ramp.slope(TIMES, swapped) / 500.0 - 1.0) > 1e-3
    assert ramp.slope(TIMES, values[::-1]) == pytest.approx(-500.0)


def test_halved_slope_fails():
    values = 1.45 + 250.0 * TIMES
    assert abs(ramp.slope(TIMES, values) / 500.0 - 1.0) == pytest.approx(0.5)


def test_cds_uses_the_end_samples():
    values = 500.0 * TIMES
    values[5] += 1.0
    assert ramp.cds_slope(TIMES, values) == pytest.approx(500.0)
    values[-1] += 1.0
    assert ramp.cds_slope(TIMES, values) > 500.0


def test_noise_ratio_near_theory():
    measured = ramp.noise_ratio(ramp.slope, trials=10000)
    assert measured == pytest.approx(ramp.ratio_theory(16), rel=0.02)
    assert ramp.ratio_theory(16) == pytest.approx(0.5752, abs=1e-4)
    assert ramp.ratio_theory(2) == pytest.approx(1.0)


def test_noise_ratio_catches_cds_in_place_of_the_fit():
    assert ramp.noise_ratio(ramp.cds_slope, trials=2000) == pytest.approx(1.0)


def test_noise_ratio_is_seeded():
    assert ramp.noise_ratio(ramp.slope, trials=500) == ramp.noise_ratio(ramp.slope, trials=500)


@pytest.mark.parametrize(
    "times, values",
    [
        ([], []),
        ([0.0], [1.0]),
        (TIMES, TIMES[:-1]),
        (TIMES, np.where(TIMES > 0.005, np.nan, TIMES)),
        (TIMES[::-1], TIMES),
        (TIMES, ["1.0"] * 15 + ["x"]),
        (None, TIMES),
    ],
)
def test_missing_or_garbled_input_fails(times, values):
    with pytest.raises(MeasurementError):
        ramp.slope(times, values)


def test_bench_figures():
    result = ramp.figures()
    assert result["clean_error_rel"] < 1e-9
    assert 0.54625 <= result["noise_ratio"] <= 0.60375
    assert result["trials"] >= 10000
