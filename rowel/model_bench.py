"""Model bench: block simulations give the model's parameters, and a frame on transistors checks its gain."""

import json
import os
import re
import sys

import numpy as np

from rowel import spice
from rowel.measure import MeasurementError, read_figures
from rowel.model import ELECTRON_CHARGE, INTEGRATION_S, Chain, Channel, Ctia, Leakage

LEAKAGE_CELSIUS = (-40, 0, 40, 80, 105)
REFERENCE_CURRENT = 5e-12
LEVEL_LIMIT = 1.0


def points(text, tag, columns):
    """Rows of numbers echoed by a deck as 'tag v1 v2 ...'."""
    rows = []
    for line in text.splitlines():
        if line.split()[:1] == [tag]:
            fields = line.split()[1:]
            if len(fields) != columns:
                raise MeasurementError(f"'{line.strip()}' does not hold {columns} numbers")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"'{line.strip()}' is not numeric") from None
    if not rows:
        raise MeasurementError(f"no {tag} lines in the log")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"a {tag} line is not finite")
    return table


def ctia_ranges(table):
    """Integrators of both ranges from the rows of the CTIA block.

    Columns: range flag (1 for 5 fF), level, then input and output currents
    for a volt on the input and for a volt on the output, as conductance
    and capacitance. Currents are into the circuit.
    """
    ranges = {}
    for flag, range_ff in ((1, 5), (0, 10)):
        rows = table[table[:, 0] == flag]
        if rows.shape[0] < 3:
            raise MeasurementError(f"the CTIA block has fewer than three levels in the {range_ff} fF range")
        level = rows[:, 1]
        cin = rows[:, 3]
        transconductance = rows[:, 4]
        cint = -rows[:, 7]
        output_conductance = rows[:, 8]
        if np.any(output_conductance <= 0):
            raise MeasurementError("the OTA's output conductance is not positive")
        ranges[range_ff] = Ctia(level, cint, cin, transconductance / output_conductance)
    return ranges


def hold_load(table):
    """Capacitance on the CTIA output at VREF while the S/H tracks, 10 fF range."""
    rows = table[(table[:, 0] == 0) & (np.abs(table[:, 1]) < 1e-6)]
    if rows.shape[0] != 1:
        raise MeasurementError("the CTIA block lacks its point at VREF")
    return float(rows[0, 9])


def chain_table(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 5:
        raise MeasurementError(f"{path} must hold held level, col and out over five or more points")
    return Chain(data[:, 0], data[:, 2])


def temperature_header(header, celsius, folder):
    """Copy of the corner's header at another temperature."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {celsius}", text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{header} does not set one .temp")
    path = os.path.join(folder, f"header_{celsius}c.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def leakage_law(root, folder, header, netlist):
    currents = []
    for celsius in LEAKAGE_CELSIUS:
        sub = os.path.join(folder, f"leakage_{celsius}c")
        os.makedirs(sub, exist_ok=True)
        deck = spice.write_deck("benches/model/leakage.sp", root, sub, temperature_header(header, celsius, sub), netlist)
        drift = read_figures(spice.run(deck, sub), ["leakage_drift"])["leakage_drift"]
        # the output rises as charge leaves the input, as with photocurrent
        currents.append(drift * 10e-15)
    return Leakage(np.array(LEAKAGE_CELSIUS, dtype=float), np.array(currents))


def build(root, folder, header, netlist, celsius):
    ctia_text = spice.run(spice.write_deck("benches/model/ctia.sp", root, folder, header, netlist), folder)
    table = points(ctia_text, "ctia_point", 10)
    spice.run(spice.write_deck("benches/model/chain.sp", root, folder, header, netlist), folder)
    chain = chain_table(os.path.join(folder, "chain.txt"))
    leakage = leakage_law(root, folder, header, netlist)
    return Channel(ctia_ranges(table), chain, leakage, celsius, hold_load(table))


def reference(root, folder, header, netlist):
    text = spice.run(spice.write_deck("benches/model/reference.sp", root, folder, header, netlist), folder)
    return read_figures(text, ["signal_v", "dark_v", "lit_v", "ctia_lit_v", "ctia_dark_v"])


def worst_gain_db(ranges):
    return 20 * np.log10(min(ctia.gain.min() for ctia in ranges.values()))


def figures(channel, measured):
    electrons = REFERENCE_CURRENT * INTEGRATION_S / ELECTRON_CHARGE
    model_gain = channel.conversion_gain(5, REFERENCE_CURRENT)
    transistor_gain = measured["signal_v"] / electrons
    if transistor_gain <= 0:
        raise MeasurementError("the transistor reference shows no signal")
    error = 100.0 * (model_gain / transistor_gain - 1.0)
    nonlinearity = channel.nonlinearity(10)
    terms = channel.noise_terms(10)
    ctia5 = channel.ctia(5)
    ctia10 = channel.ctia(10)
    return {
        "gain_error_pct": abs(error),
        "gain_error_signed_pct": error,
        "conversion_gain_uv_e": model_gain * 1e6,
        "reference_gain_uv_e": transistor_gain * 1e6,
        "gain_10ff_uv_e": channel.conversion_gain(10, REFERENCE_CURRENT) * 1e6,
        "ctia_error_pct": 100.0 * (ctia5.output(electrons * ELECTRON_CHARGE)
                                   / (measured["ctia_lit_v"] - measured["ctia_dark_v"]) - 1.0),
        "full_scale_10ff_v": float(channel.signal(10e-12, 10)),
        "nonlinearity_pct": abs(nonlinearity),
        "nonlinearity_signed_pct": nonlinearity,
        "cint_5ff_ff": ctia5.cint[0] * 1e15,
        "cint_10ff_ff": ctia10.cint[0] * 1e15,
        "cin_ff": ctia10.cin[0] * 1e15,
        "ota_gain_min_db": worst_gain_db(channel.ranges),
        "chain_gain": float(channel.chain.gain(1.45 + 0.4)),
        "leakage_pa": channel.dark_current() * 1e12,
        "leakage_105c_pa": float(channel.leakage(105.0)) * 1e12,
        "ctia_sampled_e": terms["ctia_sampled"],
        "csh_ktc_e": terms["csh_ktc"],
        "detector_e": terms["detector"],
        "leakage_shot_e": terms["leakage_shot"],
    }


def record(channel, path):
    """The model's curves for this corner, for the datasheet's plots."""
    currents, signals = channel.transfer(10)
    celsius = np.linspace(-40, 105, 30)
    data = {
        "transfer_10ff": {"current_a": currents.tolist(), "signal_v": signals.tolist()},
        "transfer_5ff": {key: value.tolist() for key, value in
                         zip(("current_a", "signal_v"), channel.transfer(5, full_scale=5e-12))},
        "leakage": {"celsius": celsius.tolist(), "current_a": channel.leakage(celsius).tolist()},
        "noise_terms_10ff_e": channel.noise_terms(10),
        "sample_noise_10ff_e": channel.sample_noise(10),
        "ndr_noise_10ff_e": {str(frames): channel.ndr_noise(10, frames) for frames in (2, 4, 8, 16, 32)},
    }
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        channel = build(root, folder, header, netlist, celsius)
        result = figures(channel, reference(root, folder, header, netlist))
        record(channel, os.path.join(folder, "model.json"))
    except (MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("note: figures from the model, with parameters from this corner's block simulations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
