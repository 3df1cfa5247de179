# phetank amplitude model

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
COIL_L = 100e-6
TANK_C = 250e-12 + 3e-12 / 2
CODES = 64
FULL_CODE = 63
TRIALS = 6
LOCK_OFFSET = 2

# Rp of the specification's coils, and Q x 626.7 Ohm for any other Q
COIL_RP = {4: 2.50e3, 12: 7.52e3}
OHMS_PER_Q = 626.7

_THETA = np.linspace(0.0, math.pi, 721)


def coil_rp(quality):
    """Parallel loss of the bench coil for a Q."""
    return COIL_RP.get(quality, quality * OHMS_PER_Q)


def resonance():
    return 1 / (2 * math.pi * math.sqrt(COIL_L * TANK_C))


def tanh_fundamental(x):
    """Fundamental of tanh(x sin theta), which tends to x for small x and 4/pi for large x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))[:, None]
    wave = np.tanh(x * np.sin(_THETA)) * np.sin(_THETA)
    return 2 / math.pi * np.trapezoid(wave, _THETA, axis=1)


@dataclass
class ArrayFit:
    """Describing-function conductance of the core, G = code I_unit F(A / V_knee) / A."""

    unit_current: float
    knee: float

    def conductance(self, code, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        value = code * self.unit_current * tanh_fundamental(amplitude / self.knee).reshape(amplitude.shape) / amplitude
        return float(value) if value.ndim == 0 else value


def fit_array(code, amplitude, conductance):
    """Fit I_unit and V_knee to one code's measured conductance, on a log scale."""
    amplitude = np.asarray(amplitude, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if amplitude.size < 4 or np.any(conductance <= 0) or np.any(amplitude <= 0):
        raise ValueError(f"code {code}: too few or non-positive conductance points to fit")

    def error(parameters):
        return np.log(ArrayFit(*parameters).conductance(code, amplitude)) - np.log(conductance)

    start = [np.max(conductance * amplitude) / code * math.pi / 4, 0.1]
    result = least_squares(error, start, bounds=([0, 1e-3], [1e-3, 2.0]))
    if not result.success:
        raise ValueError(f"code {code}: the fit did not converge")
    return ArrayFit(*result.x), float(np.max(np.abs(result.fun)))


def interpolate(codes, values, code):
    """Straight line through the measured codes, carried on past the ends."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size == 1:
        return float(values[0])
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    return float(values[0] + slope * (code - codes[0]))


def trip_amplitude(levels, margins, offset=0.0):
    """Swing at which the detector margin reaches the comparator's offset.

    A cubic through the levels is solved between the two that bracket the trip,
    or a straight line through those two where the cubic does not cross there.
    """
    levels = np.asarray(levels, dtype=float)
    margins = np.asarray(margins, dtype=float) - offset
    if levels.size < 4 or levels.size != margins.size:
        raise ValueError("the trip needs at least four detector levels, each with its margin")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("detector levels must rise")
    if np.any(np.diff(margins) <= 0):
        raise ValueError("the detector margin does not rise with the swing")
    if margins[0] > 0 or margins[-1] < 0:
        raise ValueError("the detector levels do not bracket the trip")
    above = int(np.argmax(margins >= 0))
    if above == 0:
        return float(levels[0])
    curve = np.polynomial.Polynomial.fit(levels, margins, 3)
    low, high = levels[above - 1], levels[above]
    if curve(low) * curve(high) > 0:
        # take the straight line through the bracket where the cubic misses it
        return float(low + (high - low) * margins[above - 1] / (margins[above - 1] - margins[above]))
    return float(brentq(curve, low, high))


@dataclass
class Core:
    """The macro's core at one corner, fitted from its block runs."""

    codes: tuple
    fits: tuple
    trips: tuple
    supplies: tuple
    swing_range: tuple = (0.14, 0.58)

    def array(self, code):
        unit = interpolate(self.codes, [fit.unit_current for fit in self.fits], code)
        knee = interpolate(self.codes, [fit.knee for fit in self.fits], code)
        return ArrayFit(unit, knee)

    def conductance(self, code, amplitude):
        return self.array(code).conductance(code, amplitude)

    def trip(self, code):
        return interpolate(self.codes, self.trips, code)

    def supply(self, code):
        """Supply current at CODE, a straight line through the measured codes."""
        return interpolate(self.codes, self.supplies, code)

    def steady_swing(self, code, rp):
        """Swing at which G(code, A) = 1/Rp, or 0 below the fitted range and inf above it."""
        low, high = self.swing_range
        if code == 0 or self.conductance(code, low) < 1 / rp:
            return 0.0
        if self.conductance(code, high) > 1 / rp:
            return math.inf
        return brentq(lambda a: self.conductance(code, a) - 1 / rp, low, high, xtol=1e-6)

    def trips_at(self, code, rp):
        """A code trips when its steady swing exceeds the trip amplitude, so when G(code, trip) > 1/Rp."""
        return code > 0 and self.conductance(code, self.trip(code)) > 1 / rp

    def margin(self, code, rp):
        return self.steady_swing(code, rp) - self.trip(code)

    def lowest_tripping(self, rp):
        for code in range(CODES):
            if self.trips_at(code, rp):
                return code
        return None

    def search(self, rp):
        """Binary search as the FSM runs it: a trial that does not trip adds its bit."""
        result = 0
        for bit in reversed(range(TRIALS)):
            trial = result | 1 << bit
            if not self.trips_at(trial, rp):
                result = trial
        lock = min(result + LOCK_OFFSET, FULL_CODE)
        return lock, result == FULL_CODE


def swing_rate(core, code, rp, amplitude):
    """dA/dt = A (G(code, A) - 1/Rp) / 2C, the slow envelope of the tank."""
    gain = core.conductance(code, amplitude) if code > 0 else 0.0
    return amplitude * (gain - 1 / rp) / (2 * TANK_C)


def swing_after(core, code, rp, start, duration):
    """Swing after DURATION at CODE from START, on the envelope equation."""
    result = solve_ivp(lambda t, a: [swing_rate(core, code, rp, a[0])], (0, duration), [start],
                       rtol=1e-6, atol=1e-7)
    return float(result.y[0, -1])


def settling_time(core, code, rp, start):
    """Time that the envelope takes from START to cover 1 - 1/e of its way to the steady swing."""
    steady = core.steady_swing(code, rp)
    if not math.isfinite(steady):
        raise ValueError(f"code {code} has no finite steady swing")
    target = steady + (start - steady) / math.e

    def reached(t, a):
        return a[0] - target

    reached.terminal = True
    result = solve_ivp(lambda t, a: [swing_rate(core, code, rp, a[0])], (0, 1e-3), [start],
                       events=reached, rtol=1e-6, atol=1e-7)
    if not result.t_events[0].size:
        raise ValueError(f"code {code} does not settle within 1 ms")
    return float(result.t_events[0][0])


def leeson(offset, quality, amplitude, rp, noise_factor, kelvin, carrier=None):
    """Leeson's phase noise in dBc/Hz, L = 10 log10(2FkT/Ps (1 + (f0 / (2 Q df))^2))."""
    carrier = resonance() if carrier is None else carrier
    power = amplitude ** 2 / (2 * rp)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * (1 + (carrier / (2 * quality * offset)) ** 2))
