import math
import os
import shutil

import numpy as np
import pytest

from rowel import read_noise
from rowel.measure import MeasurementError

CASE = os.path.join(os.path.dirname(__file__), "cases", "read_noise", "noise_inputs.txt")
Q = 1.602176634e-19
K = 1.380649e-23
T = 860e-6
GAIN_HOLD = Q / 10e-15          # the case's transimpedance gives exactly this
GAIN_OUT = 0.8 * GAIN_HOLD

OTA_THERMAL = "onoise_n.xpix.xota.xm2.nsg13_hv_pmos_idid"
OTA_FLICKER = "onoise_n.xpix.xota.xmn1.nsg13_hv_nmos_flicker"
SWITCH_SHOT = "onoise_n.xpix.xr1p.nsg13_hv_pmos_ibd"
DETECTOR = "onoise_rdet_thermal"
FOLLOWER = "onoise_n.xpix.xsf.nsg13_hv_nmos_idid"


def write_raw(path, frequency, sources, total_extra=0.0, flags="real"):
    """A binary ngspice noise plot with one column per source and their totals."""
    names = ["frequency", "onoise_spectrum"]
    columns = [frequency, np.sqrt(sum(d ** 2 for d in sources.values()) + total_extra)]
    for name, density in sources.items():
        device = name.rsplit("_", 1)[0]
        if device not in names:
            names.append(device)
            columns.append(np.sqrt(sum(d ** 2 for n, d in sources.items()
                                       if n.rsplit("_", 1)[0] == device)))
        names.append(name)
        columns.append(density)
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + data)


def flat(level, frequency):
    return np.full_like(frequency, level)


def make_run(folder, integrate=None, read=None, inputs=None):
    """A run folder: the case's inputs, and flat spectra from 0 to 100 / T."""
    frequency = np.linspace(0, 100 / T, 2001)
    integrate = integrate or {OTA_THERMAL: 1e-6, OTA_FLICKER: 0.5e-6, DETECTOR: 0.2e-6, SWITCH_SHOT: 0.1e-6}
    read = read or {FOLLOWER: 0.3e-6}
    write_raw(os.path.join(folder, "integrate.raw"), frequency,
              {name: flat(level, frequency) for name, level in integrate.items()})
    write_raw(os.path.join(folder, "read.raw"), frequency,
              {name: flat(level, frequency) for name, level in read.items()})
    text = open(CASE).read()
    for name, value in (inputs or {}).items():
        lines = [line for line in text.splitlines() if not line.startswith(name + " ")]
        text = "\n".join(lines + [f"{name} = {value}"]) + "\n"
    with open(os.path.join(folder, "noise_inputs.txt"), "w") as handle:
        handle.write(text)
    return frequency


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


# CDS weighting

def test_white_noise_over_whole_periods_is_exact_on_any_grid():
    for points in (2, 7, 1000):
        frequency = np.linspace(0, 37 / T, points)
        assert read_noise.cds_variance(frequency, flat(3.0, frequency), T) == pytest.approx(2 * 3.0 * 37 / T, rel=1e-9)


def test_cds_doubles_a_wideband_sample_variance():
    frequency = np.logspace(0, 7, 351)
    psd = 1e-12 / (1 + (frequency / 1e5) ** 2)
    single = np.trapezoid(psd, frequency)
    assert read_noise.cds_variance(frequency, psd, T) == pytest.approx(2 * single, rel=0.01)


def test_integrated_white_current_grows_with_the_interval():
    # white current S_i on a capacitor C: CDS variance S_i T / (2 C^2)
    capacitance, current = 10e-15, 1e-28
    frequency = np.logspace(0, 9, 451)
    psd = current / (2 * math.pi * frequency * capacitance) ** 2
    expected = current * T / (2 * capacitance ** 2)
    assert read_noise.cds_variance(frequency, psd, T) == pytest.approx(expected, rel=0.01)
    assert read_noise.cds_variance(frequency, psd, 2 * T) == pytest.approx(2 * expected, rel=0.01)


def test_grid_must_rise():
    with pytest.raises(MeasurementError):
        read_noise.cds_variance(np.array([1.0, 3.0, 2.0]), np.ones(3), T)
    with pytest.raises(MeasurementError):
        read_noise.cds_variance(np.array([1.0, 2.0]), np.ones(3), T)


# names

@pytest.mark.parametrize("name, contributor", [
    (OTA_THERMAL, "ctia_thermal"),
    ("onoise_n.xpix.xota.xm2.nsg13_hv_pmos_igig", "ctia_thermal"),
    ("onoise_n.xbias.xrn.nsg13_hv_nmos_idid", "ctia_thermal"),
    (OTA_FLICKER, "ctia_flicker"),
    ("onoise_n.xpix.xota.xm1.nsg13_hv_pmos_ibs", "leakage_simulated"),
    (SWITCH_SHOT, "leakage_simulated"),
    (DETECTOR, "detector"),
    ("onoise_rdet", "detector"),
    ("onoise_rdetsrc_thermal", "other"),
    (FOLLOWER, "followers"),
    ("onoise_n.xcol.xfollow.nsg13_hv_pmos_flicker", "followers"),
    ("onoise_n.xpix.xsn.nsg13_hv_nmos_idid", "csh_ktc"),
    ("onoise_r.xpix.xcsh.r1_thermal", "csh_ktc"),
    ("onoise_r.xpix.xca1.r1_thermal", "other"),
    ("onoise_n.xpix.xkn.nsg13_hv_nmos_idid", "other"),
])
def test_contributor_of_each_source(name, contributor):
    assert read_noise.classify(name, "integrate") == contributor


