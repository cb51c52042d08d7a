"""Adjacent phase spacing of the ICO and its loaded buffers at 5 GHz, untrimmed, over fixed mismatch seeds."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nasrel import measure, mismatch, spice  # noqa: E402
from nasrel.waveform import MeasurementError, read_table  # noqa: E402
import blocks  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402

BENCHES = Path(__file__).resolve().parent
RATIO = 16
WORKERS = 2
# Against 1 ps runs of seed 6 at its lock point the spacing errors moved by at most 0.006 ps at tt and 0.045 ps
# at fast (-40 C), far inside the 5 ps row, for about half the CPU time.
STEP = oscillator.CORE_STEP
TOLERANCE = 0.01        # largest frequency error of a run that counts as 5 GHz
SEARCH_RUNS = 6         # runs a seed may take to reach 5 GHz; near a window end the gm fit needs more
PROBE_STOP = 0.7e-9     # s, the band DAC's current settles to 0.1% by 0.5 ns


# RUNS

@dataclasses.dataclass
class Run:
    band: int
    vint: float
    frequency: float
    dac: float          # A, band DAC into ictl
    gm: float           # A, transconductor into ictl
    buffer_swing: float
    errors: np.ndarray | None  # s, ph0 to ph1 first and ph7 to ph0 last
    folder: Path

    @property
    def current(self):
        return self.dac + self.gm


def seed_netlist(corner, seed, deck):
    """The seed's netlist copy and the deck that uses it.

    Each repeated instance (the eight phase buffers) gets a subcircuit of its own in the copy, so that the buffers
    differ from one another.
    """
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    cells = [name for name, _ in mismatch.subcircuits(mismatch.joined_lines(netlist)) if name]
    copies = {cell: count for cell, count in mismatch.instance_counts(deck, cells).items() if count > 1}
    for cell in copies:
        deck, _ = mismatch.separate_instances(deck, cell)
    text, _ = mismatch.mismatched(netlist, seed, spice.header_param(corner, "mismatch_sigma_v"), copies)
    (folder / "cells.spice").write_text(text)
    return deck


def simulate(corner, band, vint, seed=None, attempt=0, step=STEP):
    """One core run at band and vint, with the seed's threshold offsets if a seed is given, and its reading.

    A run too short for its frequency is run again longer, as for every core run (oscillator.longer_runs).
    """
    name = "nominal" if seed is None else f"seed{seed}"
    local = corner if seed is None else dataclasses.replace(corner, netlist=corner.folder / name / "cells.spice")
    edit = None if seed is None else (lambda deck: seed_netlist(corner, seed, deck))

    def run_point(stop, suffix):
        folder = corner.folder / name / f"run{attempt}{suffix}"
        spice.run(*oscillator.core_job(local, band, vint, stop, step, folder=folder, edit=edit))
        return reading(folder, corner, band, vint)
    return oscillator.longer_runs(run_point, oscillator.core_stop(band))


def reading(folder, corner, band, vint):
    """Frequency, currents and swing of a core run; its spacing errors are read only once it is at the target."""
    names = ["i(vsense_dac)", "i(vsense_gm)"] + [f"v(ph{k})" for k in range(oscillator.TAPS)]
    table = read_table(folder / "core.txt", names)
    time = table["time"]
    late = time >= oscillator.SETTLE_TIME
    edges = measure.crossings(time, table["v(ph0)"], corner.vdd / 2, "rise")
    edges = edges[edges >= oscillator.SETTLE_TIME]
    if edges.size < 3:
        raise oscillator.TooFewEdges(f"{folder}: phase 0 gave {edges.size} edges after start-up")
    currents = [blocks.mean_over(time, table[name], oscillator.SETTLE_TIME, time[-1]) for name in names[:2]]
    swing = min(np.ptp(table[name][late]) for name in names[2:])
    return Run(band, vint, (edges.size - 1) / (edges[-1] - edges[0]), *currents, swing, None, folder)


def spacing(run, corner):
    """The run with its eight spacing errors."""
    names = [f"v(ph{k})" for k in range(oscillator.TAPS)]
    table = read_table(run.folder / "core.txt", names)
    edges = []
    for name in names:
        rises = measure.crossings(table["time"], table[name], corner.vdd / 2, "rise")
        edges.append(rises[rises >= oscillator.SETTLE_TIME])
    return dataclasses.replace(run, errors=measure.spacing_errors(edges))


def dac_current(corner, band, vint):
    """The band DAC's current at a band, from a short unmismatched run."""
    job = oscillator.core_job(corner, band, vint, stop=PROBE_STOP)
    spice.run(*job)
    table = read_table(job[2] / "core.txt", ["i(vsense_dac)"])
    return blocks.mean_over(table["time"], table["i(vsense_dac)"], PROBE_STOP - 0.2e-9, PROBE_STOP)


