"""Channel model: CTIA, sample and hold, follower chain, leakage and noise, over frames with and without reset."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from rowel import ramp
from rowel.measure import MeasurementError, nonlinearity

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

VREF = 1.45
INTEGRATION_S = 800e-6
FRAME_S = 860e-6
DETECTOR_OHM = 1.5e12

# The sampled CTIA noise is F kT / (beta C_L). F is the design's excess
# factor of the folded cascode, not a simulated one.
NOISE_FACTOR = 2.0


def _rising(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
        raise MeasurementError(f"{name} must rise strictly over two or more points")
    return values


@dataclass
class Ctia:
    """Integrator of one range, from its capacitances and open-loop gain at each output level.

    level is the output above VREF. cint is the capacitance from input to
    output, cin the whole capacitance on the input node (Cint included) and
    gain the OTA's DC gain with the pixel's load.
    """

    level: np.ndarray
    cint: np.ndarray
    cin: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        self.level = _rising("CTIA levels", self.level)
        for name in ("cint", "cin", "gain"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != self.level.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise MeasurementError(f"CTIA {name} needs one positive value for each level")
            setattr(self, name, values)

    def effective_capacitance(self, level):
        """Charge taken from the input for each volt at the output, at that output level.

        With the input at VREF - V / A, charge Q leaves the input when
        Q = Cint V + Cin V / A, so each volt costs Cint + Cin / A.
        """
        cint = np.interp(level, self.level, self.cint)
        cin = np.interp(level, self.level, self.cin)
        gain = np.interp(level, self.level, self.gain)
        return cint + cin / gain

    def output(self, charge):
        """Output above VREF for the charge that the photocurrent took from the input."""
        grid = np.linspace(self.level[0], self.level[-1], 2001)
        stored = np.concatenate([[0.0], np.cumsum(
            0.5 * (self.effective_capacitance(grid[1:]) + self.effective_capacitance(grid[:-1])) * np.diff(grid))])
        charge = np.asarray(charge, dtype=float)
        if np.any(charge < 0) or np.any(charge > stored[-1]):
            raise MeasurementError("charge beyond the CTIA's modelled output range")
        return np.interp(charge, stored, grid)


@dataclass
class Chain:
    """Held level to OUT through pixel follower, select, column sink and buffer."""

    hold: np.ndarray
    out: np.ndarray

    def __post_init__(self):
        self.hold = _rising("held levels", self.hold)
        self.out = np.asarray(self.out, dtype=float)
        if self.out.shape != self.hold.shape or not np.all(np.isfinite(self.out)):
            raise MeasurementError("the chain needs one output for each held level")
        if not np.all(np.diff(self.out) > 0):
            raise MeasurementError("the chain's output must rise with the held level")
        self._spline = CubicSpline(self.hold, self.out)

    def __call__(self, hold):
        hold = np.asarray(hold, dtype=float)
        if np.any(hold < self.hold[0]) or np.any(hold > self.hold[-1]):
            raise MeasurementError("held level outside the chain's sweep")
        return self._spline(hold)

    def gain(self, hold):
        return self._spline(hold, 1)


@dataclass
class Leakage:
    """Current taken from the input with no light, against temperature."""

    celsius: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.celsius = _rising("leakage temperatures", self.celsius)
        self.current = np.asarray(self.current, dtype=float)
        if self.current.shape != self.celsius.shape or not np.all(np.isfinite(self.current)):
            raise MeasurementError("leakage needs one current for each temperature")

    def __call__(self, celsius):
        if np.any(np.asarray(celsius) < self.celsius[0]) or np.any(np.asarray(celsius) > self.celsius[-1]):
            raise MeasurementError("temperature outside the leakage sweep")
        return np.interp(celsius, self.celsius, self.current)


@dataclass
class Channel:
    ranges: dict
    chain: Chain
    leakage: Leakage
    celsius: float
    hold_load: float

    def ctia(self, range_ff):
        if range_ff not in self.ranges:
            raise MeasurementError(f"no {range_ff} fF range in the model")
        return self.ranges[range_ff]

    def dark_current(self):
        return float(self.leakage(self.celsius))

    def held(self, current, range_ff, time=INTEGRATION_S):
        """Held level for a photocurrent integrated for time, leakage included."""
        charge = (np.asarray(current, dtype=float) + self.dark_current()) * time
        return VREF + self.ctia(range_ff).output(np.maximum(charge, 0.0))

    def signal(self, current, range_ff, time=INTEGRATION_S):
        """OUT for the photocurrent less OUT for a dark pixel, both read the same way."""
        return self.chain(self.held(current, range_ff, time)) - self.chain(self.held(0.0, range_ff, time))

    def conversion_gain(self, range_ff, current=5e-12):
        """Volts at OUT for each electron, at that photocurrent."""
        electrons = current * INTEGRATION_S / ELECTRON_CHARGE
        return float(self.signal(current, range_ff)) / electrons

    def transfer(self, range_ff, full_scale=10e-12, points=21):
        currents = np.linspace(0.0, full_scale, points)
        return currents, self.signal(currents, range_ff)

    def nonlinearity(self, range_ff, full_scale=10e-12):
        currents, signals = self.transfer(range_ff, full_scale)
        return nonlinearity(currents, signals)[0]

    # noise, in electrons at the input

    def beta(self, range_ff):
        ctia = self.ctia(range_ff)
        return ctia.cint[0] / ctia.cin[0]

    def noise_terms(self, range_ff, interval=FRAME_S):
        """Terms of the read-noise budget after CDS of two samples interval apart.

        Flicker and follower noise need the devices' spectra, so they are
        left to the noise bench and are not in this sum.
        """
        kelvin = self.celsius + 273.15
        ctia = self.ctia(range_ff)
        to_electrons = ctia.effective_capacitance(0.0) / ELECTRON_CHARGE
        sampled = NOISE_FACTOR * BOLTZMANN * kelvin / (self.beta(range_ff) * self.hold_load)
        return {
            "ctia_sampled": math.sqrt(2 * sampled) * to_electrons,
            "csh_ktc": math.sqrt(2 * BOLTZMANN * kelvin / self.hold_load) * to_electrons,
            "detector": math.sqrt(2 * BOLTZMANN * kelvin * interval / DETECTOR_OHM) / ELECTRON_CHARGE,
            "leakage_shot": math.sqrt(abs(self.dark_current()) * interval / ELECTRON_CHARGE),
        }

    def sample_noise(self, range_ff):
        """White noise of one sample, in electrons: the sampled terms without CDS's square root of 2."""
        terms = self.noise_terms(range_ff)
        return math.sqrt(terms["ctia_sampled"] ** 2 + terms["csh_ktc"] ** 2) / math.sqrt(2)

    # non-destructive readout

    def ndr_ramp(self, current, range_ff, frames, trials=1, seed=1):
        """OUT at each frame's sample while integration runs on with no reset.

        Shot noise of the photocurrent and leakage adds up from frame to
        frame, and each sample carries its own white noise. Returns sample
        times and a (trials, frames) array.
        """
        if frames < 2:
            raise MeasurementError("non-destructive readout needs two or more frames")
        rng = np.random.default_rng(seed)
        times = INTEGRATION_S + FRAME_S * np.arange(frames)
        mean_electrons = (current + self.dark_current()) * times / ELECTRON_CHARGE
        steps = np.diff(np.concatenate([[0.0], mean_electrons]))
        electrons = np.cumsum(rng.poisson(np.maximum(steps, 0.0), size=(trials, frames)), axis=1)
        electrons = electrons + self.sample_noise(range_ff) * rng.standard_normal((trials, frames))
        held = VREF + self.ctia(range_ff).output(np.clip(electrons * ELECTRON_CHARGE, 0.0, None))
        return times, self.chain(held)

    def ndr_current(self, current, range_ff, frames, trials=1, seed=1):
        """Photocurrent from the up-the-ramp slope of OUT, with the conversion gain of the model."""
        times, samples = self.ndr_ramp(current, range_ff, frames, trials, seed)
        volts_per_coulomb = self.conversion_gain(range_ff, current) / ELECTRON_CHARGE
        return ramp.slope(times, samples) / volts_per_coulomb - self.dark_current()

    def ndr_noise(self, range_ff, frames, trials=2000, seed=1, current=0.2e-12):
        """Slope noise of the up-the-ramp fit over the sequence, in electrons a frame."""
        estimates = self.ndr_current(current, range_ff, frames, trials, seed)
        return float(np.std(estimates)) * FRAME_S / ELECTRON_CHARGE
