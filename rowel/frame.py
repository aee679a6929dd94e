"""Signal and nonlinearity of the frame bench, from the rows it read."""

import os
import sys

from rowel.measure import MeasurementError, nonlinearity, read_figures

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
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            result = figures(log.read())
    except (OSError, MeasurementError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
