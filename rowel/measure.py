"""Figures from bench output: parsing ngspice logs, linearity, settling and worst cases."""

import math
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class MeasurementError(ValueError):
    """A bench output that can't give the figure asked for."""


def read_figures(text, names):
    """Values printed as 'name = number' in an ngspice log, for each of names.

    The last line for a name wins, as ngspice prints a measure once. A name
    that is missing, or whose value is not a finite number, is an error.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} is missing from the bench output")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasurementError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values


def nonlinearity(inputs, outputs):
    """Largest deviation from the least-squares and the end-point lines.

    Both are signed, as a share of the full-scale signal (last output less
    first), in percent. The sign of the worst deviation is kept, and a tie
    in magnitude goes to the first point.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasurementError("nonlinearity needs three or more matching points")
    if not np.all(np.diff(x) > 0):
        raise MeasurementError("inputs must rise strictly")
    full_scale = y[-1] - y[0]
    if full_scale == 0:
        raise MeasurementError("the outputs have no span")

    slope, offset = np.polyfit(x, y, 1)
    least_squares = y - (slope * x + offset)
    end_line = y[0] + (x - x[0]) * full_scale / (x[-1] - x[0])
    end_point = y - end_line

    def worst(deviation):
        index = int(np.argmax(np.abs(deviation)))
        return 100.0 * deviation[index] / full_scale

    return worst(least_squares), worst(end_point)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to choose from")
    return max(values, key=abs)


def settling_time(times, signal, start, band):
    """Time from start to the last entry of signal into band of its final value.

    The final value is the mean of the last tenth of the record after start,
    and the signal must stay inside the band over that tenth, or it has not
    settled. Returns 0 when the signal never leaves the band after start.
    """
    t = np.asarray(times, dtype=float)
    v = np.asarray(signal, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasurementError("settling needs matching time and signal samples")
    if not (t[0] <= start < t[-1]):
        raise MeasurementError("the start lies outside the record")
    after = t >= start
    t, v = t[after], v[after]
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    final = float(np.mean(v[tail]))
    outside = np.abs(v - final) > band
    if outside[tail].any():
        raise MeasurementError("the signal has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])

    # entry point between the last sample outside and the first one inside
    edge = final + math.copysign(band, v[last] - final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - start


def read_text(path):
    with open(path) as handle:
        return handle.read()


def read_table(path):
    """A table written by ngspice's wrdata with a line of names first."""
    return np.loadtxt(path, skiprows=1, ndmin=2)


def run_post(tool, default_name, load, figures, argv=None):
    """Print the figures of a bench's post script, or fail with the reason.

    The input is the file named on the command line, or default_name in
    the run folder that signoff gives in SIGNOFF_DIR.
    """
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)
    try:
        result = figures(load(path))
    except (OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
