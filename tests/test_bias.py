import os
import re

import pytest

from rowel import bias
from rowel.measure import MeasurementError

CASE = os.path.join(os.path.dirname(__file__), "cases", "bias", "bias_output.txt")


def case_text(**changes):
    """The case log with some figures given new values."""
    text = open(CASE).read()
    for name, value in changes.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    return text


def test_known_errors_and_line_changes():
    result = bias.figures(case_text())
    assert result["error_x1_pct"] == pytest.approx(3.0)
    assert result["error_x1_signed_pct"] == pytest.approx(3.0)
    assert result["error_x2_pct"] == pytest.approx(2.0)
    assert result["error_x2_signed_pct"] == pytest.approx(-2.0)
    assert result["error_x4_pct"] == pytest.approx(1.0)
    assert result["error_worst_pct"] == pytest.approx(3.0)
    assert result["line_column_x1_pct"] == pytest.approx(1.2)
    assert result["line_tail_x2_pct"] == pytest.approx(0.5)
    assert result["line_buffer_x4_pct"] == pytest.approx(-0.5)
    assert result["line_sink_x1_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["line_worst_pct"] == pytest.approx(1.2)


def test_code_scales_the_nominal():
    # 4 uA of tail at x4 is on nominal, the same current at x2 is 100 % high
    result = bias.figures(case_text(tail_ua_x2=4.0))
    assert result["error_x2_pct"] == pytest.approx(100.0)
    assert result["error_x4_signed_pct"] == pytest.approx(1.0)


def test_worst_load_in_either_order():
    first = bias.figures(case_text(tail_ua_x1=1.01, sink_ua_x1=0.96))
    second = bias.figures(case_text(tail_ua_x1=0.96, sink_ua_x1=1.01))
    assert first["error_x1_signed_pct"] == pytest.approx(-4.0)
    assert second["error_x1_signed_pct"] == pytest.approx(-4.0)


def test_worst_code_in_either_order():
    low_first = bias.figures(case_text(sink_ua_x1=1.01, column_ua_x2=3.8))
    high_first = bias.figures(case_text(sink_ua_x1=1.05, column_ua_x2=3.98))
    assert low_first["error_worst_pct"] == pytest.approx(5.0)
    assert high_first["error_worst_pct"] == pytest.approx(5.0)


def test_worst_line_change_in_either_order():
    falling = bias.figures(case_text(buffer_3v6_ua_x4=15.6))
    assert falling["line_worst_signed_pct"] == pytest.approx(-2.5)
    rising = bias.figures(case_text(buffer_3v6_ua_x4=16.0, tail_3v6_ua_x2=2.05, column_3v6_ua_x1=1.99))
    assert rising["line_worst_signed_pct"] == pytest.approx(2.5)
    assert rising["line_column_x1_pct"] == pytest.approx(-0.5)


def test_line_change_is_taken_from_3v0():
    # swapping the two supplies turns a rise into a fall
    result = bias.figures(case_text(column_3v0_ua_x1=2.024, column_3v6_ua_x1=2.0))
    assert result["line_column_x1_pct"] == pytest.approx(100.0 * (2.0 / 2.024 - 1.0))


def test_missing_figure_fails():
    text = re.sub(r"^buffer_3v6_ua_x2 = .*\n", "", case_text(), flags=re.M)
    with pytest.raises(MeasurementError):
        bias.figures(text)


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        bias.figures(case_text(sink_ua_x4="4.0e-6.1"))


def test_zero_current_at_3v0_fails():
    with pytest.raises(MeasurementError):
        bias.figures(case_text(tail_3v0_ua_x1=0))


def test_main_fails_on_missing_file(tmp_path):
    assert bias.main([str(tmp_path / "none.log")]) == 1


def test_main_prints_figures(capsys):
    assert bias.main([CASE]) == 0
    out = capsys.readouterr().out
    assert "error_x1_pct = 3\n" in out
    assert "line_worst_pct = 1.2\n" in out
