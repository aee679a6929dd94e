import numpy as np
import pytest

from rowel import bias, frame
from rowel.measure import (MeasurementError, nonlinearity, read_figures,
                           settling_time, worst_magnitude)


# parsing

def test_read_figures_takes_last_value():
    text = "row1_v = 1.0\nnoise\nrow1_v                =  1.250000e+00\nrow2_v = -2e-3\n"
    assert read_figures(text, ["row1_v", "row2_v"]) == {"row1_v": 1.25, "row2_v": -0.002}


@pytest.mark.parametrize("text", ["", "row1_v = \n", "row1_v = abc\n", "row1_v = nan\n", "row1 = 1\n"])
def test_read_figures_refuses_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        read_figures(text, ["row1_v"])


# linearity

def test_straight_line_has_no_nonlinearity():
    least_squares, end_point = nonlinearity([0, 2, 4, 6, 8, 10], [1.0, 1.1, 1.2, 1.3, 1.4, 1.5])
    assert abs(least_squares) < 1e-9 and abs(end_point) < 1e-9


def test_bow_known_answer():
    # y = x + 0.01 x (10 - x) over 0..10: the end-point line is y = x, the bow peaks at 0.25 in the middle
    x = np.array([0, 2, 4, 6, 8, 10], dtype=float)
    y = x + 0.01 * x * (10 - x)
    least_squares, end_point = nonlinearity(x, y)
    assert end_point == pytest.approx(100 * 0.24 / 10)
    # least-squares residual of the bow: worst at the ends, below the line
    residual = y - np.polyval(np.polyfit(x, y, 1), x)
    assert least_squares == pytest.approx(100 * residual[np.argmax(abs(residual))] / 10)
    assert least_squares < 0 < end_point
    assert abs(least_squares) < end_point


def test_nonlinearity_scales_with_full_scale_not_offset():
    x = [0, 2, 4, 6, 8, 10]
    y = [0, 2.1, 4, 6, 8, 10]
    a = nonlinearity(x, y)
    b = nonlinearity(x, [2 * v + 5 for v in y])
    assert a == pytest.approx(b)


def test_falling_output_keeps_sign_of_deviation():
    x = [0, 2, 4, 6, 8, 10]
    rising = nonlinearity(x, [0, 2.1, 4, 6, 8, 10])
    falling = nonlinearity(x, [0, -2.1, -4, -6, -8, -10])
    assert rising == pytest.approx(falling)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 2, 1], [0, 1, 2]), ([0, 1, 2], [1, 1, 1]), ([0, 1, 2], [0, 1])])
def test_nonlinearity_refuses_bad_input(x, y):
    with pytest.raises(MeasurementError):
        nonlinearity(x, y)


# worst case

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0), ([2.0, -1.0, 3.0], 3.0), ([3.0, -1.0, 2.0], 3.0)])
def test_worst_magnitude_either_order(values, expected):
    assert worst_magnitude(values) == expected


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst_magnitude([])


# settling

def test_settling_of_exponential_known_answer():
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.5e-6
    v = 1.0 - np.exp(-(t - 1e-6) / tau)
    v[t < 1e-6] = 0.0
    # last entry into 2 mV of 1 V: tau ln(1 / 2e-3) after the start
    expected = tau * np.log(1 / 2e-3)
    assert settling_time(t, v, 1e-6, 2e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_falling_step_same_as_rising():
    t = np.linspace(0, 10e-6, 20001)
    v = np.exp(-t / 0.3e-6)
    assert settling_time(t, v, 0.0, 2e-3) == pytest.approx(0.3e-6 * np.log(1 / 2e-3), rel=1e-3)


def test_settling_not_settled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(t, np.sin(2e7 * t), 0.0, 1e-3)


def test_settling_start_outside_fails():
    with pytest.raises(MeasurementError):
        settling_time([0, 1, 2], [0, 1, 1], 5, 0.1)


# frame figures

def rows(values):
    return "".join(f"row{i}_v = {v}\n" for i, v in enumerate(values, 1))


def test_frame_signal_and_linearity():
    result = frame.figures(rows([0.5, 0.62, 0.74, 0.86, 0.98, 1.1]))
    assert result["signal_v"] == pytest.approx(0.6)
    assert result["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)


def test_frame_swapped_rows_show_up():
    straight = frame.figures(rows([0.5, 0.62, 0.74, 0.86, 0.98, 1.1]))
    swapped = frame.figures(rows([0.5, 0.74, 0.62, 0.86, 0.98, 1.1]))
    assert swapped["nonlinearity_pct"] > 5 and straight["nonlinearity_pct"] < 1e-6


def test_frame_missing_row_fails():
    with pytest.raises(MeasurementError):
        frame.figures(rows([0.5, 0.62, 0.74, 0.86, 0.98]))


def test_frame_main_fails_on_missing_log(tmp_path):
    assert frame.main([str(tmp_path / "none.log")]) == 1


# bias figures

def bias_log(scale):
    loads = {"tail": 1.0, "sink": 1.0, "column": 2.0, "buffer": 4.0}
    text = "".join(f"{load}_ua_x{code} = {nominal * code * scale.get((load, code), 1.0)}\n"
                   for code in (1, 2, 4) for load, nominal in loads.items())
    return text + "".join(f"{load}_{supply}_ua_x{code} = {nominal * code}\n"
                          for code in (1, 2, 4) for load, nominal in loads.items()
                          for supply in ("3v0", "3v6"))


def test_bias_known_errors():
    result = bias.figures(bias_log({("column", 2): 1.03, ("tail", 2): 0.98, ("buffer", 4): 0.96}))
    assert result["error_x1_pct"] == pytest.approx(0, abs=1e-9)
    assert result["error_x2_pct"] == pytest.approx(3.0)
    assert result["error_x2_signed_pct"] == pytest.approx(3.0)
    assert result["error_x4_signed_pct"] == pytest.approx(-4.0)
    assert result["error_worst_pct"] == pytest.approx(4.0)


def test_bias_halved_current_is_fifty_percent():
    assert bias.figures(bias_log({("sink", 1): 0.5}))["error_x1_pct"] == pytest.approx(50.0)


def test_bias_missing_code_fails():
    text = "".join(line + "\n" for line in bias_log({}).splitlines() if "_x4" not in line)
    with pytest.raises(MeasurementError):
        bias.figures(text)
