"""Tests of rowel.flow_report and scripts/flow.sh on hand-written reports."""

import os
import subprocess
from pathlib import Path

import pytest

from rowel import flow_report
from rowel.flow_report import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow.sh"

EXPECTED = [
    "setup_slack_slow_ns = 998.1324",
    "hold_slack_slow_ns = 0.4655",
    "setup_slack_fast_ns = 999.1190",
    "hold_slack_fast_ns = -0.0371",
    "derate_pct = 5.0000",
    "route_violations = 3",
    "netlist_failures = 2",
    "netlist_edges = 52",
    "netlist_unknown_outputs = 1",
]


def case(name):
    return (CASES / name).read_text()


def arguments(tmp_path, **replaced):
    files = {"slow": "timing_slow.txt", "fast": "timing_fast.txt", "sdc": "applied.sdc",
             "route": "route.json", "netlist": "tb_netlist.txt"}
    paths = {}
    for key, name in files.items():
        path = tmp_path / name
        path.write_text(replaced.get(key, case(name)))
        paths[key] = str(path)
    return ["--slow", paths["slow"], "--fast", paths["fast"], "--applied-sdc", paths["sdc"],
            "--route-metrics", paths["route"], "--netlist-log", paths["netlist"]]


def run(tmp_path, capsys, **replaced):
    status = flow_report.main(arguments(tmp_path, **replaced))
    output = capsys.readouterr()
    return status, output.out, output.err


# Known answer

def test_known_answer(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out.splitlines() == EXPECTED


def test_corner_slacks():
    assert flow_report.corner_slacks(case("timing_slow.txt"), "slow") == \
        {"setup": 998.1324, "hold": 0.4655}
    assert flow_report.corner_slacks(case("timing_fast.txt"), "fast") == \
        {"setup": 999.1190, "hold": -0.0371}


def test_swapped_corners_fail(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, slow=case("timing_fast.txt"),
                           fast=case("timing_slow.txt"))
    assert status == 1
    assert out == ""
    assert "slow" in err


def test_swapped_setup_and_hold_fail():
    text = case("timing_slow.txt").replace("worst slack max", "worst slack tmp") \
        .replace("worst slack min", "worst slack max").replace("worst slack tmp", "worst slack min")
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(text, "slow")


# Timing logs that can't give a slack

@pytest.mark.parametrize("section", ["corner slow", "check_setup", "setup", "hold", "end"])
def test_missing_section_fails(section):
    text = case("timing_slow.txt").replace(f"== {section}\n", "")
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(text, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 998.1324", "worst slack max INF"),
    ("worst slack max 998.1324", "worst slack max 1e+30"),
    ("worst slack max 998.1324", "worst slack max"),
    ("worst slack max 998.1324", "worst slack max 998.1324 ns"),
    ("worst slack min 0.4655", "worst slack min 0.4655\nworst slack min 0.3000"),
    ("worst slack min 0.4655\n", ""),
    (" time 1ns", " time 1ps"),
    ("library sg13g2_stdcell_slow_1p08V_125C",
     "library sg13g2_stdcell_slow_1p08V_125C\nlibrary sg13g2_stdcell_typ_1p20V_25C"),
    ("== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n"),
    ("== hold\n", "== hold\n== hold\n"),
])
def test_garbled_timing_fails(old, new):
    text = case("timing_slow.txt")
    assert old in text
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(text.replace(old, new), "slow")


# Derates

def test_derate_compact():
    assert flow_report.derates(case("applied.sdc")) == 5.0


@pytest.mark.parametrize("old, new, expected", [
    ("-cell_delay -early 0.9400", "-cell_delay -early 0.9700", 3.0),
    ("-cell_delay -late 1.0700", "-cell_delay -late 1.0300", 3.0),
    ("-net_delay -early 0.9300", "-net_delay -early 0.9800", 2.0),
    ("-net_delay -late 1.0600", "-net_delay -late 1.0200", 2.0),
    ("-cell_check -late 1.0100", "-cell_check -late 1.0000", 6.0),
])
def test_derate_takes_the_least(old, new, expected):
    text = case("applied_split.sdc")
    assert old in text
    assert flow_report.derates(text) == 6.0
    assert flow_report.derates(text.replace(old, new)) == expected


def test_derate_early_and_late_in_both_orders():
    early_tighter = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    late_tighter = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow_report.derates(early_tighter) == 2.0
    assert flow_report.derates(late_tighter) == 2.0


