"""Loop gain under the specification's mismatch: the loop-gain blocks over the fixed seeds, each seed through the model."""

import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import response  # noqa: E402
from model.codes import CODES  # noqa: E402
from model.parameters import Band  # noqa: E402
from nasrel import mismatch, spice  # noqa: E402
from nasrel.waveform import MeasurementError  # noqa: E402
import blocks  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402

WORKERS = int(os.environ.get("NASREL_WORKERS", "4"))
INTEGRAL_CODES = sorted({icode for icode, _ in CODES.values() if icode})
UNIT_CODES = (blocks.ICODE, blocks.PCODE)
SMALLEST_CODES = (INTEGRAL_CODES[0], min(pcode for _, pcode in CODES.values() if pcode))
# The pump deck runs at the model's unit codes and at the smallest codes in use, and once more at every other integral
# code in use, so that each integral code's up/dn difference reaches its static charge.
PUMP_CODES = [UNIT_CODES, SMALLEST_CODES] + [(icode, blocks.PCODE) for icode in INTEGRAL_CODES
                                             if icode not in (UNIT_CODES[0], SMALLEST_CODES[0])]
# The pump deck's currents are read over one whole period after the first. From the first period on they move by
# under 0.01% a period (seeds 1 and 2 at tt, four-period decks, mismatch bench on the cells of 306af28, schematic),
# and the shorter deck saves about a fifth of the bench's CPU.
PUMP_CYCLES = 2
# A table point closer than this to an end of the seed's sweep gives way to the end itself.
END_SPACING = 1e-3      # V


# MEASUREMENTS

def relative_sigma_pct(values):
    """Sample sigma (n - 1) of positive values, as a share of their mean, in percent."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} values give no sigma")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"values {values.tolist()} are not all positive numbers")
    return 100 * float(np.std(values, ddof=1) / np.mean(values))


def sigma(values):
    """Sample sigma (n - 1) of signed values."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} values give no sigma")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"values {values.tolist()} are not all numbers")
    return float(np.std(values, ddof=1))


def difference_pct(up, dn):
    """Up minus dn as a share of their mean, in percent."""
    if not (up > 0 and dn > 0):
        raise MeasurementError(f"up {up!r} A and dn {dn!r} A are not both positive")
    return 200 * (up - dn) / (up + dn)


def extreme(figures, key, lowest=False):
    """The highest (or lowest) value of one figure over the seeds, as (value, seed)."""
    if not figures:
        raise MeasurementError(f"no seeds to take {key} from")
    chosen = None
    for seed, values in figures.items():
        if key not in values:
            raise MeasurementError(f"seed {seed} has no figure {key}")
        value = float(values[key])
        if not np.isfinite(value):
            raise MeasurementError(f"seed {seed} gives {value} for {key}")
        if chosen is None or (value < chosen[0] if lowest else value > chosen[0]):
            chosen = (value, seed)
    return chosen


def rising_curve(vint, current, name):
    vint = np.asarray(vint, dtype=float)
    current = np.asarray(current, dtype=float)
    if vint.ndim != 1 or vint.shape != current.shape or vint.size < 2:
        raise MeasurementError(f"{name}: {vint.size} vint and {current.size} current points")
    if not (np.all(np.isfinite(vint)) and np.all(np.isfinite(current))):
        raise MeasurementError(f"{name}: the curve holds NaN or infinite values")
    if np.any(np.diff(vint) <= 0) or np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{name}: the current does not rise with vint")
    return vint, current


def remap_band(band, nominal_vint, nominal_current, seed_vint, seed_current):
    """The band's table for a seed, whose transconductor gives the ring another current at each vint.

    Each table point moves to the vint at which the seed's transconductor gives the ring control current that the
    nominal one gives at that point, and keeps its frequency. Both ends of the seed's sweep are added, so that the
    table spans the window, at the frequency that the nominal table gives for their current (beyond the table, by
    the band's incremental gain). A point that moves beyond the sweep is left to the end point.
    """
    if not band.vint_v:
        return band
    nominal_vint, nominal_current = rising_curve(nominal_vint, nominal_current, "nominal transconductor")
    seed_vint, seed_current = rising_curve(seed_vint, seed_current, "seed transconductor")
    if not (nominal_vint[0] <= band.vint_v[0] and band.vint_v[-1] <= nominal_vint[-1]):
        raise MeasurementError("the band table reaches beyond the nominal transconductor sweep")
    if not band.kico_hz_per_a > 0:
        raise MeasurementError(f"the band's gain is {band.kico_hz_per_a!r} Hz/A")
    currents = np.interp(band.vint_v, nominal_vint, nominal_current)

    def frequency(current):
        if current < currents[0]:
            return band.frequency_hz[0] + band.kico_hz_per_a * (current - currents[0])
        if current > currents[-1]:
            return band.frequency_hz[-1] + band.kico_hz_per_a * (current - currents[-1])
        return float(np.interp(current, currents, band.frequency_hz))

    low, high = seed_vint[0], seed_vint[-1]
    points = {low: frequency(seed_current[0]), high: frequency(seed_current[-1])}
    for current, value in zip(currents, band.frequency_hz):
        vint = float(np.interp(current, seed_current, seed_vint))
        if low + END_SPACING < vint < high - END_SPACING:
            points[vint] = value
    vints = sorted(points)
    return Band(vint_v=[float(v) for v in vints], frequency_hz=[float(points[v]) for v in vints],
                kico_hz_per_a=band.kico_hz_per_a)