# The extracted pixel is flat and renumbers its devices (xpix.x12 for xpix.xota.xm1).
@pytest.mark.parametrize("name, stage, contributor", [
    ("onoise_n.xpix.x12.nsg13_hv_pmos_idid", "integrate", "ctia_thermal"),
    ("onoise_n.xpix.x12.nsg13_hv_pmos_flicker", "integrate", "ctia_flicker"),
    ("onoise_n.xpix.x12.nsg13_hv_pmos_idid", "read", "followers"),
    ("onoise_n.xpix.x12.nsg13_hv_pmos_flicker", "read", "followers"),
    ("onoise_n.xpix.x12.nsg13_hv_pmos_ibd", "integrate", "leakage_simulated"),
    ("onoise_n.xpix.x12.nsg13_hv_pmos_ibd", "read", "leakage_simulated"),
    ("onoise_n.xcol.xfollow.nsg13_hv_pmos_idid", "integrate", "followers"),
    ("onoise_n.xbias.xrn.nsg13_hv_nmos_idid", "read", "ctia_thermal"),
    ("onoise_n.xpix.xkn.nsg13_hv_nmos_idid", "read", "other"),
    ("onoise_n.x12.nsg13_hv_pmos_idid", "integrate", "other"),
])
def test_extracted_pixel_devices_go_by_stage(name, stage, contributor):
    assert read_noise.classify(name, stage) == contributor


def test_unknown_stage_fails():
    with pytest.raises(MeasurementError):
        read_noise.classify(OTA_THERMAL, "hold")


def test_device_totals_and_sum_are_left_out():
    names = ["frequency", "onoise_spectrum", "onoise_rdet", "onoise_rdet_thermal", "onoise_rdet_1overf",
             "onoise_n.xpix.xsf.nsg13_hv_nmos", "onoise_n.xpix.xsf.nsg13_hv_nmos_idid"]
    assert [names[i] for i in read_noise.source_columns(names)] == [
        "onoise_rdet_thermal", "onoise_rdet_1overf", "onoise_n.xpix.xsf.nsg13_hv_nmos_idid"]


# raw files

def test_raw_round_trip(tmp_path):
    frequency = make_run(tmp_path)
    names, values = read_noise.read_raw(tmp_path / "integrate.raw")
    assert names[:2] == ["frequency", "onoise_spectrum"]
    assert values.shape == (frequency.size, len(names))
    assert values[5, names.index(OTA_THERMAL)] == 1e-6


def test_truncated_raw_fails(tmp_path):
    make_run(tmp_path)
    data = (tmp_path / "integrate.raw").read_bytes()
    (tmp_path / "integrate.raw").write_bytes(data[:-8])
    with pytest.raises(MeasurementError):
        read_noise.read_raw(tmp_path / "integrate.raw")


def test_complex_or_missing_raw_fails(tmp_path):
    frequency = np.linspace(0, 1, 3)
    write_raw(tmp_path / "complex.raw", frequency, {OTA_THERMAL: flat(1.0, frequency)}, flags="complex")
    with pytest.raises(MeasurementError):
        read_noise.read_raw(tmp_path / "complex.raw")
    with pytest.raises(MeasurementError):
        read_noise.read_raw(tmp_path / "absent.raw")


def test_sources_that_miss_the_total_fail(tmp_path):
    frequency = make_run(tmp_path)
    write_raw(tmp_path / "integrate.raw", frequency, {OTA_THERMAL: flat(1e-6, frequency)}, total_extra=1e-13)
    with pytest.raises(MeasurementError):
        read_noise.report(tmp_path)


def test_negative_source_fails(tmp_path):
    frequency = make_run(tmp_path)
    write_raw(tmp_path / "integrate.raw", frequency,
              {OTA_THERMAL: flat(1e-6, frequency), "onoise_n.xpix.xsn.nsg13_hv_nmos_idid": flat(-1e-7, frequency)})
    with pytest.raises(MeasurementError):
        read_noise.report(tmp_path)


# the budget