# LOCK POINT OF EACH SEED

@dataclasses.dataclass
class Nominal:
    """The unmismatched core at this corner, from which each seed's next point is estimated."""
    target: float
    band: int
    vint: float
    window: tuple
    kico: float          # Hz/A
    gm_fit: np.ndarray   # transconductor current against vint, quadratic
    dac_base: float      # A, band DAC at band 0
    dac_step: float      # A, added by each band

    def dac(self, band):
        return self.dac_base + band * self.dac_step

    def gm(self, vint):
        return np.polyval(self.gm_fit, vint)


def next_point(nominal, runs):
    """The band and vint that should bring a seed to the target, from its runs so far.

    The ring sees only the sum of the DAC and transconductor currents, so the current that the target needs comes
    from the last two runs (or the nominal gain). A band already run gives its own DAC current, and any other band
    the nominal one scaled as in the last run. The transconductor is the nominal one shifted as in the last run.
    After the first run the band is chosen as the band search does, nearest the window centre, and it is then kept
    while it reaches the current inside the window. Beyond the whole range the end of the range is returned
    (the top of band 7, even where a dead DAC makes another band as strong), and in a gap between bands the
    nearest window end.
    """
    last = runs[-1]
    slope = nominal.kico
    if len(runs) > 1 and abs(runs[-2].current - last.current) > 1e-3 * last.current:
        slope = (runs[-2].frequency - last.frequency) / (runs[-2].current - last.current)
    need = last.current + (nominal.target - last.frequency) / slope
    scale = last.dac / nominal.dac(last.band)
    dac = {band: scale * nominal.dac(band) for band in range(oscillator.BANDS)}
    dac.update({run.band: run.dac for run in runs})
    shift = last.gm - nominal.gm(last.vint)

    low, high = nominal.window
    grid = np.linspace(low, high, 401)
    reach = nominal.gm(grid) + shift
    inside = {}
    for band in range(oscillator.BANDS):
        rest = need - dac[band]
        if reach[0] <= rest <= reach[-1]:
            inside[band] = float(np.interp(rest, reach, grid))
    if len(runs) > 1 and last.band in inside:
        return last.band, inside[last.band]
    if inside:
        band = min(inside, key=lambda band: abs(inside[band] - 0.5 * (low + high)))
        return band, inside[band]
    if all(need > dac[band] + reach[-1] for band in dac):
        return oscillator.BANDS - 1, high
    if all(need < dac[band] + reach[0] for band in dac):
        return 0, low
    ends = [(abs(dac[band] + reach[index] - need), band, vint)
            for band in range(oscillator.BANDS) for index, vint in ((0, low), (-1, high))]
    _, band, vint = min(ends)
    return band, float(vint)


def relock(corner, nominal, seed):
    """The seed's runs until one is within the tolerance of the target; the last is the one at the target if any."""
    band, vint = nominal.band, nominal.vint
    runs = []
    for attempt in range(SEARCH_RUNS):
        runs.append(simulate(corner, band, vint, seed, attempt))
        if at_target(runs[-1], nominal):
            return runs
        band, vint = next_point(nominal, runs)
        if any(run.band == band and abs(run.vint - vint) < 1e-6 for run in runs):
            break
    # A seed whose DAC steps outgrow its transconductor swing can leave the target in a gap between two bands, and the
    # search then alternates between them inside the window. The window end of each band on the target's side is
    # then the nearest the seed can come.
    for band, vint in window_ends(nominal, runs):
        runs.append(simulate(corner, band, vint, seed, len(runs)))
        if at_target(runs[-1], nominal):
            break
    return runs


def at_target(run, nominal):
    return abs(run.frequency / nominal.target - 1) <= TOLERANCE


