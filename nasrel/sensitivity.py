"""Impulse sensitivity of an oscillator from kicked and unkicked transients, and .noise tables."""

import numpy as np

from nasrel.waveform import MeasurementError, read_table


# KICKS

def kick_sources(label, node, times, charge, width):
    """Current sources that each push `charge` into node as a triangle of the given width, starting at times."""
    peak = 2 * charge / width
    return [f"Ikick_{label}_{index} 0 {node} pwl(0 0 {start:.6e} 0 {start + width / 2:.6e} {peak:.6e} "
            f"{start + width:.6e} 0)" for index, start in enumerate(times)]


def _jump(time, value, start, width):
    if not (time[0] <= start and start + width <= time[-1]):
        raise MeasurementError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not hold the kick at {start:.4g} s")
    before, after = np.interp([start, start + width], time, value)
    return after - before


def node_capacitance(reference, probed, starts, width, charge):
    """Capacitance (F) that a node shows to kicks of `charge` over `width`, from runs without and with them.

    reference and probed are (time, voltage) of the node. Each kick's step is the node's rise over the kick in the
    probed run less its rise over the same span in the reference run, and the capacitance is the charge over the
    mean step. Any conductance on the node reads as a little more capacitance, which is the load a kick meets.
    """
    if not charge > 0 or not width > 0:
        raise MeasurementError(f"a probe of {charge:.3g} C over {width:.3g} s cannot size a node")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.size == 0:
        raise MeasurementError("no probe kicks")
    steps = []
    for time, value in (reference, probed):
        time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
        if time.ndim != 1 or time.shape != value.shape or time.size < 2:
            raise MeasurementError("a probe run needs equal 1-D time and voltage arrays")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
            raise MeasurementError("a probe run holds a value that is not finite or a time out of order")
        steps.append(np.array([_jump(time, value, start, width) for start in starts]))
    step = steps[1] - steps[0]
    if np.any(step <= 0):
        raise MeasurementError(f"a probe kick of {charge:.3g} C did not raise its node ({step.min():.3g} V)")
    return charge / step.mean()


def kick_charge(capacitance, vdd, fraction):
    """Charge (C) that moves a node of the given capacitance by fraction of vdd."""
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise MeasurementError(f"no kick for a node of {capacitance!r} F")
    if not (np.isfinite(vdd) and vdd > 0 and 0 < fraction < 0.1):
        raise MeasurementError(f"no kick of {fraction!r} of {vdd!r} V")
    return fraction * vdd * capacitance


def _pairs(reference, kicked, period):
    """(reference time, kicked minus reference) of every crossing, list by list."""
    pairs = []
    for before, after in zip(reference, kicked):
        before, after = np.sort(before), np.sort(after)
        count = min(len(before), len(after))
        if count < 2 or abs(len(before) - len(after)) > 1:
            raise MeasurementError(f"{len(before)} crossings against {len(after)}: the runs cannot be paired")
        shift = after[:count] - before[:count]
        if np.any(np.abs(shift) > period / 4):
            raise MeasurementError(f"a crossing moved by {np.abs(shift).max() * 1e12:.1f} ps, over a quarter "
                                   "period: the kick is not small or the runs are not paired")
        pairs += zip(before[:count], shift)
    return np.array(sorted(pairs))


def _level(pairs, start, end):
    inside = (pairs[:, 0] > start) & (pairs[:, 0] < end)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than four crossings between {start:.4g} and {end:.4g} s")
    return pairs[inside, 1].mean()


def _period(zero, before):
    settled = zero[zero < before]
    if settled.size < 3:
        raise MeasurementError("fewer than three rising crossings before the first kick")
    return float(np.mean(np.diff(settled[-3:])))


def phase_of(time, zero, period):
    """Phase (cycles) at a time, counted from the last rising crossing in zero before it."""
    before = zero[zero <= time]
    if before.size == 0:
        raise MeasurementError(f"no rising crossing before {time:.4g} s")
    return ((time - before[-1]) / period) % 1.0


def impulse_sensitivity(reference, kicked, zero, kicks, spacing, charge):
    """Phase (cycles, from 0 to 1) and sensitivity (rad/C) of every kick, ordered by phase, and the period.

    reference and kicked are lists of crossing times (one array for each tap and edge) of the runs without and
    with the kicks; zero holds the kicked run's rising crossings that set phase 0. Kick k lands at kicks[k], the
    next one spacing later. A kick's shift is the mean crossing shift from one period after it to the next kick,
    less the same mean after the kick before, so a slow tail of one kick is counted in the next window.
    A kick that delays the crossings has a negative sensitivity.
    """
    kicks = np.asarray(kicks, dtype=float)
    zero = np.sort(np.asarray(zero, dtype=float))
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kicks must be two or more, in time order")
    period = _period(zero, kicks[0])
    if spacing < 1.25 * period:
        raise MeasurementError(f"kicks {spacing * 1e12:.1f} ps apart leave no window at a {period * 1e12:.1f} ps period")
    pairs = _pairs(reference, kicked, period)
    starts = np.concatenate([[kicks[0] - period], kicks + period])
    ends = np.concatenate([[kicks[0]], kicks[1:], [kicks[-1] + spacing]])
    shifts = np.diff([_level(pairs, start, end) for start, end in zip(starts, ends)])
    phases = np.array([phase_of(kick, zero, period) for kick in kicks])
    values = -2 * np.pi * shifts / period / charge
    order = np.argsort(phases)
    return phases[order], values[order], period


def single_kick(reference, kicked, zero, kick, start, end, charge):
    """Phase and sensitivity of one kick at time kick, read from start to end, after its tail has settled."""
    zero = np.sort(np.asarray(zero, dtype=float))
    period = _period(zero, kick)
    pairs = _pairs(reference, kicked, period)
    shift = _level(pairs, start, end) - _level(pairs, kick - period, kick)
    return phase_of(kick, zero, period), -2 * np.pi * shift / period / charge


def periodic(phases, values, at):
    """Linear interpolation of samples over one period (phases in cycles) at the phases `at`."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.tile(values, 3))


# NOISE TABLES

def noise_table(path):
    """Frequency and every column of a `.noise` table written with `wrdata ... all` (values in V/sqrt(Hz))."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise MeasurementError(f"{path}: not a noise table (no frequency column)")
    names = lines[0].split()
    table = read_table(path, [name for name in names if name.startswith("onoise_")], scale="frequency")
    if "onoise_spectrum" not in names:
        raise MeasurementError(f"{path}: no onoise_spectrum column")
    return table


def device_densities(table):
    """Each noisy element's share of the output noise power (V^2/Hz), by its name without 'onoise_'.

    ngspice prints an element's total beside its parts (name_id, name_1overf, ...), so a total is a column that
    other columns extend. The shares must add up to the output spectrum.
    """
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise MeasurementError("the noise table gives no element's share (pts_per_summary not set)")
    shares = {name[len("onoise_"):]: table[name] ** 2 for name in totals}
    spectrum = table["onoise_spectrum"] ** 2
    if np.any(np.abs(sum(shares.values()) / spectrum - 1) > 1e-3):
        raise MeasurementError("the elements' shares do not add up to the output spectrum")
    return shares
