"""Signal and nonlinearity of the frame bench, from the rows it read."""

import sys

from rowel.measure import nonlinearity, read_figures, read_text, run_post

PHOTOCURRENTS_PA = [0, 2, 4, 6, 8, 10]


def figures(log_text):
    rows = [f"row{index}_v" for index in range(1, len(PHOTOCURRENTS_PA) + 1)]
    values = read_figures(log_text, rows)
    outputs = [values[row] for row in rows]
    least_squares, end_point = nonlinearity(PHOTOCURRENTS_PA, outputs)
    return {
        "signal_v": outputs[-1] - outputs[0],
        "nonlinearity_pct": abs(least_squares),
        "nonlinearity_signed_pct": least_squares,
        "nonlinearity_endpoint_pct": abs(end_point),
        "nonlinearity_endpoint_signed_pct": end_point,
    }


def main(argv=None):
    return run_post("frame", "run.log", read_text, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
