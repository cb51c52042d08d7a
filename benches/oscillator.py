"""Oscillator characterisation shared by the ico and loop benches."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nasrel import spice
from nasrel.measure import crossings
from nasrel.waveform import MeasurementError, read_table

BENCHES = Path(__file__).resolve().parent
TAPS = 8

# At -40 C the DC solution of the whole core fails at some points even from a good start. A 1 GOhm shunt on every
# node (under 1 nA at 0.7 V) lets it converge.
SHUNT = ".option rshunt=1e9"
BANDS = 8
SETTLE_TIME = 1e-9     # s left for start-up before edges count; the ring settles within 0.95 ns at every corner
# A core run's length by band. After start-up it must hold three rising edges of ph0 at the band's slowest, and
# so three periods wherever the first edge falls. The slowest of each band is the bottom of its window at fast with
# passives +20%, -40 C (ico bench at that crossing, release run of commit 727be8c, band DAC base 0.10 mA): 0.88,
# 1.43, 1.96, 2.49 and 2.99 GHz for bands 0 to 4, higher above. Each length leaves at least 4% of frequency below
# those (band 2), and band 0's holds three periods down to 0.86 GHz. The core runs are most of the ico, spacing and
# model benches' CPU, and 2.1 ns in place of 3 ns costs about a fifth less, for frequencies within 10 ppm of the
# longer run (band 1, tt).
# A point slower than its band's length allows (a lower band current than drawn, as in a planted fault or a seed far
# out) is run again at twice the length, up to LONGER_RUNS times, rather than left without a figure.
CORE_STOPS = {0: 4.5e-9, 1: 3.3e-9, 2: 2.6e-9, 3: 2.3e-9}
CORE_STOP = 2.1e-9     # s, bands 4 to 7: three periods down to 2.7 GHz
LONGER_RUNS = 2
# A 2 ps step reads every band's frequency within 1000 ppm of a 1 ps run (975 ppm at the top of band 7, fast, -40 C,
# 6.8 GHz, always low) and the swings within 5 mV, for 0.6 of the CPU time. Runs that set a lock point take the
# loop's own step instead.
CORE_STEP = "2p"


def window(vdd):
    """The vint window and its centre."""
    low = 0.20
    high = vdd - 0.25
    return low, high


def start_guess(prefix=""):
    """Nodesets for the DC solution: the ring in its hold state, the ICO input near mid-range and the band DAC's
    gate line near its value.

    Without them the operating point fails at -40 C, where the ring's symmetric point is hardest to find.
    """
    lines = [f".nodeset v({prefix}ictl)=0.3"]
    lines += [f".nodeset v({prefix}xdac.{net})={{vdd-0.375}}" for net in ("mirror_gate", "mirror_out")]
    lines += [f".nodeset v({prefix}ring{k})=" + ("0" if k < TAPS // 2 else "{vdd}") for k in range(TAPS)]
    return lines


NODESET = re.compile(r"^\.nodeset\b.*\n?", re.MULTILINE | re.IGNORECASE)
OTHER_NODESET = re.compile(r"^\.nodeset\b(?!\s+v\(ictl\)=[^ ]*\s*$).*\n?", re.MULTILINE | re.IGNORECASE)


def op_retries(deck):
    """Other starts for a deck with the ICO whose operating point fails from its nodesets: none, and then the ICO
    input's guess alone. gmin and source stepping solve some points (mismatch seeds, -40 C) from no start, or from
    that one guess, where the start guessed for the nominal circuit leads them astray. Only the starts that differ
    from the deck and from each other are given, so a deck without nodesets has none."""
    retries = []
    for label, text in (("bare", NODESET.sub("", deck)), ("ictl", OTHER_NODESET.sub("", deck))):
        if text != deck and text not in [seen for _, seen in retries]:
            retries.append((label, text))
    return retries


def write_state(folder, state):
    """bias_state.inc for a deck that starts from a settled bias: an .ic line for each net, or none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".ic v({net})={value:.6g}" for net, value in (state or {}).items()]
    (folder / "bias_state.inc").write_text("\n".join(["* SETTLED BIAS", *lines]) + "\n")


def core_stop(band):
    """The core run's length for a band: the slower bands run longer."""
    return CORE_STOPS.get(band, CORE_STOP)


class TooFewEdges(spice.SimulationError):
    """A core run that ended before phase 0 gave three rising edges after start-up."""


def core_job(corner, band, vint, stop=None, step=CORE_STEP, bias=None, suffix="", folder=None, edit=None):
    """A spice.run job of core.sp at one band and vint, from a settled bias (node voltages) where bias is given.

    folder is the run's own (under the corner's ico folder by default), and edit, where given, rewrites the deck
    (the spacing bench's mismatched netlist).
    """
    if stop is None:
        stop = core_stop(band)
    if folder is None:
        folder = corner.folder / "ico" / f"band{band}_v{vint:.4f}{suffix}"
    write_state(folder, bias)
    text = spice.plain_deck(BENCHES / "core.sp", corner, {"band": band, "vint": vint, "stop": stop, "step": step})
    if edit is not None:
        text = edit(text)
    return text, "core", folder, 3600, ["core run done"], op_retries(text)


