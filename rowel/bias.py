"""Bias generator errors from nominal and line sensitivity, per code and worst over the codes."""

import sys

from rowel.measure import MeasurementError, read_figures, read_text, run_post, worst_magnitude

NOMINAL_UA = {"tail": 1.0, "sink": 1.0, "column": 2.0, "buffer": 4.0}
CODES = (1, 2, 4)
SUPPLIES = ("3v0", "3v6")


def figures(log_text):
    names = [f"{load}_ua_x{code}" for code in CODES for load in NOMINAL_UA]
    names += [f"{load}_{supply}_ua_x{code}"
              for code in CODES for load in NOMINAL_UA for supply in SUPPLIES]
    currents = read_figures(log_text, names)
    result = {}

    # error from nominal at the corner's own supply
    for code in CODES:
        errors = [100.0 * (currents[f"{load}_ua_x{code}"] / (nominal * code) - 1.0)
                  for load, nominal in NOMINAL_UA.items()]
        worst = worst_magnitude(errors)
        result[f"error_x{code}_pct"] = abs(worst)
        result[f"error_x{code}_signed_pct"] = worst
    result["error_worst_pct"] = max(result[f"error_x{code}_pct"] for code in CODES)

    # line sensitivity, 3.0 V to 3.6 V, as a share of the 3.0 V current
    lines = []
    for code in CODES:
        for load in NOMINAL_UA:
            low = currents[f"{load}_3v0_ua_x{code}"]
            high = currents[f"{load}_3v6_ua_x{code}"]
            if low <= 0:
                raise MeasurementError(f"{load}_3v0_ua_x{code} = {low} is not a current to compare against")
            change = 100.0 * (high / low - 1.0)
            result[f"line_{load}_x{code}_pct"] = change
            lines.append(change)
    worst = worst_magnitude(lines)
    result["line_worst_pct"] = abs(worst)
    result["line_worst_signed_pct"] = worst
    return result


def main(argv=None):
    return run_post("bias", "run.log", read_text, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