def seed_static_charge(nominal_charges, width, nominal_differences, seed_differences):
    """The static charge table of a seed: the nominal table plus the change of each code's integral up minus dn
    current, which flows for the reset width at every comparison in lock. Positive charge goes into Ci."""
    charges = []
    for code, row in enumerate(nominal_charges, start=1):
        if row is None:
            charges.append(None)
            continue
        if code not in nominal_differences or code not in seed_differences:
            raise MeasurementError(f"no integral up/dn difference at icode {code}")
        shift = width * (seed_differences[code] - nominal_differences[code])
        charges.append([charge + shift for charge in row])
    return charges


def checked_pumps(runs, name):
    """The pump deck's currents at each code pair, refused unless every pump gave a current."""
    for codes in PUMP_CODES:
        if codes not in runs:
            raise MeasurementError(f"{name}: no pump run at icode {codes[0]}, pcode {codes[1]}")
        for source, current in runs[codes].items():
            if not (np.isfinite(current) and current > 0):
                raise MeasurementError(f"{name}: {source} at icode {codes[0]}, pcode {codes[1]} gave {current!r} A")
    return runs


def pump_units(currents):
    """Integral and proportional currents of one code step, from the pump deck at the unit codes."""
    return {path: 0.5 * (currents[f"{path}_up"] + currents[f"{path}_dn"]) / code
            for path, code in (("integral", UNIT_CODES[0]), ("proportional", UNIT_CODES[1]))}


def seed_parameters(nominal, pumps, nominal_pumps, gm, seed):
    """The model's parameters of one seed: the nominal ones with the seed's pumps, transconductor and static charge.

    pumps and nominal_pumps map each pump code pair to its deck's currents; gm is the seed's transconductor run.
    """
    pumps = checked_pumps(pumps, f"seed {seed}")
    nominal_pumps = checked_pumps(nominal_pumps, "nominal")
    units = pump_units(pumps[UNIT_CODES])
    differences = {name: {icode: currents["integral_up"] - currents["integral_dn"]
                          for (icode, _), currents in runs.items()}
                   for name, runs in (("seed", pumps), ("nominal", nominal_pumps))}
    bands = [remap_band(band, nominal.gmi_vint_v, nominal.gmi_current_a, gm["vint"], gm["current"])
             for band in nominal.bands]
    return dataclasses.replace(
        nominal,
        vref_v=gm["vref"],
        vrefp_v=gm["vrefp"],
        icode_unit_a=units["integral"],
        pcode_unit_a=units["proportional"],
        gmp_a_per_v=list(gm["gmp"]),
        gmi_vint_v=[float(v) for v in gm["vint"]],
        gmi_current_a=[float(i) for i in gm["current"]],
        bands=bands,
        static_charge_c=seed_static_charge(nominal.static_charge_c, nominal.reset_width_s, differences["nominal"],
                                           differences["seed"]),
        source=f"{nominal.source}; seed {seed}: pumps, transconductor and bias with its threshold offsets",
    )


# MODEL

