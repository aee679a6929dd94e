"""Tests of scripts/datasheet_plots.py on a hand-written run folder."""

import importlib.util
import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from rowel.measure import MeasurementError, nonlinearity

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path, monkeypatch):
    """The cases laid out as a signoff run folder, with doc/ in the temporary folder."""
    folder = tmp_path / "rowel"
    for corner in CORNERS:
        model = folder / "spec" / "model" / corner
        noise = folder / "spec" / "noise" / corner
        model.mkdir(parents=True)
        noise.mkdir(parents=True)
        shutil.copy(CASES / corner / "model.json", model / "model.json")
        shutil.copy(CASES / corner / "noise.txt", noise / "post.log")
    doc = tmp_path / "doc"
    doc.mkdir()
    monkeypatch.setattr(plots, "DOC", doc)
    return folder


def edit_model(run, corner, change):
    path = run / "spec" / "model" / corner / "model.json"
    table = json.loads(path.read_text())
    change(table)
    path.write_text(json.dumps(table))


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def fails(run, capsys):
    assert plots.main([str(run)]) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert list(plots.DOC.iterdir()) == []


# known answers

def test_deviation_of_a_parabola():
    # y = x^2 on 0..4 has the line 4x - 2, so the residuals are 2, -1, -2, -1, 2 over a span of 16
    current = np.arange(5) * 1e-12
    signal = 0.01 * np.arange(5) ** 2
    deviation = plots.deviation(current, signal)
    assert deviation == pytest.approx([12.5, -6.25, -12.5, -6.25, 12.5])
    assert deviation[np.argmax(np.abs(deviation))] == pytest.approx(nonlinearity(current, signal)[0])


def test_deviation_of_a_line_is_zero():
    current = np.linspace(0, 10e-12, 11)
    assert plots.deviation(current, 0.06e12 * current) == pytest.approx(np.zeros(11), abs=1e-9)


def test_values_read_back(run):
    models, noise = plots.load_run(run)
    assert noise["ss_cold"]["read_noise_e"] == 102
    assert noise["ff_hot"]["leakage_e"] == 33
    assert models["tt"]["ndr_noise_10ff_e"][16] == 10.0
    celsius, current = models["ff_hot"]["leakage"]
    assert list(celsius) == [-40.0, 27.0, 105.0]
    assert current[-1] == pytest.approx(3e-13)


def test_limits_come_from_the_limits_file():
    limits, corners = plots.read_limits()
    assert limits["read_noise"] == 120
    assert limits["leakage"] == 0.5
    assert set(plots.CORNERS) <= set(corners)


def test_plots_are_written(run, capsys):
    assert plots.main([str(run)]) == 0
    names = sorted(path.name for path in plots.DOC.iterdir())
    assert names == ["datasheet_leakage.png", "datasheet_noise.png", "datasheet_ramp.png",
                     "datasheet_transfer.png"]
    for name in names:
        path = plots.DOC / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


# inputs that must fail

def test_missing_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "DOC", tmp_path)
    fails(tmp_path / "nothing", capsys)


def test_missing_noise_log(run, capsys):
    (run / "spec" / "noise" / "ff_hot" / "post.log").unlink()
    fails(run, capsys)


def test_missing_corner(run, capsys):
    shutil.rmtree(run / "spec" / "model" / "ss_cold")
    fails(run, capsys)


def test_missing_key(run, capsys):
    edit_model(run, "tt", lambda table: table.pop("leakage"))
    fails(run, capsys)


def test_missing_sample_count(run, capsys):
    edit_model(run, "tt", lambda table: table["ndr_noise_10ff_e"].pop("16"))
    fails(run, capsys)


def test_missing_noise_term(run, capsys):
    path = run / "spec" / "noise" / "tt" / "post.log"
    path.write_text(path.read_text().replace("followers_e = 8\n", ""))
    fails(run, capsys)


def test_garbled_signal(run, capsys):
    edit_model(run, "ss_cold", lambda table: table["transfer_10ff"]["signal_v"].__setitem__(2, "0.04 V"))
    fails(run, capsys)


def test_nan_in_model(run, capsys):
    path = run / "spec" / "model" / "ff_hot" / "model.json"
    path.write_text(path.read_text().replace("3e-13", "NaN"))
    fails(run, capsys)


def test_garbled_noise_value(run, capsys):
    path = run / "spec" / "noise" / "tt" / "post.log"
    path.write_text(path.read_text().replace("detector_e = 14", "detector_e = n/a"))
    fails(run, capsys)


def test_truncated_json(run, capsys):
    path = run / "spec" / "model" / "tt" / "model.json"
    path.write_text(path.read_text()[:40])
    fails(run, capsys)


def test_mismatched_columns():
    table = {"leakage": {"celsius": [-40.0, 27.0], "current_a": [1e-14, 2e-14, 3e-14]}}
    with pytest.raises(MeasurementError):
        plots.curve(table, "leakage", "celsius", "current_a", "case")
