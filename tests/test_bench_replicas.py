"""Bench copies of the bias generator's replicas must keep the generator's sizes."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def sizes(path):
    """W and L of each instance line, by lower-case instance name."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"^(x\w+)\s.*\bw=(\S+)\s+l=(\S+)", line, re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = (match.group(2), match.group(3))
    return found


GENERATOR = sizes("cells/rowel_bias.spice")


@pytest.mark.parametrize("path, copy, replica", [
    ("benches/pixel_pedestal.sp", "xrp", "xrp"),
    ("benches/pixel_pedestal.sp", "xrn", "xrn"),
    ("benches/pixel_pedestal.sp", "xrnc", "xrnc"),
    ("benches/pixel_pedestal.sp", "xrpc", "xrpc"),
    ("benches/bias.sp", "xtail", "xrp"),
    ("benches/bias.sp", "xsink", "xrn"),
])
def test_bench_copy_matches_the_generator(path, copy, replica):
    assert replica in GENERATOR, f"{replica} is gone from rowel_bias"
    assert sizes(path)[copy] == GENERATOR[replica]


def test_size_reader_sees_a_changed_copy(tmp_path):
    # a copy left at an old size must read differently
    changed = tmp_path / "old.sp"
    changed.write_text("xrn vbn vbn 0 0 sg13_hv_nmos w=4u l=24u\n")
    assert sizes(changed)["xrn"] != GENERATOR["xrn"]
