import math
from collections.abc import Mapping

import numpy as np

from nasrel.waveform import MeasurementError


# CROSSINGS

def crossings(time, value, level, edge):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")

    above = value >= level
    if edge == "rise":
        start = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        start = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if start.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level:g}")

    t0, t1 = time[start], time[start + 1]
    v0, v1 = value[start], value[start + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_width(time, value, level, after):
    """Width of the first high pulse that starts at or after a given time."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasurementError(f"no pulse starts after {after:g} s")
    falls = crossings(time, value, level, "fall")
    ends = falls[falls > rises[0]]
    if ends.size == 0:
        raise MeasurementError(f"the pulse that starts at {rises[0]:g} s never ends")
    return float(ends[0] - rises[0])


# EDGE LISTS

def _edges(values, label):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"no {label} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{label} edges hold NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{label} edges are not in increasing time order")
    return edges


# PHASE ERROR

def edge_offsets(reference_edges, divider_edges):
    """Offset (s) of the nearest divider edge from each reference edge, positive when the divider lags.

    Only reference edges between the first and the last divider edge are used.
    A reference edge outside that span has no true partner, and the nearest
    divider edge would be a whole reference period away.
    """
    reference = _edges(reference_edges, "reference")
    divider = _edges(divider_edges, "divider")
    if divider.size < 2:
        raise MeasurementError("fewer than two divider edges")

    reference = reference[(reference >= divider[0]) & (reference <= divider[-1])]
    after = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
    before = after - 1

    late = divider[after] - reference
    early = divider[before] - reference
    return np.where(np.abs(late) < np.abs(early), late, early)


def phase_error_ps(reference_edges, divider_edges, cycles=16):
    offsets = edge_offsets(reference_edges, divider_edges)
    if offsets.size < cycles:
        raise MeasurementError(f"{offsets.size} reference edges have a divider partner, {cycles} needed")
    return float(np.max(np.abs(offsets[-cycles:]))) * 1e12


# FREQUENCY ERROR

def frequency_error_ppm(oscillator_edges, reference_edges, ratio, fref, cycles=16):
    """Signed error of the mean oscillator frequency against ratio * fref, positive when fast.

    Timing modulation at fref of peak amplitude a moves the result by up to
    2 sin(pi / ratio) a fref / cycles (7.6 ppm per ps at ratio 16 over 16
    cycles), because the first and last edges used sit at different phases of
    the reference period.
    """
    oscillator = _edges(oscillator_edges, "oscillator")
    reference = _edges(reference_edges, "reference")
    if reference.size < cycles + 1:
        raise MeasurementError(f"{reference.size} reference edges, {cycles + 1} needed for {cycles} cycles")

    start, stop = reference[-cycles - 1], reference[-1]
    inside = oscillator[(oscillator >= start) & (oscillator <= stop)]
    if inside.size < 2:
        raise MeasurementError("fewer than two oscillator edges in the measurement span")

    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float((frequency / (ratio * fref) - 1.0) * 1e6)


# PHASE SPACING

def spacing_errors(phase_edges):
    """Error (s) of each adjacent spacing of a multiphase clock, against the period over the number of phases.

    phase_edges holds the rising edges of every phase in order, phase k lagging phase 0 by k / count of a period.
    Spacing k runs from phase k to phase k + 1, and the last one from the final phase to the next edge of phase 0.
    Each is averaged over the whole cycles of phase 0, and every cycle must hold exactly one edge of every other
    phase, in order. Edges outside the first and last edge of phase 0 are left out.
    """
    phases = [_edges(edges, f"phase {index}") for index, edges in enumerate(phase_edges)]
    count = len(phases)
    if count < 2:
        raise MeasurementError(f"{count} phases, two or more needed")
    first = phases[0]
    if first.size < 2:
        raise MeasurementError("phase 0 has fewer than two edges, so no whole cycle")

    cycles = first.size - 1
    grid = np.empty((cycles, count + 1))
    grid[:, 0] = first[:-1]
    grid[:, count] = first[1:]
    for index in range(1, count):
        edges = phases[index]
        after = np.searchsorted(edges, first, side="right")
        held = np.diff(after)
        if np.any(held != 1):
            cycle = int(np.argmax(held != 1))
            raise MeasurementError(f"phase {index} has {held[cycle]} edges in cycle {cycle} of phase 0, one needed")
        grid[:, index] = edges[after[:-1]]

    steps = np.diff(grid, axis=1)
    if np.any(steps <= 0):
        cycle, spacing = np.argwhere(steps <= 0)[0]
        raise MeasurementError(f"phase {(spacing + 1) % count} does not follow phase {spacing} in cycle {cycle}")
    period = (first[-1] - first[0]) / cycles
    return steps.mean(axis=0) - period / count


# REFERENCE SPUR

def spur_dbc(edges, fref, cycles=16):
    """Reference spur (dBc) of a clock from its rising-edge times, one edge a period.

    The window is the last `cycles` reference periods of the record. The line
    and the sinusoid at fref are fitted together, because a sinusoid over a
    short window leaks into a separately fitted slope and biases its amplitude.
    """
    edges = _edges(edges, "clock")
    if cycles < 4:
        raise MeasurementError(f"spur window of {cycles} reference cycles, 4 needed")
    available = math.floor((edges[-1] - edges[0]) * fref + 1e-6)
    if available < cycles:
        raise MeasurementError(f"record holds {available} reference cycles, {cycles} needed")

    window = edges[edges >= edges[-1] - cycles / fref]
    time = window - window[0]
    index = np.arange(window.size, dtype=float)
    angle = 2 * np.pi * fref * window
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    (_, period, cosine, sine), *_ = np.linalg.lstsq(basis, time, rcond=None)

    amplitude = math.hypot(cosine, sine)
    beta = 2 * np.pi * amplitude / period
    return float(20 * np.log10(beta / 2))


# SUPPLY POWER

def mean_power_mw(time, supply_current, vdd, start, stop):
    """Mean power (mW) delivered by a supply between start and stop.

    ngspice reports a voltage source's current as flowing into its + terminal,
    so a supply that delivers current reads negative and is negated here.
    """
    time = np.asarray(time, dtype=float)
    current = -np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal arrays of two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, current)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_current = np.concatenate([[ends[0]], current[inside], [ends[1]]])
    charge = np.sum((window_current[1:] + window_current[:-1]) * np.diff(window_time)) / 2
    return float(vdd * charge / (stop - start) * 1e3)


# PUMP CHARGE

def cycle_charges(time, current, period, start, cycles):
    """Charge (C) that a current carries in each of `cycles` whole periods from start, positive into the node.

    The current is that of a holding source, which ngspice gives as flowing into its + terminal, so a pump that
    sources into the held node reads positive.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and current must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not in increasing order")
    if not period > 0 or cycles < 1:
        raise MeasurementError(f"{cycles} cycles of {period:g} s asked for")
    stop = start + cycles * period
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")

    charges = []
    for cycle in range(cycles):
        low, high = start + cycle * period, start + (cycle + 1) * period
        inside = (time > low) & (time < high)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"fewer than ten points between {low:g} and {high:g} s")
        window_time = np.concatenate([[low], time[inside], [high]])
        window_current = np.concatenate([[np.interp(low, time, current)], current[inside],
                                         [np.interp(high, time, current)]])
        charges.append(float(np.sum((window_current[1:] + window_current[:-1]) * np.diff(window_time)) / 2))
    return charges


