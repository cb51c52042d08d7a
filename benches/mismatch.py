"""Loop gain under the specification's mismatch: the loop-gain blocks and static charge over the fixed seeds, each seed
through the model."""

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
PUMP_CODES = [UNIT_CODES, SMALLEST_CODES]
STATIC_POINTS = ("bottom", "centre", "top")    # of the vint window, the centre at the seed's own vref
# The pump deck's currents are read over one whole period after the first. From the first period on they move by
# under 0.01% a period (seeds 1 and 2 at tt, four-period decks, mismatch bench on the cells of 306af28, schematic),
# and the shorter deck saves about a fifth of the bench's CPU.
PUMP_CYCLES = 2
# A seed's static charge reads three comparisons after the first and takes the last two. With its pump reference a
# few mV from nominal a seed's charge still moved by up to 0.52 aC between the first two (seed 14, icode 2, cells of
# e0c254c), where the nominal decks settle within the 0.5 aC that the comparison allows.
SEED_STATIC_CYCLES = 3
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


def static_vints(window, gm):
    """vint of the static charge deck at each of STATIC_POINTS, as blocks.measure takes them."""
    low, high = window
    if not low < gm["vref"] < high:
        raise MeasurementError(f"vref {gm['vref']!r} V lies outside the window {low:.4f} to {high:.4f} V")
    return [low, gm["vref"], high]


