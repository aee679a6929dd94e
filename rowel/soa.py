"""Devices over their voltage ratings, from a run with the kit's SWSOA switch on."""

import re
import sys
from collections import defaultdict

from rowel.measure import MeasurementError

# The HV model prints one line for each limit it finds exceeded, at every evaluation.
WARNING = re.compile(r"^OSDI\(debug\) n\.(\S+)\.n(sg13_\w+): PSP103VA: "
                     r"(V[gdsb]{2})=(\S+) has exceeded (V[gdsb]{2})_max=(\S+)\s*$")

# The process specification rates the HV gate oxide for 3.3 V at L of 0.6 um
# (NMOS) and 0.5 um (PMOS) or more.
GATE_RATING_V = 3.3
GATE_QUANTITIES = ("Vgs", "Vgd", "Vgb")


def instance_group(path):
    """Instance path with the pixel number and the shifter's line folded, so copies make one row."""
    path = re.sub(r"^xpix\d+\.", "xpix*.", path)
    return re.sub(r"^xchan\.xshift_\w+?\.", "xchan.xshift_*.", path)


# The operating point's gmin stepping tries node voltages of kilovolts, and
# the model warns at each try, so only the transient's warnings count.
TRANSIENT_START = "Initial Transient Solution"


def summarise(lines, finished_mark):
    """Worst magnitude seen in the transient for each device group and quantity, with its limit.

    A line that starts like a warning but does not parse, a log that never
    starts the transient or never shows finished_mark (the run did not end),
    and a transient with no warnings at all (the switch was not on) are errors.
    """
    worst = defaultdict(float)
    limits = {}
    models = {}
    started = False
    finished = False
    seen = 0
    for line in lines:
        if line.startswith(TRANSIENT_START):
            started = True
        elif line.startswith("OSDI(debug)"):
            match = WARNING.match(line)
            if not match:
                raise MeasurementError(f"unreadable SOA line: {line.strip()}")
            path, model, quantity, value, limit_name, limit = match.groups()
            if limit_name != quantity:
                raise MeasurementError(f"SOA line compares {quantity} with {limit_name}_max")
            try:
                magnitude = abs(float(value))
                limit_value = float(limit)
            except ValueError:
                raise MeasurementError(f"unreadable SOA value: {line.strip()}") from None
            if not started:
                continue
            key = (instance_group(path), quantity)
            worst[key] = max(worst[key], magnitude)
            limits[key] = limit_value
            models[key[0]] = model
            seen += 1
        elif line.lstrip().startswith(finished_mark):
            finished = True
    if not started:
        raise MeasurementError(f"the log never reaches {TRANSIENT_START}")
    if not finished:
        raise MeasurementError(f"the run never printed {finished_mark}, so it did not finish")
    if seen == 0:
        raise MeasurementError("no SOA warnings at all; the SWSOA switch was not on")
    return [(path, models[path], quantity, worst[(path, quantity)], limits[(path, quantity)])
            for path, quantity in sorted(worst)]


GROUPS = (("gate", ("Vgs", "Vgd", "Vgb")), ("drain", ("Vds",)), ("junction", ("Vdb", "Vsb")))


def by_instance(rows):
    """For each instance group: its model and, for gate, drain and junction, the worst value and limit."""
    table = {}
    for path, model, quantity, value, limit in rows:
        entry = table.setdefault(path, {"model": model})
        for group, quantities in GROUPS:
            if quantity in quantities and value > entry.get(group, (0.0, 0.0))[0]:
                entry[group] = (value, limit)
    return table


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Instance", "     - Model", "     - Gate (V)", "     - Drain to source (V)",
             "     - Junction (V)", "     - Gate over 3.3 V"]
    for path, entry in sorted(by_instance(rows).items()):
        cells = [f"{entry[group][0]:.2f}" if group in entry else "" for group, _ in GROUPS]
        over = "yes" if entry.get("gate", (0.0, 0.0))[0] > GATE_RATING_V else ""
        lines += [f"   * - {path}", f"     - {entry['model']}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {over}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m rowel.soa RUN_LOG FINISHED_MARK", file=sys.stderr)
        return 2
    try:
        with open(argv[0], errors="replace") as handle:
            rows = summarise(handle, argv[1])
    except (OSError, MeasurementError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    print("\n".join(rst_table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
