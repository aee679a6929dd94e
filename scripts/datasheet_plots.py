#!/usr/bin/env python3
"""Generates the datasheet plots doc/datasheet_*.png from a finished signoff run folder."""

import io
import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from rowel.measure import MeasurementError, nonlinearity, read_figures  # noqa: E402
from rowel.model import INTEGRATION_S  # noqa: E402
from rowel.ramp import ratio_theory  # noqa: E402
from provenance import commit_label  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
LIMITS = ROOT / "signoff" / "rowel.limits.toml"
DOC = ROOT / "doc"

NOISE_TERMS = ["ctia_thermal_e", "ctia_flicker_e", "followers_e", "detector_e",
               "leakage_e", "csh_ktc_e", "other_e", "read_noise_e"]
NOISE_LABELS = ["CTIA\nthermal", "CTIA\nflicker", "followers", "detector",
                "leakage", "Csh kT/C", "other", "total"]
RAMP_SAMPLES = [2, 4, 8, 16, 32]

SIZE = (6.4, 4.0)
DPI = 100


# reading and checks

def numbers(values, where):
    """A list from a JSON file as finite floats."""
    if not isinstance(values, list) or not values:
        raise MeasurementError(f"{where} is not a list of numbers")
    try:
        array = np.array([float(value) for value in values])
    except (TypeError, ValueError):
        raise MeasurementError(f"{where} holds a value that is not a number") from None
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{where} holds a value that is not finite")
    return array


def number(value, where):
    if isinstance(value, bool):
        raise MeasurementError(f"{where} = {value} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{where} = {value} is not finite")
    return result


def entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise MeasurementError(f"{where} has no {key}")
    return table[key]


def curve(table, key, x_name, y_name, where):
    """Two matching columns of one curve, with the first rising strictly."""
    data = entry(table, key, where)
    x = numbers(entry(data, x_name, f"{where} {key}"), f"{where} {key}.{x_name}")
    y = numbers(entry(data, y_name, f"{where} {key}"), f"{where} {key}.{y_name}")
    if x.shape != y.shape:
        raise MeasurementError(f"{where} {key} has {x.size} {x_name} for {y.size} {y_name}")
    if x.size < 2 or not np.all(np.diff(x) > 0):
        raise MeasurementError(f"{where} {key}.{x_name} must rise strictly")
    return x, y


def read_model(path):
    """Transfer curves, leakage and slope noise from one corner's model.json."""
    where = str(path)

    # json takes NaN and Infinity as numbers, so numbers() checks every value
    with open(path) as handle:
        try:
            table = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{where} is not JSON ({error})") from None

    model = {}
    for key in ("transfer_10ff", "transfer_5ff"):
        model[key] = curve(table, key, "current_a", "signal_v", where)
    model["leakage"] = curve(table, "leakage", "celsius", "current_a", where)
    ramp = entry(table, "ndr_noise_10ff_e", where)
    model["ndr_noise_10ff_e"] = {count: number(entry(ramp, str(count), f"{where} ndr_noise_10ff_e"),
                                               f"{where} ndr_noise_10ff_e.{count}")
                                 for count in RAMP_SAMPLES}
    return model


def read_noise_log(path):
    with open(path) as handle:
        text = handle.read()
    try:
        return read_figures(text, NOISE_TERMS)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def deviation(current, signal):
    """Deviation from the least-squares line in percent of full scale, as rowel.measure.nonlinearity has it."""
    # the same checks of the points as the spec row's figure
    nonlinearity(current, signal)

    slope, offset = np.polyfit(current, signal, 1)
    return 100.0 * (signal - (slope * current + offset)) / (signal[-1] - signal[0])


def read_limits(path=LIMITS):
    """Limits of the plotted rows, and each corner's process, supply and temperature."""
    config = tomllib.loads(Path(path).read_text())
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    limits = {}
    for name in ("read_noise", "read_noise_stretch", "leakage", "leakage_stretch"):
        limits[name] = number(entry(entry(rows, name, str(path)), "max", f"{path} {name}"), f"{path} {name}.max")
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for name in CORNERS:
        entry(corners, name, f"{path} corners")
    return limits, corners


def load_run(run):
    """Every input of the plots, read and checked before any plot is drawn."""
    run = Path(run)
    if not run.is_dir():
        raise MeasurementError(f"{run} is not a run folder")
    models = {corner: read_model(run / "spec" / "model" / corner / "model.json") for corner in CORNERS}
    noise = {corner: read_noise_log(run / "spec" / "noise" / corner / "post.log") for corner in CORNERS}
    return models, noise


# plots

def footnote(figure, run, label, source):
    figure.text(0.01, 0.01, f"Generated by scripts/datasheet_plots.py from run {run.name}, {label}.\n{source}",
                fontsize=6.5, color="0.35", ha="left", va="bottom")


def corner_name(corners, name, temperature=True):
    corner = corners[name]
    parts = [corner["process"], f"{corner['vdd']:g} V"]
    if temperature:
        parts.append(f"{corner['temp']:g} C")
    return f"{name} ({', '.join(parts)})"


