"""Bias generator errors from nominal, per code and worst over the codes."""

import sys

from rowel.measure import read_figures, read_text, run_post, worst_magnitude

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
    return run_post("bias", "run.log", read_text, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
