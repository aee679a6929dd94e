import pytest

from rowel.measure import MeasurementError
from rowel.soa import instance_group, main, rst_table, summarise

LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
Initial Transient Solution
OSDI(debug) n.xchan.xshift_sh.xup1.nsg13_hv_pmos: PSP103VA: Vgs=-3.4 has exceeded Vgs_max=3
OSDI(debug) n.xchan.xshift_sh.xup1.nsg13_hv_pmos: PSP103VA: Vgs=-3.6 has exceeded Vgs_max=3
OSDI(debug) n.xpix1.xsf.nsg13_hv_nmos: PSP103VA: Vdb=2.1 has exceeded Vdb_max=1.6
OSDI(debug) n.xpix6.xsf.nsg13_hv_nmos: PSP103VA: Vdb=2.5 has exceeded Vdb_max=1.6
OSDI(debug) n.xchan.xshift_sh.xup1.nsg13_hv_pmos: PSP103VA: Vgs=3.1 has exceeded Vgs_max=3
row6_v              =  2.012e+00
"""


def rows_of(text, mark="row6_v"):
    return {(path, quantity): (value, limit)
            for path, _, quantity, value, limit in summarise(text.splitlines(), mark)}


def test_worst_magnitude_and_limit():
    rows = rows_of(LOG)
    assert rows[("xchan.xshift_*.xup1", "Vgs")] == (pytest.approx(3.6), 3.0)
    assert rows[("xpix*.xsf", "Vdb")] == (pytest.approx(2.5), 1.6)
    assert len(rows) == 2


def test_worst_either_order():
    lines = LOG.splitlines()
    reordered = "\n".join(lines[:2] + lines[6:1:-1] + [lines[7]])
    assert rows_of(reordered) == rows_of(LOG)


def test_gate_over_rating_flagged_only_for_gate_quantities():
    table = "\n".join(rst_table(summarise(LOG.splitlines(), "row6_v")))
    assert "xchan.xshift_*.xup1\n     - sg13_hv_pmos\n     - 3.60\n     - \n     - \n     - yes" in table
    assert "xpix*.xsf\n     - sg13_hv_nmos\n     - \n     - \n     - 2.50\n     - \n" in table + "\n"


def test_pixel_numbers_fold():
    assert instance_group("xpix12.xota.xm1") == "xpix*.xota.xm1"
    assert instance_group("xchan.xpix1") == "xchan.xpix1"
    assert instance_group("xchan.xshift_rst.xup1") == "xchan.xshift_*.xup1"


def test_garbled_line_fails():
    with pytest.raises(MeasurementError):
        summarise(["OSDI(debug) n.xa.nsg13_hv_nmos: PSP103VA: Vgs=abc has exceeded Vgs_max=3",
                   "row6_v = 1"], "row6_v")
    with pytest.raises(MeasurementError):
        summarise(["OSDI(debug) something else", "row6_v = 1"], "row6_v")


def test_operating_point_tries_left_out():
    before = "OSDI(debug) n.xpix1.xsf.nsg13_hv_nmos: PSP103VA: Vdb=7624.3 has exceeded Vdb_max=1.6\n"
    rows = rows_of(before + LOG)
    assert rows[("xpix*.xsf", "Vdb")] == (pytest.approx(2.5), 1.6)
    with pytest.raises(MeasurementError):
        summarise((before + "row6_v = 1").splitlines(), "row6_v")


def test_unfinished_or_switch_off_fails():
    with pytest.raises(MeasurementError):
        summarise(LOG.splitlines()[:-1], "row6_v")
    with pytest.raises(MeasurementError):
        summarise(["Initial Transient Solution", "row6_v = 1"], "row6_v")


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "none.log"), "row6_v"]) == 1
    assert main([]) == 2


def test_gate_group_takes_worst_quantity_either_order():
    first = "OSDI(debug) n.xpix1.xsel.nsg13_hv_nmos: PSP103VA: Vgs=3.2 has exceeded Vgs_max=3"
    second = "OSDI(debug) n.xpix1.xsel.nsg13_hv_nmos: PSP103VA: Vgd=3.5 has exceeded Vgd_max=3"
    for lines in ([first, second], [second, first]):
        rows = summarise(["Initial Transient Solution"] + lines + ["row6_v = 1"], "row6_v")
        table = "\n".join(rst_table(rows))
        assert "xpix*.xsel\n     - sg13_hv_nmos\n     - 3.50\n" in table
