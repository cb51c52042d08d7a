"""Phase noise of the loop by source, and the jitter it integrates to.

Every source becomes a one-sided density of output timing (s^2/Hz). The ring's sources enter as phase-rate
noise (rad^2/s^2/Hz), the sum over a cycle of each device's noise weighted by its impulse sensitivity, after
Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998). The pumps and the
kT/C of Cp enter as timing noise at the detector.
"""

import math

import numpy as np

from model import response

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)     # Hz, the integration band of the jitter row


# RING

def cyclostationary(weight, white, flicker):
    """Phase-rate noise of one device from M bias points evenly spread over a cycle.

    weight (M) is the sensitivity of the device's channel current (rad/C), white (M) its white density (A^2/Hz)
    and flicker (M, F) the rest of its density at each of F frequencies. White noise folds down from every
    harmonic of the ring, so it adds as the mean of weight^2 * white. Flicker noise moves slowly against the
    cycle, so only the mean of weight * sqrt(flicker) turns it into phase.
    """
    weight = np.asarray(weight, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return np.mean(weight ** 2 * white) + np.mean(weight[:, None] * np.sqrt(flicker), axis=0) ** 2


def stationary(weight, density, white):
    """Phase-rate noise of a source whose density (A^2/Hz at each frequency) does not follow the cycle.

    Its low-frequency noise enters through the mean sensitivity, and its white noise folds through the rest.
    """
    weight = np.asarray(weight, dtype=float)
    mean = np.mean(weight)
    return mean ** 2 * np.asarray(density, dtype=float) + (np.mean(weight ** 2) - mean ** 2) * white


def timing_from_rate(rate, frequencies, carrier):
    """Free-running timing density (s^2/Hz) of the ring from its phase-rate noise."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(rate) / (2 * math.pi * frequencies) ** 2 / (2 * math.pi * carrier) ** 2


def phase_dbc(timing, carrier):
    """Single-sideband phase noise (dBc/Hz) of a timing density at the carrier."""
    return 10 * np.log10(np.asarray(timing) * (2 * math.pi * carrier) ** 2 / 2)


# DETECTOR SIDE

def pump_timing(white, flicker, on_time, current, period):
    """Timing density at the detector of a pump that is on for on_time in every period.

    Its white noise (A^2/Hz) leaves a charge of variance white * on_time / 2 each period. Its flicker noise moves
    the charge of many periods alike, as a slow current error scaled by on_time / period.
    """
    return white * on_time * period / current ** 2 + np.asarray(flicker) * (on_time / current) ** 2


def reset_timing(temperature_c, capacitance, current, period):
    """Timing density at the detector of the kT/C left on Cp at each reset, one independent sample a period."""
    variance = BOLTZMANN * (temperature_c + 273.15) * capacitance / current ** 2
    return 2 * variance * period


# LOOP

def transfers(p, band, vint, icode, pcode, frequencies):
    """Transfer of the ring's own timing, and of timing at the integral and proportional pumps, to the output."""
    a, b, _ = response.loop_gains(p, band, vint, icode, pcode)
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / p.fref_hz)
    integral, proportional = response.paths(p, a, b, z, vint)
    denominator = z - 1 + integral + proportional
    return {"ring": (z - 1) / denominator, "integral": integral / denominator,
            "proportional": proportional / denominator}


def integrate(frequencies, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over low to high, trapezoids in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the density covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g}")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside] * frequencies[inside], np.log(frequencies[inside])))


def grid(points_per_decade=100, low=BAND[0], high=BAND[1]):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def log_interpolate(frequencies, density, at):
    """A density given at some frequencies, read at others on log-log axes."""
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