def transfer_figure(models, corners):
    figure, (signal_axes, deviation_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        colour = COLOURS[corner]
        for key, style, range_ff in (("transfer_10ff", "-", 10), ("transfer_5ff", "--", 5)):
            current, signal = models[corner][key]
            signal_axes.plot(current * 1e12, signal, style, color=colour, lw=1.2,
                             label=f"{corner}, {range_ff} fF")
        current, signal = models[corner]["transfer_10ff"]
        deviation_axes.plot(current * 1e12, deviation(current, signal), "o-", color=colour, ms=2.5, lw=1,
                            label=corner_name(corners, corner))

    signal_axes.set_xlabel("photocurrent (pA)")
    signal_axes.set_ylabel("signal at OUT (V)")
    signal_axes.set_title(f"Transfer, {INTEGRATION_S * 1e6:g} us integration", fontsize=9)
    signal_axes.legend(fontsize=6, ncol=1)
    deviation_axes.axhline(0.0, color="0.6", lw=0.6)
    deviation_axes.set_xlabel("photocurrent (pA)")
    deviation_axes.set_ylabel("deviation from LSQ line (% FS)")
    deviation_axes.set_title("Nonlinearity, 10 fF range", fontsize=9)
    deviation_axes.legend(fontsize=6)
    return figure


def noise_figure(noise, corners, limits):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = np.arange(len(NOISE_TERMS))
    width = 0.26
    for index, corner in enumerate(CORNERS):
        values = [noise[corner][name] for name in NOISE_TERMS]
        axes.bar(positions + (index - 1) * width, values, width, color=COLOURS[corner],
                 label=corner_name(corners, corner))
    axes.axhline(limits["read_noise"], color="k", lw=1)
    axes.axhline(limits["read_noise_stretch"], color="k", lw=1, ls="--")
    axes.text(positions[0] - 0.4, limits["read_noise"], f" limit {limits['read_noise']:g} e-",
              fontsize=7, va="bottom")
    axes.text(positions[0] - 0.4, limits["read_noise_stretch"], f" stretch {limits['read_noise_stretch']:g} e-",
              fontsize=7, va="bottom")
    axes.set_xticks(positions, NOISE_LABELS, fontsize=7)
    axes.set_ylabel("noise after CDS (e- rms)")
    axes.set_title("Read noise and its contributors, 10 fF range", fontsize=9)
    axes.set_ylim(0, 1.15 * max(limits["read_noise"], *(noise[c]["read_noise_e"] for c in CORNERS)))
    axes.legend(fontsize=7, loc="upper center")
    figure.subplots_adjust(bottom=0.2)
    return figure


def leakage_figure(models, corners, limits):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        celsius, current = models[corner]["leakage"]
        axes.plot(celsius, current * 1e15, "-", color=COLOURS[corner], lw=1.2,
                  label=corner_name(corners, corner, temperature=False))
    for name, style in (("leakage", "-"), ("leakage_stretch", "--")):
        femtoamps = limits[name] * 1e3
        axes.axhline(femtoamps, color="k", lw=1, ls=style)
        axes.text(-40, femtoamps, f" {'stretch' if 'stretch' in name else 'limit'} {limits[name]:g} pA",
                  fontsize=7, va="bottom")

    # The current is signed. A log axis is kept while every value is positive, and
    # a symmetric log axis is used otherwise, so that a change of sign stays on the plot.
    positive = all(np.all(models[corner]["leakage"][1] > 0) for corner in CORNERS)
    axes.set_yscale("log" if positive else "symlog", **({} if positive else {"linthresh": 1.0}))
    axes.set_xlim(-40, 105)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("leakage-equivalent input current (fA)")
    axes.set_title("Leakage with no light, 10 fF range", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    return figure


def ramp_figure(models):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    model = models["tt"]["ndr_noise_10ff_e"]
    counts = np.array(RAMP_SAMPLES, dtype=float)
    modelled = np.array([model[count] for count in RAMP_SAMPLES])

    # white read noise alone, scaled to the model at N = 2, where fit and CDS are the same
    fine = np.geomspace(counts[0], counts[-1], 60)
    cds = model[2] / (fine - 1)
    fit = cds * np.array([ratio_theory(count) for count in fine]) / ratio_theory(2)

    axes.loglog(counts, modelled, "o", color=COLOURS["tt"], label="model, tt")
    axes.loglog(fine, cds, "--", color="0.55", lw=1, label="white noise, CDS of first and last sample")
    axes.loglog(fine, fit, "-", color="0.3", lw=1, label="white noise, up-the-ramp fit (CDS x ratio(N))")
    axes.set_xticks(counts, [f"{count:g}" for count in counts])
    axes.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.set_xlabel("samples in the ramp (N), one a frame")
    axes.set_ylabel("slope noise (e- per frame)")
    axes.set_title("Up-the-ramp slope noise, 10 fF range", fontsize=9)
    axes.legend(fontsize=7)
    return figure


def render(figure, description):
    """PNG bytes of the figure, so that a failure in drawing leaves no file behind."""
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "scripts/datasheet_plots.py", "Description": description})
    plt.close(figure)
    return buffer.getvalue()


def write(path, data):
    partial = path.with_name(path.name + ".part")
    partial.write_bytes(data)
    os.replace(partial, path)


def plots(run, models, noise, limits, corners, label):
    model_source = "Channel model, with parameters from each corner's block simulations."
    noise_source = "Noise bench .noise estimate on the extracted pixel, other cells schematic."
    made = {}
    for name, figure, source in (
            ("datasheet_transfer.png", transfer_figure(models, corners), model_source),
            ("datasheet_noise.png", noise_figure(noise, corners, limits), noise_source),
            ("datasheet_leakage.png", leakage_figure(models, corners, limits), model_source),
            ("datasheet_ramp.png", ramp_figure(models), model_source)):
        footnote(figure, run, label, source)
        made[name] = render(figure, f"run {run.name}, {label}. {source}")
    return made


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: datasheet_plots.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    run = Path(argv[0] if argv else "build/signoff/rowel")
    try:
        models, noise = load_run(run)
        limits, corners = read_limits()
        made = plots(run.resolve(), models, noise, limits, corners, commit_label(ROOT))
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    for name, data in made.items():
        write(DOC / name, data)
        print(f"doc/{name} {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