def test_known_budget(tmp_path):
    make_run(tmp_path)
    result = figures(read_noise.report(tmp_path))
    band = 100 / T

    def electrons(level, gain):
        return math.sqrt(2 * level ** 2 * band) / gain

    assert result["ctia_thermal_e"] == pytest.approx(electrons(1e-6, GAIN_HOLD), rel=2e-3)
    assert result["ctia_flicker_e"] == pytest.approx(electrons(0.5e-6, GAIN_HOLD), rel=2e-3)
    assert result["detector_e"] == pytest.approx(electrons(0.2e-6, GAIN_HOLD), rel=2e-3)
    assert result["followers_e"] == pytest.approx(electrons(0.3e-6, GAIN_OUT), rel=2e-3)
    assert result["gain_hold_uv_per_e"] == pytest.approx(16.02177, rel=2e-3)
    assert result["gain_out_uv_per_e"] == pytest.approx(0.8 * 16.02177, rel=2e-3)

    # 0.2 pA over 860 us is 1073.6 electrons, so 32.8 e- rms
    assert result["leakage_input_e"] == pytest.approx(32.77, rel=1e-3)
    assert result["leakage_e"] == pytest.approx(32.77, rel=1e-3)
    counted = ["ctia_thermal_e", "ctia_flicker_e", "detector_e", "followers_e", "leakage_e", "csh_ktc_e", "other_e"]
    assert result["read_noise_e"] == pytest.approx(math.sqrt(sum(result[n] ** 2 for n in counted)), rel=1e-3)


def test_hand_figure_matches_the_budget_at_105_c(tmp_path):
    # 2 kT / (beta C_L) with beta = 10 / 555 and C_L = 800 fF, two samples, at q / 10 fF
    make_run(tmp_path)
    result = figures(read_noise.report(tmp_path))
    assert result["ctia_hand_e"] == pytest.approx(75.1, rel=0.005)
    cold = tmp_path / "cold"
    cold.mkdir()
    make_run(cold, inputs={"temperature_c": -40})
    assert figures(read_noise.report(cold))["ctia_hand_e"] == pytest.approx(75.1 * math.sqrt(233.15 / 378.15), rel=0.005)


def test_excess_factor_from_thermal_against_hand(tmp_path):
    # F = 2 (thermal / hand)^2, with the known thermal level of make_run
    make_run(tmp_path)
    result = figures(read_noise.report(tmp_path))
    expected = 2 * (result["ctia_thermal_e"] / result["ctia_hand_e"]) ** 2
    assert result["ctia_excess_factor"] == pytest.approx(expected, rel=1e-3)
    hot = tmp_path / "hot"
    hot.mkdir()
    make_run(hot, inputs={"temperature_c": 105 + 378.15})
    assert figures(read_noise.report(hot))["ctia_excess_factor"] == pytest.approx(expected / 2, rel=1e-3)


def test_detector_shunt_from_its_spectrum(tmp_path):
    # 1.5 Tohm at 105 C on 10 fF over 860 us: 15.3 e-
    frequency = np.logspace(0, 9, 451)
    current = 4 * K * 378.15 / 1.5e12
    density = np.sqrt(current) / (2 * math.pi * frequency * 10e-15)
    make_run(tmp_path)
    write_raw(tmp_path / "integrate.raw", frequency, {DETECTOR: density})
    write_raw(tmp_path / "read.raw", frequency, {FOLLOWER: np.full_like(frequency, 1e-12)})
    assert figures(read_noise.report(tmp_path))["detector_e"] == pytest.approx(15.3, rel=0.01)


@pytest.mark.parametrize("simulated_level, larger", [(0.1e-6, "leakage_input_e"), (20e-6, "leakage_simulated_e")])
def test_leakage_takes_the_larger_either_way(tmp_path, simulated_level, larger):
    make_run(tmp_path, integrate={OTA_THERMAL: 1e-6, SWITCH_SHOT: simulated_level})
    result = figures(read_noise.report(tmp_path))
    assert result["leakage_e"] == result[larger]
    assert result["leakage_input_e"] != result["leakage_simulated_e"]


@pytest.mark.parametrize("name, value, void", [
    ("ctia_op_integrate_v", 1.47, True),
    ("ctia_op_integrate_v", 1.43, True),
    ("ctia_op_read_v", 1.47, True),
    ("ctia_op_read_v", 1.43, True),
    ("ctia_op_integrate_v", 1.455, False),
    ("ctia_op_read_v", 1.445, False),
])
def test_operating_point_off_voids_the_figure(tmp_path, name, value, void):
    make_run(tmp_path, inputs={name: value})
    lines = read_noise.report(tmp_path)
    assert ("read_noise_e" in figures(lines)) is not void
    if void:
        assert any("void" in line for line in lines)


def test_missing_or_garbled_input_fails(tmp_path):
    make_run(tmp_path)
    text = (tmp_path / "noise_inputs.txt").read_text()
    (tmp_path / "noise_inputs.txt").write_text(text.replace("zt_out_ohm", "zt_out"))
    with pytest.raises(MeasurementError):
        read_noise.report(tmp_path)
    (tmp_path / "noise_inputs.txt").write_text(text.replace("1.0000000000e+02", "abc"))
    with pytest.raises(MeasurementError):
        read_noise.report(tmp_path)


def test_main_prints_figures_or_fails(tmp_path, capsys):
    make_run(tmp_path)
    assert read_noise.main([str(tmp_path)]) == 0
    assert "read_noise_e = " in capsys.readouterr().out
    shutil.rmtree(tmp_path)
    assert read_noise.main([str(tmp_path)]) != 0