def charge_value(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: the static charge deck gave {value!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name}: the static charge deck gave {value!r}")
    return value


def static_table(runs, name, codes=INTEGRAL_CODES):
    """A static charge table from the deck's runs, keyed (point, icode): a row of charges (C, into Ci) at
    STATIC_POINTS for each icode from 1 to 15, None where not run."""
    rows = []
    for code in range(1, 16):
        if code not in codes:
            rows.append(None)
            continue
        row = []
        for point, place in enumerate(STATIC_POINTS):
            if (point, code) not in runs:
                raise MeasurementError(f"{name}: no static charge run at the window {place}, icode {code}")
            row.append(charge_value(runs[(point, code)].get("charge"), f"{name} at the window {place}, icode {code}"))
        rows.append(row)
    return rows


def static_spread(nominal_charges, tables, codes=INTEGRAL_CODES):
    """Sample sigma of the static charge over the seeds' tables, and |nominal| + 3 sigma, at each code and point.

    Returns {(icode, point): {"nominal", "sigma", "bound"}} in coulombs.
    """
    if not tables:
        raise MeasurementError("no seeds to take the static charge spread from")
    spread = {}
    for code in codes:
        nominal_row = nominal_charges[code - 1] if 1 <= code <= len(nominal_charges) else None
        if nominal_row is None or len(nominal_row) != len(STATIC_POINTS):
            raise MeasurementError(f"the nominal blocks give no static charge row at icode {code}")
        for point, place in enumerate(STATIC_POINTS):
            values = []
            for seed, table in tables.items():
                row = table[code - 1] if 1 <= code <= len(table) else None
                if row is None or len(row) != len(STATIC_POINTS):
                    raise MeasurementError(f"seed {seed} has no static charge row at icode {code}")
                values.append(charge_value(row[point], f"seed {seed} at the window {place}, icode {code}"))
            nominal = charge_value(nominal_row[point], f"nominal at the window {place}, icode {code}")
            deviation = sigma(values)
            spread[(code, point)] = {"nominal": nominal, "sigma": deviation, "bound": abs(nominal) + 3 * deviation}
    return spread


def worst_static(spread):
    """The (icode, point) of the largest |nominal| + 3 sigma; a tie goes to the lowest code, then point."""
    if not spread:
        raise MeasurementError("no static charge spread to take the worst from")
    for key, row in spread.items():
        if not np.isfinite(row["bound"]):
            raise MeasurementError(f"icode {key[0]} at the window {STATIC_POINTS[key[1]]} gives {row['bound']!r}")
    return max(sorted(spread), key=lambda key: spread[key]["bound"])


def shunt_option(deck):
    """The value of `.option rshunt` in a deck's text, or None without one."""
    match = blocks.SHUNT_LINE.search(deck)
    return match.group(1) if match else None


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


def seed_parameters(nominal, pumps, gm, static, seed):
    """The model's parameters of one seed: the nominal ones with the seed's pumps, transconductor and static charge.

    pumps maps each pump code pair to its deck's currents, gm is the seed's transconductor run, and static holds the
    seed's static charge runs, keyed (point, icode).
    """
    pumps = checked_pumps(pumps, f"seed {seed}")
    units = pump_units(pumps[UNIT_CODES])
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
        static_vint_v=static_vints(nominal.window_v, gm),
        static_charge_c=static_table(static, f"seed {seed}"),
        source=f"{nominal.source}; seed {seed}: pumps, transconductor, static charge and bias with its threshold "
               f"offsets",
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


def named(function, seed):
    """function, whose failures name the seed."""
    def run(*args):
        try:
            return function(*args)
        except (spice.SimulationError, MeasurementError) as error:
            raise type(error)(f"seed {seed}: {error}") from error
    return run


def seed_tasks(local, seed, vints):
    window = (vints[0], vints[-1])
    tasks = {
        (seed, "bias"): (lambda: blocks.settle_bias(local), ()),
        (seed, "gm"): (lambda: blocks.transconductor(local, vints), ()),
    }
    for codes in PUMP_CODES:
        tasks[(seed, codes)] = (lambda bias, codes=codes: blocks.pump_currents(local, bias, *codes, PUMP_CYCLES),
                                 ((seed, "bias"),))
    for code in INTEGRAL_CODES:
        for point in range(len(STATIC_POINTS)):
            tasks[(seed, "static", point, code)] = (
                lambda bias, gm, point=point, code=code: blocks.static_charge(
                    local, bias, static_vints(window, gm)[point], gm["vrefp"], code, cycles=SEED_STATIC_CYCLES),
                ((seed, "bias"), (seed, "gm")))
    return {name: (named(function, seed), needs) for name, (function, needs) in tasks.items()}


def task_seconds(results, seeds):
    """ngspice analysis time of the seeds' runs by kind, in seconds."""
    kinds = {"bias": [], "transconductor": [], "pumps": [], "static charge": []}
    for name, result in results.items():
        if name[0] not in seeds:
            continue
        kind = {"bias": "bias", "gm": "transconductor", "static": "static charge"}.get(name[1], "pumps")
        kinds[kind].append(result["analysis"])
    return {kind: sum(values) for kind, values in kinds.items()}


def gm_at(vint, current, point):
    return float(np.interp(point, vint, np.gradient(current, vint)))


def unshunted_charge(corner, bias, vint, vprop):
    """The nominal static charge at the smallest code without the deck's shunt, or None where ngspice finds no
    operating point without it."""
    try:
        return blocks.static_charge(corner, bias, vint, vprop, INTEGRAL_CODES[0], shunt=False)["charge"]
    except spice.SimulationError:
        log = corner.folder / f"static_v{vint:.4f}_icode{INTEGRAL_CODES[0]}_noshunt" / "static_charge.log"
        if log.is_file() and spice.OP_FAILED in log.read_text():
            return None
        raise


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
    # The shunt is a leak from every node that the deck reads as pump charge. The nominal decks run once more without
    # it at the smallest code, and the difference is its share; a deck that finds no operating point without it leaves
    # the share unmeasured, which is printed.
    shunt = shunt_option((blocks.BENCHES / "static_charge.sp").read_text())
    tasks = {}
    if shunt is not None:
        print(f"static charge deck has .option rshunt at {shunt} ohm, and its leak is in every charge below")
        for point, vint in enumerate(nominal.static_vint_v):
            tasks[("noshunt", point)] = (lambda vint=vint: unshunted_charge(local, bias, vint, nominal.vrefp_v), ())
    for seed in seeds:
        tasks.update(seed_tasks(seed_corner(corner, seed, sigma_v), seed, vints))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = blocks.schedule(tasks, WORKERS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seeds: {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f} s of CPU in "
          f"ngspice runs; analysis time " +
          ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in task_seconds(results, seeds).items()),
          file=sys.stderr)

    # SHUNT SHARE
    if shunt is not None:
        smallest = nominal.static_charge_c[INTEGRAL_CODES[0] - 1]
        for point, vint in enumerate(nominal.static_vint_v):
            name = f"static_shunt_share_v{1000 * vint:.0f}mv_icode{INTEGRAL_CODES[0]}"
            result = results[("noshunt", point)]
            if result is None:
                print(f"{name} not measured: the deck found no operating point without the shunt")
            else:
                print(f"{name}_ac = {(smallest[point] - result) * 1e18:.3f}")

    # NOMINAL MODEL
    figures, where = model_figures(nominal)
    for name, value in figures.items():
        print(f"nominal_{name} = {value:.4g}" if value is not None else f"nominal_{name} {where[name]}")

    # EACH SEED
    pumps = {}
    ratios = {}
    rows = {}
    tables = {}
    unmeasured = []
    for seed in seeds:
        gm = results[(seed, "gm")]
        pumps[seed] = {codes: results[(seed, codes)]["currents"] for codes in PUMP_CODES}
        static = {(point, code): results[(seed, "static", point, code)]
                  for point in range(len(STATIC_POINTS)) for code in INTEGRAL_CODES}
        parameters = seed_parameters(nominal, pumps[seed], gm, static, seed)
        parameters.save(corner.folder / f"seed{seed}" / "parameters.json")
        tables[seed] = parameters.static_charge_c
        for code in INTEGRAL_CODES:
            for vint, charge in zip(parameters.static_vint_v, tables[seed][code - 1]):
                print(f"seed{seed}_static_v{1000 * vint:.0f}mv_icode{code}_ac = {charge * 1e18:.3f}")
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

        # Static charge against the nominal blocks' own table at the same code and point
        spread = static_spread(nominal.static_charge_c, tables)
        for (code, point), row in spread.items():
            name = f"static_charge_{STATIC_POINTS[point]}_icode{code}"
            print(f"{name}_sigma_ac = {row['sigma'] * 1e18:.3f}")
            print(f"{name}_nominal_3sigma_ac = {row['bound'] * 1e18:.3f}")
        code, point = worst_static(spread)
        print(f"static_charge_worst_ac = {spread[(code, point)]['bound'] * 1e18:.3f}")
        print(f"static_charge_sigma_ac = {spread[(code, point)]['sigma'] * 1e18:.3f}")
        print(f"static_charge_worst at icode {code}, window {STATIC_POINTS[point]}: |nominal| "
              f"{abs(spread[(code, point)]['nominal']) * 1e18:.3f} aC plus three sigma")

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
