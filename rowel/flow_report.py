"""Figures of the flow bench from the routed timing, router and netlist-simulation reports."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SIM_COUNTS = ("failures", "edges", "unknown_outputs")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(ValueError):
    """A flow report that can't give the figure asked for."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise FlowReportError(f"{path} is empty")
    return text


def sections(text):
    """Lines under each '== name' marker, up to the next one."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowReportError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line.strip())
    return found


def one_line(section, name):
    lines = [line for line in section if line]
    if len(lines) != 1:
        raise FlowReportError(f"section '{name}' holds {len(lines)} lines, not one")
    return lines[0]


def slack(section, name, kind):
    line = one_line(section, name)
    match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", line)
    if not match:
        raise FlowReportError(f"unreadable {name} slack: '{line}'")
    value = float(match.group(1))
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowReportError(f"{name} slack {match.group(1)} is unconstrained or infinite")
    return value


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = sections(text)
    for name in (f"corner {corner}", "check_setup", "setup", "hold", "end"):
        if name not in found:
            raise FlowReportError(f"section '{name}' is missing from the {corner} timing log")

    header = [line for line in found[f"corner {corner}"] if line]
    libraries = [line.split(None, 1)[1] for line in header if line.startswith("library ")]
    if len(libraries) != 1 or f"_{corner}_" not in libraries[0]:
        raise FlowReportError(f"the {corner} timing read libraries {libraries}, not one {corner} one")
    if "time 1ns" not in header:
        raise FlowReportError(f"the {corner} timing log does not report times in ns")

    # check_setup prints only what it finds, such as unclocked registers or
    # unconstrained endpoints, so any line there voids the slacks.
    problems = [line for line in found["check_setup"] if line]
    if problems:
        raise FlowReportError(f"check_setup at the {corner} corner: {problems[0]}")

    return {"setup": slack(found["setup"], "setup", "max"),
            "hold": slack(found["hold"], "hold", "min")}


def tcl_words(line):
    words = line.split()
    if any(char in line for char in '[]{}"\\;$'):
        raise FlowReportError(f"unsupported derate line: '{line}'")
    return words


def derates(text):
    """Least early and late derate margin in percent, from a written SDC.

    A set_timing_derate without -cell_delay, -net_delay or -cell_check sets
    cell and net delays alike, and one without -early or -late sets both.
    Every one of early and late on cells and nets must be set, on rise and
    fall of clock and data.
    """
    flags = {"-early", "-late", "-rise", "-fall", "-clock", "-data",
             "-cell_delay", "-net_delay", "-cell_check"}
    applied = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        words = tcl_words(line)[1:]
        given = {word for word in words if word in flags}
        values = [word for word in words if word not in flags]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowReportError(f"unreadable derate line: '{line}'")
        value = float(values[0])
        if given & {"-cell_check"} and not given & {"-cell_delay", "-net_delay"}:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in given] \
            or ["cell_delay", "net_delay"]
        sides = [side for side in ("early", "late") if f"-{side}" in given] or ["early", "late"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in given] or ["rise", "fall"]
        paths = [path for path in ("clock", "data") if f"-{path}" in given] or ["clock", "data"]
        for kind in kinds:
            for side in sides:
                for edge in edges:
                    for path in paths:
                        applied[(kind, side, edge, path)] = value

    margins = []
    for kind in ("cell_delay", "net_delay"):
        for side in ("early", "late"):
            for edge in ("rise", "fall"):
                for path in ("clock", "data"):
                    key = (kind, side, edge, path)
                    if key not in applied:
                        raise FlowReportError(f"no {side} derate on {kind.replace('_', ' ')}s "
                                              f"({edge}, {path})")
                    value = applied[key]
                    margins.append(100.0 * (1.0 - value if side == "early" else value - 1.0))
    return round(min(margins), 6)


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error.msg}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowReportError(f"{ROUTE_METRIC} is missing from the route metrics")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{ROUTE_METRIC} = {value!r} is not a count")
    return value


def sim_counts(text):
    """The testbench's closing counts, each exactly once as 'name = digits'."""
    counts = {}
    for name in SIM_COUNTS:
        lines = [line.strip() for line in text.splitlines()
                 if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise FlowReportError(f"expected one '{name}' line in the netlist log, found {len(lines)}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise FlowReportError(f"unreadable line in the netlist log: '{lines[0]}'")
        counts[name] = int(match.group(1))
    return counts


def figures(slow_log, fast_log, applied_sdcs, route_metrics, netlist_log):
    result = {}
    for corner, path in zip(CORNERS, (slow_log, fast_log)):
        slacks = corner_slacks(read_text(path), corner)
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    if not applied_sdcs:
        raise FlowReportError("no applied SDC to read the derate from")
    result["derate_pct"] = min(derates(read_text(path)) for path in applied_sdcs)
    result["route_violations"] = route_violations(read_text(route_metrics))
    counts = sim_counts(read_text(netlist_log))
    for name in SIM_COUNTS:
        result[f"netlist_{name}"] = counts[name]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    parser.add_argument("--applied-sdc", action="append", default=[], help="SDC as written back")
    parser.add_argument("--route-metrics", required=True, help="detailed router's metrics JSON")
    parser.add_argument("--netlist-log", required=True, help="log of the netlist testbench")
    args = parser.parse_args(argv)
    try:
        result = figures(args.slow, args.fast, args.applied_sdc, args.route_metrics,
                         args.netlist_log)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
