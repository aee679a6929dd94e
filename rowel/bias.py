"""Bias generator errors from nominal, per code and worst over the codes."""

import os
import sys

from rowel.measure import MeasurementError, read_figures, worst_magnitude

NOMINAL_UA = {"tail": 1.0, "sink": 1.0, "column": 2.0, "buffer": 4.0}
CODES = (1, 2, 4)


def figures(log_text):
    names = [f"{load}_ua_x{code}" for code in CODES for load in NOMINAL_UA]
    currents = read_figures(log_text, names)
    result = {}
    for code in CODES:
        errors = [100.0 * (currents[f"{load}_ua_x{code}"] / (nominal * code) - 1.0)
                  for load, nominal in NOMINAL_UA.items()]
        worst = worst_magnitude(errors)
        result[f"error_x{code}_pct"] = abs(worst)
        result[f"error_x{code}_signed_pct"] = worst
    result["error_worst_pct"] = max(result[f"error_x{code}_pct"] for code in CODES)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            result = figures(log.read())
    except (OSError, MeasurementError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