def test_derate_least_of_both_corners(tmp_path, capsys):
    tight = case("applied.sdc").replace("-late 1.0500", "-late 1.0400")
    for first, second in ((case("applied.sdc"), tight), (tight, case("applied.sdc"))):
        one = tmp_path / "one.sdc"
        two = tmp_path / "two.sdc"
        one.write_text(first)
        two.write_text(second)
        argv = arguments(tmp_path) + ["--applied-sdc", str(one), "--applied-sdc", str(two)]
        assert flow_report.main(argv) == 0
        assert "derate_pct = 4.0000" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
    "set_timing_derate -early -data 0.95\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95 1.05\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95 [get_cells {u1}]\nset_timing_derate -late 1.05\n",
    "set_timing_derate -cell_check -early 0.95\nset_timing_derate -cell_check -late 1.05\n",
    "current_design rowel_timing\n",
])
def test_incomplete_derate_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.derates(text)


# Router and netlist testbench

def test_route_reads_the_final_count():
    assert flow_report.route_violations(case("route.json")) == 3


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": false}',
    '{"detailedroute__route__drc_errors": null}',
    '[0]',
    '{"detailedroute__route__drc_errors": 0',
])
def test_garbled_route_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(text)


def test_netlist_counts():
    assert flow_report.sim_counts(case("tb_netlist.txt")) == \
        {"failures": 2, "edges": 52, "unknown_outputs": 1}


@pytest.mark.parametrize("old, new", [
    ("failures = 2\n", ""),
    ("edges = 52\n", ""),
    ("unknown_outputs = 1\n", ""),
    ("failures = 2", "failures = 2\nfailures = 0"),
    ("failures = 2", "failures = -2"),
    ("failures = 2", "failures=2"),
    ("failures = 2", "failures = 2 of 52"),
    ("failures = 2", "failures = x"),
])
def test_garbled_netlist_log_fails(old, new):
    with pytest.raises(FlowReportError):
        flow_report.sim_counts(case("tb_netlist.txt").replace(old, new))


# Whole reports

@pytest.mark.parametrize("key", ["slow", "fast", "sdc", "route", "netlist"])
def test_empty_file_fails(tmp_path, capsys, key):
    status, out, err = run(tmp_path, capsys, **{key: ""})
    assert status == 1
    assert out == ""
    assert "empty" in err


@pytest.mark.parametrize("flag", ["--slow", "--fast", "--applied-sdc", "--route-metrics",
                                  "--netlist-log"])
def test_missing_file_fails(tmp_path, capsys, flag):
    argv = arguments(tmp_path)
    argv[argv.index(flag) + 1] = str(tmp_path / "absent.txt")
    assert flow_report.main(argv) == 1
    assert capsys.readouterr().out == ""


# The script with stand-in tools

def script_env(tmp_path, tools, flow_home=None):
    folder = tmp_path / "tools"
    folder.mkdir(exist_ok=True)
    for name, text in tools.items():
        tool = folder / name
        tool.write_text("#!/usr/bin/env bash\n" + text)
        tool.chmod(0o755)
    env = dict(os.environ)
    env["PATH"] = f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"
    env["SIGNOFF_DIR"] = str(tmp_path / "run")
    env["PDK_ROOT"] = str(tmp_path / "pdk")
    if flow_home is None:
        flow_home = tmp_path / "flow_home"
        flow_home.mkdir(exist_ok=True)
        (flow_home / "Makefile").write_text("")
    env["FLOW_HOME"] = str(flow_home)
    return env


def run_script(env):
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


STAND_INS = {name: "exit 0\n" for name in ("make", "openroad", "yosys", "iverilog", "vvp")}


def test_script_missing_tool_fails(tmp_path):
    tools = dict(STAND_INS)
    del tools["openroad"]
    result = run_script(script_env(tmp_path, tools))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "openroad" in result.stderr


def test_script_missing_flow_fails(tmp_path):
    result = run_script(script_env(tmp_path, STAND_INS, flow_home=tmp_path / "nokit"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("status", [1, 2, 124, 137])
def test_script_flow_failure_fails(tmp_path, status):
    tools = dict(STAND_INS, make=f"exit {status}\n")
    result = run_script(script_env(tmp_path, tools))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow failed" in result.stderr


def test_script_flow_without_results_fails(tmp_path):
    result = run_script(script_env(tmp_path, STAND_INS))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "left no" in result.stderr