def window_ends(nominal, runs):
    """The window end towards the target of every band run so far, nearest first, leaving out points already run."""
    low, high = nominal.window
    ends = {}
    for run in runs:
        vint = low if run.frequency > nominal.target else high
        ends[run.band] = (abs(run.frequency - nominal.target), vint)
    done = {(run.band, round(run.vint, 6)) for run in runs}
    return [(band, vint) for band, (_, vint) in sorted(ends.items(), key=lambda item: item[1][0])
            if (band, round(vint, 6)) not in done]


def missed(last, runs, nominal):
    """Why a seed's last run is not at the target, and whether the oscillator's range ends before it."""
    low, high = nominal.window
    where = f"{last.frequency / 1e9:.3f} GHz"
    if last.band == oscillator.BANDS - 1 and abs(last.vint - high) < 1e-6 and last.frequency < nominal.target:
        return f"reaches only {where} (band {last.band} at the window top)", True
    if last.band == 0 and abs(last.vint - low) < 1e-6 and last.frequency > nominal.target:
        return f"runs {where} at the slowest (band 0 at the window bottom)", True
    return f"runs {where} after {len(runs)} runs (band {last.band}, vint {last.vint:.4f} V)", False


def range_ends(corner, nominal, seed, runs):
    """The seed's runs at the top of band 7 and the bottom of band 0, reusing a relock run that sits at either."""
    low, high = nominal.window
    ends = []
    for band, vint, name in ((oscillator.BANDS - 1, high, "top"), (0, low, "bottom")):
        done = [run for run in runs if run.band == band and abs(run.vint - vint) < 1e-6]
        ends.append(done[0] if done else simulate(corner, band, vint, seed, name))
    return tuple(ends)


def attempt_relock(corner, nominal, seed):
    """The seed's relock runs and its two range ends, or the error that stopped them."""
    try:
        runs = relock(corner, nominal, seed)
        return runs, range_ends(corner, nominal, seed, runs), None
    except (spice.SimulationError, MeasurementError) as error:
        return [], None, str(error)


def mismatch_range(ends, seeds):
    """The lowest band 7 top and the highest band 0 bottom over the seeds, each as (Hz, seed).

    ends maps every seed to its (top, bottom) in Hz, and a seed without both fails the figure.
    """
    missing = [seed for seed in seeds if seed not in ends]
    if missing or not ends:
        raise MeasurementError(f"no range ends for seeds {missing or list(seeds)}")
    for seed, (top, bottom) in ends.items():
        if not (np.isfinite(top) and np.isfinite(bottom) and 0 < bottom < top):
            raise MeasurementError(f"seed {seed}: range ends {top!r} and {bottom!r} are not a range")
    high = min(ends, key=lambda seed: ends[seed][0])
    low = max(ends, key=lambda seed: ends[seed][1])
    return (ends[high][0], high), (ends[low][1], low)


def current_sigma_pct(gains):
    """Sample sigma of the seeds' band currents, each given as a share of the unmismatched current, in percent."""
    values = np.asarray(list(gains), dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} band currents give no sigma")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"band current shares {values.tolist()} are not all positive numbers")
    return 100 * float(np.std(values, ddof=1))


# FIGURES

