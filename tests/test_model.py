import os

import numpy as np
import pytest

from rowel import model, model_bench
from rowel.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
LEVELS = np.linspace(0.0, 1.0, 11)


def flat_ctia(cint=10e-15, cin=500e-15, gain=1e4):
    ones = np.ones_like(LEVELS)
    return model.Ctia(LEVELS, cint * ones, cin * ones, gain * ones)


def linear_channel(slope=0.8, leakage=0.0):
    hold = np.linspace(1.35, 2.55, 49)
    chain = model.Chain(hold, 0.5 + slope * hold)
    law = model.Leakage(np.array([-40.0, 105.0]), np.array([leakage, leakage]))
    ranges = {5: flat_ctia(cint=5e-15), 10: flat_ctia()}
    return model.Channel(ranges, chain, law, 27.0, 1.65e-12)


def test_ctia_output_known_answer():
    ctia = flat_ctia()
    charge = 5e-12 * 800e-6
    assert ctia.output(charge) == pytest.approx(charge / (10e-15 + 500e-15 / 1e4), rel=1e-9)


def test_ctia_low_gain_costs_signal():
    assert flat_ctia(gain=40).output(4e-15) < 0.5 * flat_ctia().output(4e-15)


def test_conversion_gain_known_answer():
    channel = linear_channel()
    expected = 0.8 * model.ELECTRON_CHARGE / (5e-15 + 500e-15 / 1e4)
    assert channel.conversion_gain(5) == pytest.approx(expected, rel=1e-6)
    assert channel.conversion_gain(10) == pytest.approx(expected / 2, rel=1e-2)


def test_leakage_cancels_in_the_signal():
    assert linear_channel(leakage=0.3e-12).signal(5e-12, 10) == pytest.approx(linear_channel().signal(5e-12, 10))


def test_linear_channel_has_no_nonlinearity():
    assert abs(linear_channel().nonlinearity(10)) < 1e-6


def test_curved_chain_shows_nonlinearity():
    channel = linear_channel()
    hold = channel.chain.hold
    channel.chain = model.Chain(hold, 0.8 * hold - 0.1 * (hold - 1.45) ** 2)
    assert abs(channel.nonlinearity(10)) > 0.5


def test_ndr_recovers_the_current():
    estimate = linear_channel().ndr_current(1e-12, 10, frames=8, trials=200, seed=3)
    assert np.mean(estimate) == pytest.approx(1e-12, rel=0.02)


def test_ndr_noise_falls_with_more_samples():
    channel = linear_channel()
    assert channel.ndr_noise(10, 16, trials=400) < channel.ndr_noise(10, 2, trials=400)


def test_noise_terms_known_answer():
    terms = linear_channel(leakage=0.2e-12).noise_terms(10)
    assert terms["detector"] == pytest.approx(14.0, rel=0.05)
    assert terms["leakage_shot"] == pytest.approx(np.sqrt(0.2e-12 * 860e-6 / model.ELECTRON_CHARGE))


@pytest.mark.parametrize("field, value", [("cint", -1e-15), ("gain", np.nan)])
def test_garbled_ctia_fails(field, value):
    values = {"cint": np.full(11, 10e-15), "cin": np.full(11, 5e-13), "gain": np.full(11, 1e4)}
    values[field] = values[field].copy()
    values[field][4] = value
    with pytest.raises(MeasurementError):
        model.Ctia(LEVELS, values["cint"], values["cin"], values["gain"])


def test_charge_beyond_range_fails():
    with pytest.raises(MeasurementError):
        flat_ctia().output(20e-15)


def test_falling_chain_fails():
    with pytest.raises(MeasurementError):
        model.Chain(np.array([1.0, 1.1, 1.2]), np.array([0.5, 0.6, 0.55]))


def test_unknown_range_fails():
    with pytest.raises(MeasurementError):
        linear_channel().conversion_gain(7)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_ctia_points_from_a_log():
    ranges = model_bench.ctia_ranges(model_bench.points(read("ctia_points.txt"), "ctia_point", 10))
    assert ranges[10].cint[0] == pytest.approx(11.06e-15, rel=1e-3)
    assert ranges[5].cint[0] == pytest.approx(5.56e-15, rel=1e-3)
    assert 20 * np.log10(ranges[10].gain[0]) == pytest.approx(100.9, abs=0.2)
    assert ranges[10].cin[0] == pytest.approx(591.9e-15, rel=1e-3)


def test_hold_load_from_a_log():
    table = model_bench.points(read("ctia_points.txt"), "ctia_point", 10)
    assert model_bench.hold_load(table) == pytest.approx(1.747e-12, rel=1e-3)


def test_worst_gain_either_order():
    table = model_bench.points(read("ctia_points.txt"), "ctia_point", 10)
    ranges = model_bench.ctia_ranges(table)
    low, high = ranges[5].gain.min(), ranges[10].gain.min()
    assert model_bench.worst_gain_db(ranges) == pytest.approx(20 * np.log10(min(low, high)))
    ranges[5].gain = ranges[5].gain * 0.5
    assert model_bench.worst_gain_db(ranges) == pytest.approx(20 * np.log10(ranges[5].gain.min()))
    ranges[10].gain = ranges[10].gain * 0.1
    assert model_bench.worst_gain_db(ranges) == pytest.approx(20 * np.log10(ranges[10].gain.min()))


def test_chain_from_a_table():
    chain = model_bench.chain_table(os.path.join(CASES, "chain.txt"))
    assert chain.gain(1.85) == pytest.approx(0.82, abs=0.01)


@pytest.mark.parametrize("text", ["", "ctia_point 0 0 1 2\n", "ctia_point 0 0 1 2 3 4 5 6 7 x\n",
                                  "ctia_point 0 0 1 2 3 4 5 6 7 nan\n"])
def test_garbled_points_fail(text):
    with pytest.raises(MeasurementError):
        model_bench.points(text, "ctia_point", 10)


def test_missing_chain_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.chain_table(str(tmp_path / "chain.txt"))


def test_figures_known_answer():
    channel = linear_channel()
    electrons = 5e-12 * 800e-6 / model.ELECTRON_CHARGE
    signal = channel.conversion_gain(5) * electrons
    ctia = channel.ctia(5).output(5e-12 * 800e-6)
    measured = {"signal_v": signal / 1.02, "ctia_lit_v": 1.45 + ctia, "ctia_dark_v": 1.45}
    result = model_bench.figures(channel, measured)
    assert result["gain_error_signed_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(2.0, rel=1e-6)
    measured["signal_v"] = signal * 2
    assert model_bench.figures(channel, measured)["gain_error_signed_pct"] == pytest.approx(-50.0)


def test_no_reference_signal_fails():
    with pytest.raises(MeasurementError):
        model_bench.figures(linear_channel(), {"signal_v": -0.1, "ctia_lit_v": 2.0, "ctia_dark_v": 1.45})
