"""Share of the nonlinearity from the pixel follower and column buffer, from a DC sweep."""

import sys


from rowel.measure import MeasurementError, nonlinearity, read_table, run_post


def figures(table):
    """Columns: held level, column line, OUT, with the held level rising."""
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 3:
        raise MeasurementError("follower data must have columns hold, col, out over three or more points")
    hold, column, out = table.T
    least_squares, end_point = nonlinearity(hold, out)
    column_share, _ = nonlinearity(hold, column)
    return {
        "follower_nonlinearity_pct": abs(least_squares),
        "follower_nonlinearity_signed_pct": least_squares,
        "follower_nonlinearity_endpoint_pct": abs(end_point),
        "column_line_nonlinearity_pct": abs(column_share),
        "chain_gain": (out[-1] - out[0]) / (hold[-1] - hold[0]),
        "column_dark_v": float(column[0]),
        "out_dark_v": float(out[0]),
    }


def main(argv=None):
    return run_post("follower", "follower.txt", read_table, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