def main():
    corner = spice.Corner.from_environment()
    sigma = spice.header_param(corner, "mismatch_sigma_v")
    seeds = spice.header_param(corner, "mismatch_seeds")
    if seeds != int(seeds) or seeds < 1:
        raise spice.SimulationError(f"mismatch_seeds = {seeds:g} is not a count")
    seeds = range(1, int(seeds) + 1)
    target = RATIO * corner.fref

    # NOMINAL LOCK POINT
    band = loop.LOCK_BANDS.get((RATIO, corner.name))
    if band is None:
        raise spice.SimulationError(f"no lock band is stored for N = {RATIO} at {corner.name}")
    low, high = oscillator.window(corner.vdd)
    points = oscillator.sweep(corner, [band], [low, 0.5 * (low + high), high], workers=WORKERS)
    table = blocks.band_table(points)
    vint = loop.table_vint(corner, band, table, target)
    probe = 0 if band > 0 else oscillator.BANDS - 1
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        centre = pool.submit(simulate, corner, band, vint)
        other = pool.submit(dac_current, corner, probe, vint)
        centre, other = spacing(centre.result(), corner), other.result()
    if abs(centre.frequency / target - 1) > TOLERANCE:
        raise spice.SimulationError(f"the unmismatched core runs at {centre.frequency / 1e9:.4f} GHz at band {band}, "
                                    f"vint {vint:.4f} V")
    step = (centre.dac - other) / (band - probe)
    gm_fit = np.polyfit([p.vint for p in points], [p.current - centre.dac for p in points], 2)
    nominal = Nominal(target, band, vint, (low, high), table.kico_hz_per_a, gm_fit, centre.dac - band * step, step)
    print(f"band = {band}")
    print(f"vint_v = {vint:.5f}")
    print(f"frequency_ghz = {centre.frequency / 1e9:.4f}")
    print(f"nominal_error_ps = {np.max(np.abs(centre.errors)) * 1e12:.3f}")
    print(f"mismatch_sigma_mv = {sigma * 1e3:g}")
    print(f"mismatch_seeds = {len(seeds)}")

    # SEEDS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda seed: attempt_relock(corner, nominal, seed), seeds))
    locked = {}
    failures = []
    unreached = []
    ends = {}
    gains = {}
    for seed, (runs, range_runs, failure) in zip(seeds, outcomes):
        if failure:
            failures.append(f"seed {seed} failed ({failure})")
            continue
        first, last = runs[0], runs[-1]
        top, bottom = range_runs
        ends[seed] = (top.frequency, bottom.frequency)
        gains[seed] = first.dac / nominal.dac(first.band)
        print(f"seed{seed}_start_ghz = {first.frequency / 1e9:.4f}")
        print(f"seed{seed}_dac_gain = {gains[seed]:.3f}")
        print(f"band7_top_seed{seed}_ghz = {top.frequency / 1e9:.4f}")
        print(f"band0_bottom_seed{seed}_ghz = {bottom.frequency / 1e9:.4f}")
        if not at_target(last, nominal):
            reason, out_of_range = missed(last, runs, nominal)
            (unreached if out_of_range else failures).append(f"seed {seed} {reason}")
            continue
        try:
            last = spacing(last, corner)
        except MeasurementError as error:
            failures.append(f"seed {seed}: {error}")
            continue
        locked[seed] = last
        print(f"seed{seed}_band = {last.band}")
        print(f"seed{seed}_error_ps = {np.max(np.abs(last.errors)) * 1e12:.3f}")

    with open(corner.folder / "spacing.csv", "w") as record:
        record.write("run,band,vint_v,frequency_ghz,spacing,error_ps\n")
        for name, run in [("nominal", centre)] + [(f"seed{seed}", run) for seed, run in locked.items()]:
            for index, error in enumerate(run.errors):
                record.write(f"{name},{run.band},{run.vint:.5f},{run.frequency / 1e9:.5f},{index},"
                             f"{error * 1e12:.4f}\n")

    if locked:
        errors = {(seed, index): {"error_ps": error * 1e12}
                  for seed, run in locked.items() for index, error in enumerate(run.errors)}
        worst, (worst_seed, worst_spacing) = measure.worst(errors, "error_ps", absolute=True)
        values = np.array([figures["error_ps"] for figures in errors.values()])
        print(f"locked_seeds = {len(locked)}")
        print(f"worst_seed = {worst_seed}")
        print(f"worst_spacing = {worst_spacing}")
        print(f"mean_abs_ps = {np.mean(np.abs(values)):.3f}")
        print(f"sigma_ps = {np.std(values):.3f}")
        print(f"buffer_swing_pct = {100 * min(run.buffer_swing for run in locked.values()) / corner.vdd:.2f}")
    # RANGE UNDER MISMATCH
    if not failures:
        (high, high_seed), (low, low_seed) = mismatch_range(ends, seeds)
        print(f"band_current_sigma_pct = {current_sigma_pct(gains.values()):.2f}")
        print(f"mismatch_range_high_ghz = {high / 1e9:.4f}")
        print(f"mismatch_range_high_seed = {high_seed}")
        print(f"mismatch_range_low_ghz = {low / 1e9:.4f}")
        print(f"mismatch_range_low_seed = {low_seed}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.0f}")

    # The row's figure only when every seed ran at the target. A seed that cannot reach it leaves the row
    # unmeasured, which fails it; a run or a measurement that failed fails the bench.
    if failures:
        raise spice.SimulationError("; ".join(failures))
    print(f"unreached_seeds = {len(unreached)}")
    if unreached:
        print(f"error_ps not given: {'; '.join(unreached)}")
        return
    print(f"error_ps = {abs(worst):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