def longer_runs(run_point, stop):
    """run_point(stop, suffix), run again at twice the stop while its run ends with too few edges (TooFewEdges),
    up to LONGER_RUNS times, each longer run in a folder of its own named by suffix."""
    for longer in range(LONGER_RUNS + 1):
        try:
            return run_point(stop, f"_long{longer}" if longer else "")
        except TooFewEdges:
            if longer == LONGER_RUNS:
                raise
            stop *= 2


@dataclass
class Point:
    band: int
    vint: float
    frequency: float      # Hz, from phase 0's buffer output
    current: float        # A into the ICO's input
    tap_swing: float      # V, smallest over the taps
    buffer_swing: float   # V, smallest over the buffer outputs
    supply_current: float  # A, whole core


def analyse(path, corner, band, vint):
    names = ["v(ictl)", "i(vsense_dac)", "i(vsense_gm)", "i(vdd)"] + \
        [f"v(ring{k})" for k in range(TAPS)] + [f"v(ph{k})" for k in range(TAPS)]
    table = read_table(path, names)
    time = table["time"]
    start = SETTLE_TIME
    late = time >= start
    edges = crossings(time, table["v(ph0)"], corner.vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise TooFewEdges(f"band {band} vint {vint}: phase 0 gave {len(edges)} edges after start-up")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    span = (time >= edges[0]) & (time <= edges[-1])
    current = _mean(time, table["i(vsense_dac)"] + table["i(vsense_gm)"], span)
    supply = _mean(time, -table["i(vdd)"], span)
    taps = min(table[f"v(ring{k})"][late].max() - table[f"v(ring{k})"][late].min() for k in range(TAPS))
    outputs = min(table[f"v(ph{k})"][late].max() - table[f"v(ph{k})"][late].min() for k in range(TAPS))
    return Point(band, vint, frequency, current, taps, outputs, supply)


def _mean(time, value, mask):
    return np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def core_point(corner, band, vint, stop=None, step=CORE_STEP, bias=None):
    """One core run at band and vint and its reading, run longer where it is too short for its frequency."""
    def run_point(stop, suffix):
        job = core_job(corner, band, vint, stop, step, bias, suffix)
        spice.run(*job)
        return analyse(job[2] / "core.txt", corner, band, vint)
    return longer_runs(run_point, stop if stop is not None else core_stop(band))


def sweep(corner, bands, vints, workers=2, stop=None, step=CORE_STEP, bias=None):
    """Core runs at every band and vint, at most `workers` at a time, each as core_point runs it."""
    pairs = [(band, vint) for band in bands for vint in vints]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda pair: core_point(corner, *pair, stop, step, bias), pairs))


def transconductor_sweeps(corner, folder, points):
    """The vint sweep of transconductor.sp, and its vprop sweeps at points evenly across the window."""
    low, high = window(corner.vdd)
    text = spice.plain_deck(BENCHES / "transconductor.sp", corner, {"low": low, "high": high, "points": points})
    log = spice.run(text, "transconductor", folder, 1800, ["transconductor run done"], op_retries(text))
    try:
        vint = read_table(folder / "gm_vint.txt", ["i(vsense_gm)", "v(vref)", "v(vrefp)"], scale="v-sweep")
        vprop = [read_table(folder / f"gm_vprop{index}.txt", ["i(vsense_gm)", "v(vprop)", "v(vrefp)", "v(vint)"],
                            scale="v-sweep") for index in range(points)]
    except MeasurementError as error:
        raise spice.SimulationError(f"transconductor: {error}") from error
    for index, table in enumerate(vprop):
        level = low + index * (high - low) / (points - 1)
        if abs(table["v(vint)"][0] - level) > 1e-6:
            raise spice.SimulationError(f"transconductor: vprop sweep {index} ran at vint {table['v(vint)'][0]:.5f} V, "
                                        f"not {level:.5f} V")
    return vint, vprop, log


def gm_curves(corner):
    """Current against vint, current against vprop about vrefp at the window centre, and vref."""
    vint, vprop, _ = transconductor_sweeps(corner, corner.folder / "gm", 3)
    centre = vprop[1]
    vref = float(np.median(vint["v(vref)"]))
    return (vint["time"], vint["i(vsense_gm)"]), (centre["time"], centre["i(vsense_gm)"]), vref


def slope(x, y):
    return np.gradient(y, x)


def write_points(points, path):
    """Tuning data for the datasheet plots."""
    with open(path, "w") as table:
        table.write("band,vint_v,frequency_ghz,current_ma,tap_swing_v,buffer_swing_v,supply_ma\n")
        for p in points:
            table.write(f"{p.band},{p.vint:.5f},{p.frequency / 1e9:.5f},{p.current * 1e3:.5f},"
                        f"{p.tap_swing:.4f},{p.buffer_swing:.4f},{p.supply_current * 1e3:.4f}\n")
