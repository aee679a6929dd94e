"""Tests of scripts/logic_bench.sh with stand-in iverilog and vvp."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.sh"

GOOD_LOG = """hold window 760.000 us has room for 380 rows of 2.0 us, 256 needed
pass: frame 0 SH rise at INT rise + 3980.000 ns, reference 3980.000 ns
failures = 3
edges = 41
unknown_outputs = 2
"""

# The stand-in iverilog writes its -o file, and the stand-in vvp prints the
# log held in FAKE_VVP_LOG and exits with FAKE_VVP_STATUS.
FAKE_IVERILOG = """#!/usr/bin/env bash
[[ -n "${FAKE_IVERILOG_STATUS:-}" ]] && exit "$FAKE_IVERILOG_STATUS"
while [[ $# -gt 0 ]]; do
  if [[ "$1" == "-o" ]]; then touch "$2"; fi
  shift
done
"""

FAKE_VVP = """#!/usr/bin/env bash
cat "$FAKE_VVP_LOG"
exit "${FAKE_VVP_STATUS:-0}"
"""


def run_bench(tmp_path, log, vvp_status=0, iverilog_status=None, signoff_dir=True):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        tool = tools / name
        tool.write_text(text)
        tool.chmod(0o755)
    log_file = tmp_path / "vvp_output.txt"
    log_file.write_text(log)

    env = dict(os.environ)
    env["PATH"] = f"{tools}{os.pathsep}{env['PATH']}"
    env["FAKE_VVP_LOG"] = str(log_file)
    env["FAKE_VVP_STATUS"] = str(vvp_status)
    env.pop("FAKE_IVERILOG_STATUS", None)
    if iverilog_status is not None:
        env["FAKE_IVERILOG_STATUS"] = str(iverilog_status)
    env.pop("SIGNOFF_DIR", None)
    env["TMPDIR"] = str(tmp_path)
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(tmp_path / "run")

    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_counts_are_passed_through(tmp_path):
    result = run_bench(tmp_path, GOOD_LOG)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "edges = 41", "unknown_outputs = 2"]
    assert (tmp_path / "run" / "tb_rowel_timing.log").read_text() == GOOD_LOG


def test_counts_in_another_order(tmp_path):
    log = "unknown_outputs = 7\nedges = 20\nfailures = 0\n"
    result = run_bench(tmp_path, log)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "edges = 20", "unknown_outputs = 7"]


def test_without_signoff_dir(tmp_path):
    result = run_bench(tmp_path, GOOD_LOG, signoff_dir=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "edges = 41", "unknown_outputs = 2"]


@pytest.mark.parametrize("missing", ["failures", "edges", "unknown_outputs"])
def test_missing_count_fails(tmp_path, missing):
    log = "".join(line + "\n" for line in GOOD_LOG.splitlines()
                  if not line.startswith(missing + " ="))
    result = run_bench(tmp_path, log)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("garbled", [
    "failures = 3x",
    "failures = ",
    "failures = -3",
    "failures = 2.5",
    "failures=3",
    "failures = 3 of 41",
    "failures = x",
])
def test_garbled_count_fails(tmp_path, garbled):
    log = GOOD_LOG.replace("failures = 3", garbled)
    result = run_bench(tmp_path, log)
    assert result.returncode != 0
    assert result.stdout == ""


def test_repeated_count_fails(tmp_path):
    result = run_bench(tmp_path, GOOD_LOG + "edges = 41\n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_log_fails(tmp_path):
    result = run_bench(tmp_path, "")
    assert result.returncode != 0
    assert result.stdout == ""


def test_simulation_failure_fails(tmp_path):
    result = run_bench(tmp_path, GOOD_LOG, vvp_status=1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_compile_failure_fails(tmp_path):
    result = run_bench(tmp_path, GOOD_LOG, iverilog_status=2)
    assert result.returncode != 0
    assert result.stdout == ""
