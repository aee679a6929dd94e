"""Read noise after CDS from the noise bench's spectra, an estimate from .noise."""

import math
import os
import re
import sys

import numpy as np

from rowel.measure import MeasurementError, read_figures, read_text

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

INPUTS = (
    "vref_level", "op_limit", "cds_interval_s", "leakage_a", "cint_f", "cin_f",
    "cl_f", "noise_factor", "gain_frequency_hz", "zt_hold_ohm", "zt_out_ohm",
    "temperature_c", "ctia_op_integrate_v", "ctia_op_read_v",
)

CONTRIBUTORS = (
    "ctia_thermal", "ctia_flicker", "followers", "detector", "csh_ktc",
    "leakage_simulated", "other",
)

# instance paths as the bench and the cells name them
AMPLIFIER = ("xpix.xota.", "xbias.")
FOLLOWERS = ("xpix.xsf.", "xpix.xsel.", "xcol.")
SAMPLE_SWITCH = ("xpix.xsn.", "xpix.xsp.", "xpix.xcsh.")
DETECTOR = "rdet"

FLICKER_SOURCES = ("_flicker", "_1overf")
SHOT_SOURCES = ("_ibd", "_ibs", "_igs", "_igd")


def read_raw(path):
    """Names and a (points, variables) array from a real binary ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    if not re.search(r"^Flags:\s*real", header, re.MULTILINE):
        raise MeasurementError(f"{path} does not hold real data")
    variables = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not variables or not points or "Variables:\n" not in header:
        raise MeasurementError(f"{path} has a garbled header")
    count = int(variables.group(1))
    rows = int(points.group(1))
    names = [line.split()[1] for line in header.split("Variables:\n", 1)[1].splitlines()
             if len(line.split()) >= 2]
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * rows:
        raise MeasurementError(f"{path} holds {values.size} values, not {count} x {rows}")
    return names, values.reshape(rows, count)


def read_inputs(path):
    """The bench's scalars, printed by ngspice as 'name = value' lines."""
    try:
        return read_figures(read_text(path), INPUTS)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def cds_variance(frequency, psd, interval):
    """Variance of the difference of two samples taken interval apart.

    That is the integral of psd * |1 - exp(-j 2 pi f interval)|^2, the weight
    being 4 sin^2(pi f interval). The psd is taken as linear between points and
    each piece is integrated in closed form, so a coarse grid at high frequency
    averages the weight to 2 by itself and needs no switch-over.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasurementError("spectrum and frequency grid do not match")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency grid is not increasing")
    omega = 2 * math.pi * interval
    f0, f1 = frequency[:-1], frequency[1:]
    s0, s1 = psd[:-1], psd[1:]
    width = f1 - f0
    slope = (s1 - s0) / width
    cosine_part = ((s1 * np.sin(omega * f1) - s0 * np.sin(omega * f0)) / omega
                   + slope * (np.cos(omega * f1) - np.cos(omega * f0)) / omega ** 2)
    return float(np.sum(width * (s0 + s1) - 2 * cosine_part))


STAGES = ("integrate", "read")


def classify(name, stage):
    """Contributor of one noise source, from its ngspice vector name and the run's stage.

    The extracted pixel is flat, with its devices renumbered, so a pixel
    device whose schematic name is gone is placed by the stage instead: in
    the integrate run (output at the hold node) it can only be the CTIA's,
    and in the read run (output at OUT) only the followers'.
    """
    if stage not in STAGES:
        raise MeasurementError(f"unknown noise stage {stage!r}")
    path = name[len("onoise_"):] if name.startswith("onoise_") else name
    dotted = "." + path
    flicker = path.endswith(FLICKER_SOURCES)
    if path.endswith(SHOT_SOURCES):
        return "leakage_simulated"
    if path == DETECTOR or path.startswith(DETECTOR + "_"):
        return "detector"
    if any("." + prefix in dotted for prefix in AMPLIFIER):
        return "ctia_flicker" if flicker else "ctia_thermal"
    if any("." + prefix in dotted for prefix in FOLLOWERS):
        return "followers"
    if any("." + prefix in dotted for prefix in SAMPLE_SWITCH):
        return "csh_ktc"
    if re.search(r"\.xpix\.x\d+\.", dotted):
        if stage == "read":
            return "followers"
        return "ctia_flicker" if flicker else "ctia_thermal"
    return "other"


def source_columns(names):
    """Columns of single noise sources: per-device totals and the sum are left out."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name for name in noise if any(other.startswith(name + "_") for other in noise)}
    return [index for index, name in enumerate(names)
            if name.startswith("onoise_") and name != "onoise_spectrum" and name not in totals]