def model_figures(parameters):
    """Worst bandwidth, peaking, step settling and static offset over every band and lock point, with the stored
    codes, as the model bench reads them. The static offset is None where its mean still moves."""
    try:
        bands = response.every_band(parameters, CODES)
        steps = response.every_lock_point(parameters, CODES, loop.PHASE_ERROR, loop.SETTLE_CYCLES, loop.LOCK_CYCLES)
        statics = response.every_static_offset(parameters, CODES, loop.STATIC_CYCLES, loop.LOCK_CYCLES)
    except ValueError as error:
        raise spice.SimulationError(f"the model: {error}") from error
    if not bands:
        raise spice.SimulationError("no band reaches the 2.5 to 5.0 GHz output range")
    if {row["ratio"] for row in steps} != set(response.RATIOS):
        raise spice.SimulationError("some N has no band that reaches N times fref inside the vint window")
    narrow = min(bands, key=lambda row: row["bandwidth"])
    wide = max(bands, key=lambda row: row["bandwidth"])
    peak = max(bands, key=lambda row: row["peaking"])
    step = max(steps, key=lambda row: row["offset"])
    figures = {
        "bandwidth_min_mhz": narrow["bandwidth"] / 1e6,
        "bandwidth_max_mhz": wide["bandwidth"] / 1e6,
        "peaking_db": peak["peaking"],
        "settle_error_ps": step["offset"] * 1e12,
        "static_offset_ps": None,
    }
    where = {
        "bandwidth_min_mhz": f"band {narrow['band']} {narrow['end']}",
        "bandwidth_max_mhz": f"band {wide['band']} {wide['end']}",
        "peaking_db": f"band {peak['band']} {peak['end']}",
        "settle_error_ps": f"N = {step['ratio']} band {step['band']}",
    }
    moving = [row for row in statics if abs(row["drift"]) > loop.STATIC_DRIFT]
    row = max(statics, key=lambda row: abs(row["offset"]))
    where["static_offset_ps"] = f"N = {row['ratio']} band {row['band']}"
    if moving:
        worst = max(moving, key=lambda row: abs(row["drift"]))
        where["static_offset_ps"] = (f"still moves {worst['drift'] * 1e12:.3g} ps at N = {worst['ratio']} band "
                                     f"{worst['band']} after {loop.STATIC_CYCLES} cycles (largest mean "
                                     f"{abs(row['offset']) * 1e12:.3g} ps, {where['static_offset_ps']})")
    else:
        figures["static_offset_ps"] = abs(row["offset"]) * 1e12
    return figures, where


# RUNS

def seed_corner(corner, seed, sigma_v):
    """The corner with the seed's own folder and netlist: every device of the eleven cells offset, without copies,
    so the pump deck's up and dn instances of a pump share its offsets."""
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = mismatch.mismatched(corner.netlist.read_text(), seed, sigma_v)
    (folder / "cells.spice").write_text(text)
    return dataclasses.replace(corner, netlist=folder / "cells.spice", folder=folder)


def seed_tasks(local, seed, vints):
    tasks = {
        (seed, "bias"): (lambda: blocks.settle_bias(local), ()),
        (seed, "gm"): (lambda: blocks.transconductor(local, vints), ()),
    }
    for codes in PUMP_CODES:
        tasks[(seed, codes)] = (lambda bias, codes=codes: blocks.pump_currents(local, bias, *codes, PUMP_CYCLES),
                                 ((seed, "bias"),))
    return tasks


def gm_at(vint, current, point):
    return float(np.interp(point, vint, np.gradient(current, vint)))


