import numpy as np
import pytest

from rowel import settle
from rowel.measure import MeasurementError


def record(tau_rise=0.3e-6, tau_fall=0.5e-6, full=2.0, dark=1.4, vdd=3.3):
    """A row change at 10 us (dark to full) and 20 us (full to dark), with known time constants."""
    time = np.linspace(0, 30e-6, 30001)
    sel2 = np.where((time > 10e-6) & (time < 20e-6), vdd, 0.0)
    sel1 = vdd - sel2
    out = np.full_like(time, dark)
    rising = (time >= 10e-6) & (time < 20e-6)
    out[rising] = full - (full - dark) * np.exp(-(time[rising] - 10e-6) / tau_rise)
    falling = time >= 20e-6
    start = out[rising][-1]
    out[falling] = dark + (start - dark) * np.exp(-(time[falling] - 20e-6) / tau_fall)
    return np.column_stack([time, out, sel1, sel2])


def test_known_settling_times():
    result = settle.figures(record())
    swing = 0.6
    assert result["settle_to_full_us"] == pytest.approx(0.3 * np.log(swing / 2e-3), rel=0.01)
    assert result["settle_to_dark_us"] == pytest.approx(0.5 * np.log(swing / 2e-3), rel=0.01)
    assert result["settle_us"] == pytest.approx(result["settle_to_dark_us"])


def test_worst_direction_either_way():
    slow_rise = settle.figures(record(tau_rise=0.5e-6, tau_fall=0.3e-6))
    assert slow_rise["settle_us"] == pytest.approx(slow_rise["settle_to_full_us"])
    assert slow_rise["settle_to_full_us"] > slow_rise["settle_to_dark_us"]


def test_rows_out_of_order_fail():
    table = record()
    table[:, [2, 3]] = table[:, [3, 2]]
    with pytest.raises(MeasurementError):
        settle.figures(table)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        settle.figures(record()[:, :3])


def test_unsettled_output_fails():
    table = record(tau_fall=20e-6)
    with pytest.raises(MeasurementError):
        settle.figures(table)


def test_main_fails_on_missing_file(tmp_path):
    assert settle.main([str(tmp_path / "none.txt")]) == 1


def test_main_reads_ngspice_table(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    np.savetxt(path, record(), header="time v(out) v(sel1) v(sel2)", comments="")
    assert settle.main([str(path)]) == 0
    assert "settle_us = " in capsys.readouterr().out


def test_rows_without_their_levels_fail():
    # both rows stuck 0.8 mV apart, as after an operating point that dropped its .ic
    with pytest.raises(MeasurementError):
        settle.figures(record(full=1.4008, dark=1.4))
    with pytest.raises(MeasurementError):
        settle.figures(record(full=1.4, dark=1.6))
    assert settle.figures(record(full=1.4, dark=2.0))["settle_us"] > 0
