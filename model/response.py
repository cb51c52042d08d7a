import math

import numpy as np

from model.loop import Pins, lock_vint, settling, static_offset
from model.parameters import Parameters

OUTPUT_RANGE = (2.5e9, 5.0e9)   # Hz, 312.5 MHz times N = 8 to 16
RATIOS = (8, 10, 12, 14, 16)


def loop_gains(p: Parameters, band, vint, icode, pcode):
    """Per-cycle gains of the sampled loop at one operating point.

    a is the share of a phase error that one proportional sample removes, b the share that the integral step
    removes in each later period, both in divider time for one reference period.
    """
    frequency = p.frequency(band, vint, p.vrefp_v)
    period = p.period_s
    a = p.kvco_proportional(band, vint) * pcode * p.pcode_unit_a / p.cp_f * period / frequency
    b = p.kvco_integral(band, vint) * icode * p.icode_unit_a / p.ci_f * period / frequency
    return a, b, frequency


def paths(p: Parameters, a, b, z, vint):
    """The integral and proportional parts of G(z), the divider phase correction in the period after a comparison
    per unit of phase error, at vint.

    The integral step acts from the comparison on. The proportional sample is held from the next falling edge of
    ref for one period, and the signal-path pole at vint delays both by its time constant.
    """
    delay = 1 / (2 * math.pi * p.pole(vint)) / p.period_s
    integral = b * (1 / (z - 1) + (1 - delay))
    proportional = a * ((0.5 - delay) + (0.5 + delay) / z)
    return integral, proportional


def open_loop(p: Parameters, a, b, z, vint):
    """G(z), both paths together."""
    integral, proportional = paths(p, a, b, z, vint)
    return integral + proportional


def closed_loop(p: Parameters, a, b, frequencies, vint):
    """Reference-to-output phase transfer H = G / (z - 1 + G) at the given offset frequencies."""
    z = np.exp(2j * np.pi * np.asarray(frequencies) / p.fref_hz)
    g = open_loop(p, a, b, z, vint)
    return g / (z - 1 + g)


def bandwidth_and_peaking(p: Parameters, a, b, vint):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop at vint, up to half the reference."""
    frequencies = np.logspace(4, math.log10(p.fref_hz / 2), 4000)
    gain = 20 * np.log10(np.abs(closed_loop(p, a, b, frequencies, vint)))
    peaking = max(0.0, float(gain.max()))
    below = np.flatnonzero(gain < -3.0)
    if below.size == 0:
        return float(p.fref_hz / 2), peaking
    k = below[0]
    if k == 0:
        return float(frequencies[0]), peaking
    f0, f1, g0, g1 = frequencies[k - 1], frequencies[k], gain[k - 1], gain[k]
    return float(f0 + (-3.0 - g0) * (f1 - f0) / (g1 - g0)), peaking


def reach(p: Parameters, band, low=OUTPUT_RANGE[0], high=OUTPUT_RANGE[1]):
    """vint at both ends of the band's reach inside the output range, or nothing where the band misses it."""
    bottom = max(p.frequency(band, p.window_v[0], p.vrefp_v), low)
    top = min(p.frequency(band, p.window_v[1], p.vrefp_v), high)
    if bottom > top:
        return []
    return [lock_vint(p, band, bottom), lock_vint(p, band, top)]


def every_band(p: Parameters, codes):
    """Bandwidth and peaking of every band at both ends of its reach, for codes[band] = (icode, pcode).

    A band is judged only where the PLL can run it, between 2.5 and 5.0 GHz at the output.
    """
    rows = []
    for band in range(len(p.bands)):
        icode, pcode = codes[band]
        for end, vint in zip(("low", "high"), reach(p, band)):
            a, b, frequency = loop_gains(p, band, vint, icode, pcode)
            bandwidth, peaking = bandwidth_and_peaking(p, a, b, vint)
            rows.append({"band": band, "end": end, "vint": vint, "frequency": frequency, "a": a, "b": b,
                         "bandwidth": bandwidth, "peaking": peaking})
    return rows


def lock_points(p: Parameters):
    """(N, band, vint) of every lock that the band search can choose: each band that reaches N times fref inside
    the vint window."""
    points = []
    for ratio in RATIOS:
        target = ratio * p.fref_hz
        for band in range(len(p.bands)):
            if p.frequency(band, p.window_v[0], p.vrefp_v) <= target <= p.frequency(band, p.window_v[1], p.vrefp_v):
                points.append((ratio, band, lock_vint(p, band, target)))
    return points


def every_lock_point(p: Parameters, codes, step, cycles, measured):
    """The phase-step run at every lock point, read over its last `measured` cycles."""
    rows = []
    for ratio, band, vint in lock_points(p):
        icode, pcode = codes[band]
        pins = Pins(band=band, nsel=(ratio - 8) // 2, icode=icode, pcode=pcode)
        offset, frequency_error = settling(p, pins, vint, step, cycles, measured)
        rows.append({"ratio": ratio, "band": band, "vint": vint, "offset": offset, "frequency_error": frequency_error})
    return rows


def every_static_offset(p: Parameters, codes, cycles, measured):
    """The settled offset at every lock point, from lock with the first comparison aligned."""
    rows = []
    for ratio, band, vint in lock_points(p):
        icode, pcode = codes[band]
        pins = Pins(band=band, nsel=(ratio - 8) // 2, icode=icode, pcode=pcode)
        offset, drift = static_offset(p, pins, vint, cycles, measured)
        rows.append({"ratio": ratio, "band": band, "vint": vint, "offset": offset, "drift": drift})
    return rows