def settled_charge(charges, tolerance):
    """Mean of the last two cycle charges, which must agree within tolerance (C)."""
    if len(charges) < 2:
        raise MeasurementError("two or more cycles are needed to see that the charge has settled")
    last, before = charges[-1], charges[-2]
    if abs(last - before) > tolerance:
        raise MeasurementError(f"the charge still moves: {before * 1e18:.2f} aC, then {last * 1e18:.2f} aC")
    return 0.5 * (last + before)


# RUN SELECTION

def worst(runs, key, absolute=False):
    """Largest value of one figure over several runs, as (value, run).

    runs is a mapping of run name to figures, or a sequence of figure
    mappings, in which case the run is given by its index. With absolute set
    the largest magnitude wins and its signed value is returned.
    """
    items = runs.items() if isinstance(runs, Mapping) else enumerate(runs)
    chosen = None
    for run, figures in items:
        if key not in figures:
            raise MeasurementError(f"run {run!r} has no figure {key!r}")
        value = float(figures[key])
        if math.isnan(value):
            raise MeasurementError(f"run {run!r} gives NaN for {key!r}")
        size = abs(value) if absolute else value
        if chosen is None or size > chosen[0]:
            chosen = (size, value, run)
    if chosen is None:
        raise MeasurementError(f"no runs to take the worst {key!r} from")
    return chosen[1], chosen[2]


# BAND SEARCH REACH

def search_reach(centre, bottom, top, target=64):
    """How far a band's search count may lie from target with the target still inside the band, as (above, below).

    The count is taken with vint held at vref (centre). A target at the bottom of the band counts
    target * centre / bottom and one at the top target * centre / top.
    """
    values = {"centre": centre, "bottom": bottom, "top": top, "target": target}
    for name, value in values.items():
        if value is None or not math.isfinite(float(value)) or float(value) <= 0:
            raise MeasurementError(f"search reach: {name} is {value!r}")
    if not bottom < centre < top:
        raise MeasurementError(f"search reach: centre {centre:g} does not lie between {bottom:g} and {top:g}")
    return target * (centre / bottom - 1), target * (1 - centre / top)