def main():
    corner = spice.Corner.from_environment()
    sigma_v = spice.header_param(corner, "mismatch_sigma_v")
    count = spice.header_param(corner, "mismatch_seeds")
    if count != int(count) or count < 1:
        raise spice.SimulationError(f"mismatch_seeds = {count:g} is not a count")
    seeds = list(range(1, int(count) + 1))
    low, high = oscillator.window(corner.vdd)
    centre = 0.5 * (low + high)
    vints = [float(v) for v in np.linspace(low, high, blocks.VINT_POINTS)]
    start = time.monotonic()

    # NOMINAL BLOCKS
    local = dataclasses.replace(corner, folder=corner.folder / "blocks")
    bias = blocks.settle_bias(local)
    nominal = blocks.measure(corner, workers=WORKERS, bias=bias, static_codes=INTEGRAL_CODES)
    nominal.save(corner.folder / "parameters.json")

    # SEEDS
    # The nominal pumps run again at every code pair, in a folder of their own beside the model's blocks.
    own = dataclasses.replace(corner, folder=corner.folder / "nominal")
    tasks = {("nominal", codes): (lambda codes=codes: blocks.pump_currents(own, bias, *codes, PUMP_CYCLES), ())
             for codes in PUMP_CODES}
    for seed in seeds:
        tasks.update(seed_tasks(seed_corner(corner, seed, sigma_v), seed, vints))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = blocks.schedule(tasks, WORKERS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seeds: {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f} s of CPU in "
          f"ngspice runs", file=sys.stderr)
    nominal_pumps = {codes: results[("nominal", codes)]["currents"] for codes in PUMP_CODES}

    # NOMINAL MODEL
    figures, where = model_figures(nominal)
    for name, value in figures.items():
        print(f"nominal_{name} = {value:.4g}" if value is not None else f"nominal_{name} {where[name]}")

    # EACH SEED
    pumps = {}
    ratios = {}
    rows = {}
    unmeasured = []
    for seed in seeds:
        gm = results[(seed, "gm")]
        pumps[seed] = {codes: results[(seed, codes)]["currents"] for codes in PUMP_CODES}
        parameters = seed_parameters(nominal, pumps[seed], nominal_pumps, gm, seed)
        parameters.save(corner.folder / f"seed{seed}" / "parameters.json")
        gmp = parameters.gmp(centre)
        gmi = gm_at(parameters.gmi_vint_v, parameters.gmi_current_a, centre)
        ratios[seed] = gmp / gmi
        for (icode, pcode) in (UNIT_CODES, SMALLEST_CODES):
            currents = pumps[seed][(icode, pcode)]
            for path, code in (("integral", f"icode{icode}"), ("proportional", f"pcode{pcode}")):
                for side in ("up", "dn"):
                    print(f"seed{seed}_{path}_{side}_{code}_ua = {currents[f'{path}_{side}'] * 1e6:.4g}")
        print(f"seed{seed}_gmp_centre_ms = {gmp * 1e3:.4g}")
        print(f"seed{seed}_gmi_centre_ms = {gmi * 1e3:.4g}")
        rows[seed], places = model_figures(parameters)
        for name, value in rows[seed].items():
            if value is None:
                unmeasured.append(f"seed {seed}: static offset {places[name]}")
                print(f"seed{seed}_{name} not measured: {places[name]}")
            else:
                print(f"seed{seed}_{name} = {value:.4g}")
        print(f"seed {seed} worst rows at: " + ", ".join(f"{name} {place}" for name, place in places.items()))

    # SPREAD OVER THE SEEDS
    print(f"mismatch_sigma_mv = {sigma_v * 1e3:g}")
    print(f"mismatch_seeds = {len(seeds)}")
    # A run of one seed (signoff sim --at mismatch_seeds=1) has no spread, and its worst rows still stand.
    if len(seeds) < 2:
        print("spread over the seeds not given: one seed")
    else:
        printed = set()
        for (icode, pcode) in (UNIT_CODES, SMALLEST_CODES):
            for path, code in (("integral", f"icode{icode}"), ("proportional", f"pcode{pcode}")):
                if (path, code) in printed:   # the unit and smallest codes can share an icode
                    continue
                printed.add((path, code))
                for side in ("up", "dn"):
                    values = [pumps[seed][(icode, pcode)][f"{path}_{side}"] for seed in seeds]
                    print(f"{path}_{side}_{code}_sigma_pct = {relative_sigma_pct(values):.3g}")
                if path == "integral":
                    differences = [difference_pct(pumps[seed][(icode, pcode)]["integral_up"],
                                                  pumps[seed][(icode, pcode)]["integral_dn"]) for seed in seeds]
                    print(f"integral_difference_icode{icode}_sigma_pct = {sigma(differences):.3g}")
        print(f"gmp_gmi_centre_sigma_pct = {relative_sigma_pct(ratios.values()):.3g}")

    # WORST OVER THE SEEDS
    measured = {seed: {name: value for name, value in figures.items() if value is not None}
                for seed, figures in rows.items()}
    for name, key, lowest in (("bandwidth_min_mhz", "bandwidth_min_mhz", True),
                              ("bandwidth_max_mhz", "bandwidth_max_mhz", False),
                              ("peaking_db", "peaking_db", False),
                              ("settle_error_ps", "settle_error_ps", False)):
        value, seed = extreme(measured, key, lowest)
        print(f"mismatch_{name} = {value:.4g}")
        print(f"mismatch_{name.rsplit('_', 1)[0]}_seed = {seed}")
    if unmeasured:
        print(f"mismatch_static_offset_ps not given: {'; '.join(unmeasured)}")
    else:
        value, seed = extreme(measured, "static_offset_ps")
        print(f"mismatch_static_offset_ps = {value:.4g}")
        print(f"mismatch_static_offset_seed = {seed}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.0f}")
    print(f"mismatch bench: {time.monotonic() - start:.0f} s of wall time with {WORKERS} workers", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