def contributor_variances(names, values, interval, stage):
    """CDS variance at the plot's output, in V^2, for each contributor."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasurementError("noise plot lacks frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    density = values[:, source_columns(names)]
    if density.shape[1] == 0:
        raise MeasurementError("noise plot holds no single sources; run .noise with a summary count")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise source is negative or not finite (a fully-on switch?)")
    total = values[:, names.index("onoise_spectrum")] ** 2
    summed = np.sum(density ** 2, axis=1)
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise MeasurementError("single sources do not add up to onoise_spectrum")

    variances = dict.fromkeys(CONTRIBUTORS, 0.0)
    for column in source_columns(names):
        variances[classify(names[column], stage)] += cds_variance(frequency, values[:, column] ** 2, interval)
    return variances


def conversion_gain(transimpedance, frequency):
    """Volts per electron from |v / i| of an integrator at one frequency."""
    return ELECTRON_CHARGE * transimpedance * 2 * math.pi * frequency


def budget(inputs, integrate, read):
    """Electrons rms for each contributor, the hand figure and the total."""
    interval = inputs["cds_interval_s"]
    gain_hold = conversion_gain(inputs["zt_hold_ohm"], inputs["gain_frequency_hz"])
    gain_out = conversion_gain(inputs["zt_out_ohm"], inputs["gain_frequency_hz"])
    if gain_hold <= 0 or gain_out <= 0:
        raise MeasurementError("conversion gain is not positive")

    electrons = {}
    for name in CONTRIBUTORS:
        variance = integrate[name] / gain_hold ** 2 + read[name] / gain_out ** 2
        electrons[name] = math.sqrt(variance)

    # Input leakage as shot noise over the interval: N = I T / q electrons,
    # rms sqrt(N). The kit's junction models give their own figure, and the
    # larger of the two counts.
    electrons["leakage_input"] = math.sqrt(inputs["leakage_a"] * interval / ELECTRON_CHARGE)
    electrons["leakage"] = max(electrons["leakage_simulated"], electrons["leakage_input"])

    counted = [name for name in CONTRIBUTORS if name != "leakage_simulated"] + ["leakage"]
    electrons["read_noise"] = math.sqrt(sum(electrons[name] ** 2 for name in counted))

    # F kT / (beta C_L) at the hold node for each of the two samples
    kelvin = inputs["temperature_c"] + 273.15
    beta = inputs["cint_f"] / (inputs["cin_f"] + inputs["cint_f"])
    sampled = inputs["noise_factor"] * BOLTZMANN * kelvin / (beta * inputs["cl_f"])
    electrons["ctia_hand"] = math.sqrt(2 * sampled) / gain_hold

    # the excess factor F that the simulated CTIA thermal noise implies
    electrons["ctia_excess_factor"] = inputs["noise_factor"] * (electrons["ctia_thermal"] / electrons["ctia_hand"]) ** 2

    electrons["gain_hold_uv_per_e"] = gain_hold * 1e6
    electrons["gain_out_uv_per_e"] = gain_out * 1e6
    return electrons


def operating_point_error(inputs):
    """Worst CTIA output offset from VREF over both runs, in volts."""
    return max(abs(inputs["ctia_op_integrate_v"] - inputs["vref_level"]),
               abs(inputs["ctia_op_read_v"] - inputs["vref_level"]))


def report(folder):
    """Lines to print for the bench run in folder."""
    inputs = read_inputs(os.path.join(folder, "noise_inputs.txt"))
    interval = inputs["cds_interval_s"]
    integrate = contributor_variances(*read_raw(os.path.join(folder, "integrate.raw")), interval, "integrate")
    read = contributor_variances(*read_raw(os.path.join(folder, "read.raw")), interval, "read")

    offset = operating_point_error(inputs)
    if offset > inputs["op_limit"]:
        return [f"note: read_noise_e void, the CTIA output sits {offset * 1e3:.1f} mV "
                f"from VREF, so the OTA is off its operating point"]

    electrons = budget(inputs, integrate, read)
    lines = [f"{name}_e = {electrons[name]:.4g}" for name in
             ("ctia_thermal", "ctia_hand", "ctia_flicker", "followers", "detector",
              "leakage", "leakage_simulated", "leakage_input", "csh_ktc", "other")]
    lines += [f"ctia_excess_factor = {electrons['ctia_excess_factor']:.4g}",
              f"gain_hold_uv_per_e = {electrons['gain_hold_uv_per_e']:.4g}",
              f"gain_out_uv_per_e = {electrons['gain_out_uv_per_e']:.4g}",
              f"read_noise_e = {electrons['read_noise']:.4g}",
              "note: read_noise_e is an estimate from .noise, CDS of two samples a frame apart"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("read_noise: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = report(folder)
    except MeasurementError as error:
        print(f"read_noise: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
