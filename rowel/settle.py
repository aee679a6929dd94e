"""Column settling after a row change, from the settle bench's waveforms."""

import sys

import numpy as np

from rowel.measure import MeasurementError, read_table, run_post, settling_time

BAND_V = 2e-3

# The rows hold a dark and a full-scale sample, about 0.65 V apart at OUT. A
# much smaller step means the bench started from the wrong levels (for
# example an operating point that fell back and dropped its .ic), and a
# settling time taken from it would mean nothing.
MIN_STEP_V = 0.3


def crossing(times, signal, level, rising):
    """First time the signal crosses level in the given direction."""
    above = signal > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise MeasurementError("a row select never switched")
    i = edges[0]
    return times[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (times[i + 1] - times[i])


def figures(table):
    """Settling of OUT from each SEL2 edge to the end of that row."""
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 100:
        raise MeasurementError("settle data must have columns time, out, sel1, sel2")
    time, out, sel1, sel2 = table.T
    level = 0.5 * max(sel2.max(), sel1.max())
    to_full = crossing(time, sel2, level, rising=True)
    to_dark = crossing(time, sel2, level, rising=False)
    if not to_full < to_dark:
        raise MeasurementError("the rows were selected out of order")

    dark = float(out[-1])
    full = float(np.interp(to_dark, time, out))
    if abs(full - dark) < MIN_STEP_V:
        raise MeasurementError(f"the rows step OUT by {abs(full - dark) * 1e3:.1f} mV, "
                               f"less than {MIN_STEP_V * 1e3:.0f} mV, so they did not hold their levels")

    window = time <= to_dark
    rise = settling_time(time[window], out[window], to_full, BAND_V)
    fall = settling_time(time, out, to_dark, BAND_V)
    return {
        "settle_us": 1e6 * max(rise, fall),
        "settle_to_full_us": 1e6 * rise,
        "settle_to_dark_us": 1e6 * fall,
        "out_dark_v": dark,
        "out_full_v": full,
    }


def main(argv=None):
    return run_post("settle", "settle.txt", read_table, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
