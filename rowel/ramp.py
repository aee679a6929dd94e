"""Up-the-ramp slope of non-destructive samples, and its noise against CDS."""

import math
import sys

import numpy as np

from rowel.measure import MeasurementError

SAMPLES = 16
TRIALS = 20000
SEED = 20261


def _samples(times, values):
    try:
        t = np.asarray(times, dtype=float)
        y = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("ramp samples must be numbers") from None
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a ramp needs two or more sample times")
    if y.shape[-1:] != t.shape:
        raise MeasurementError("every ramp needs one value for each sample time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("ramp samples must be finite")
    if not np.all(np.diff(t) > 0):
        raise MeasurementError("sample times must rise strictly")
    return t, y


def slope(times, values):
    """Least-squares slope of values against times.

    values may hold one ramp or many along its first axis. Both are centred
    before the sums, so that a large offset costs no precision.
    """
    t, y = _samples(times, values)
    dt = t - t.mean()
    dy = y - y.mean(axis=-1, keepdims=True)
    return (dy @ dt) / (dt @ dt)


def cds_slope(times, values):
    """Slope from the first and last samples alone, as correlated double sampling reads it."""
    t, y = _samples(times, values)
    return (y[..., -1] - y[..., 0]) / (t[-1] - t[0])


def ratio_theory(count):
    """Up-the-ramp slope error over CDS slope error for white noise on each sample.

    The fit's variance is 12 sigma^2 / (N (N^2 - 1) dt^2) and CDS's is
    2 sigma^2 / ((N - 1)^2 dt^2).
    """
    if count < 2:
        raise MeasurementError("a ramp needs two or more samples")
    return math.sqrt(6.0 * (count - 1) / (count * (count + 1)))


def clean_error(fit, rate, times, offset=1.0):
    """Relative error of fit on a noiseless ramp of the given rate."""
    t = np.asarray(times, dtype=float)
    values = offset + rate * t
    return abs(float(fit(t, values)) / rate - 1.0)


def noise_ratio(fit, count=SAMPLES, trials=TRIALS, seed=SEED, sigma=1e-3, rate=0.1):
    """Spread of fit over that of CDS on the same noisy ramps."""
    if trials < 2:
        raise MeasurementError("the noise ratio needs two or more trials")
    rng = np.random.default_rng(seed)
    times = np.arange(count, dtype=float)
    ramps = rate * times + sigma * rng.standard_normal((trials, count))
    return float(np.std(fit(times, ramps) - rate) / np.std(cds_slope(times, ramps) - rate))


def figures(fit=slope):
    # 16 samples a frame apart, 860 us, on a ramp of 5 pA into 10 fF
    times = 860e-6 * np.arange(SAMPLES)
    return {
        "clean_error_rel": clean_error(fit, 0.5e3, times, offset=1.45),
        "noise_ratio": noise_ratio(fit),
        "noise_ratio_theory": ratio_theory(SAMPLES),
        "trials": TRIALS,
    }


def main():
    try:
        result = figures()
    except (MeasurementError, ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
