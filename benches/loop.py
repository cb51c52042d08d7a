"""Closed loop at N times fref (N = 16 in sign-off): the blocks at this corner, then the whole PLL on transistors."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nasrel import measure, mismatch, spice  # noqa: E402
from nasrel.waveform import read_table  # noqa: E402
from model import response  # noqa: E402
from model.codes import CODES  # noqa: E402
from model.loop import Pins, comparison_offsets, frequency_step_response, lock_vint, phase_step_response  # noqa: E402
import blocks  # noqa: E402
import noise  # noqa: E402
import oscillator  # noqa: E402

# Sign-off runs the loop at N = 16 (5 GHz). make loop-range sets NASREL_RATIO=8 for the bottom of the range.
RATIO = int(os.environ.get("NASREL_RATIO", "16"))
NSEL = (RATIO - 8) // 2
PHASE_ERROR = 150e-12   # reference leads the divider by this much at the first comparison
SETTLE_CYCLES = 44      # reference cycles of the closed-loop run: 28 to settle, then the measured cycles
# make loop-long sets NASREL_CYCLES=150 for the transistor run, long enough for the integral path to carry the static
# charge into the offset. The model's step rows stay at 44 cycles.
CYCLES = int(os.environ.get("NASREL_CYCLES", str(SETTLE_CYCLES)))
# make loop-long also sets NASREL_BAND to hold a lock point that the band search would not choose at this corner,
# such as band 1 at N = 12, fast, where vint sits near the window top and the integral current is smallest.
BAND = int(os.environ["NASREL_BAND"]) if os.environ.get("NASREL_BAND") else None
# The second case starts in lock with the first comparison aligned, and the reference 1% fast: large against the
# lock point's error, and still inside the reach of the lock band. The model runs it at every corner. On
# transistors it costs about 12 minutes of CPU a corner, which the sign-off run on two cores cannot spare, so it
# runs beside the first case only at the corners named in NASREL_STEP_CORNERS (make frequency-step).
FREQUENCY_STEP = 0.01
STEP_CYCLES = 20
STEP_CORNERS = [name for name in os.environ.get("NASREL_STEP_CORNERS", "").split(",") if name]
LOCK_CYCLES = 16
# The integral path takes hundreds of cycles to carry a fixed charge a comparison into the offset, so the model runs
# the static offset long and refuses a mean that still moves.
STATIC_CYCLES = 600
STATIC_DRIFT = 0.1e-12  # s, largest move of the mean offset over the last 16 comparisons
SPUR_CYCLES = 16
# The jitter row holds at the slow corner, and its estimate costs about 5 minutes of CPU a corner, so the model
# bench runs it there and at the corners named in NASREL_JITTER_CORNERS.
JITTER_CORNERS = ["slow"] + [name for name in os.environ.get("NASREL_JITTER_CORNERS", "").split(",") if name]
# Block runs at once in the model stage and before the transistor loop
WORKERS = int(os.environ.get("NASREL_WORKERS", "4"))
# The 44-cycle runs take a 2 ps step. At 2 ps a comparison's integral charge is off by up to 7 aC, with a sign that
# follows where the edges fall on the time grid, so make loop-long sets NASREL_STEP=1p for its 150-cycle runs.
MAX_STEP = os.environ.get("NASREL_STEP", "2p")  # the 16 ps reference edges keep it clear of a source corner (EDGE)
LANE_LOAD = "12f"
# Rise and fall of the reference source, here and in the block decks. It is even in ps because after each source
# corner ngspice takes 1.5 steps to reach the maximum step: at a 2 ps step, corners an odd number of ps apart are met
# by whole steps, and rounding then leaves the last time point about 1e-21 s short of the corner, a step that
# ngspice cannot converge ("timestep too small").
EDGE = 16e-12
START_TOLERANCE = 5e-12  # s, largest departure of the first comparison from the set error
REFINE_STEP = 0.01      # V either side of the first estimate of the lock vint
REFINE_STOP = 8e-9      # s, a longer core run for the refined points
RECORDED = ["v(ref)", "v(div)", "v(ph0)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.xsample.ta)", "v(xpll.xsample.tb)",
            "v(xpll.pump)", "v(xpll.vint)", "v(xpll.vprop)", "v(xpll.vref)", "v(xpll.vrefp)", "i(Vdd)",
            "v(xpll.xintegral.dmp)", "v(xpll.xproportional.du)", "v(xpll.xproportional.dd)", "v(xpll.vbpump)"]


# SETTINGS

def step_seconds(text):
    """The transient's maximum step (NASREL_STEP) in seconds."""
    try:
        step = spice.number(text)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"NASREL_STEP={text!r}: {error}") from None
    if step <= 0:
        raise spice.SimulationError(f"NASREL_STEP={text!r} is not a positive step")
    return step


def case_timeout(text):
    """Time-out of one transistor case in seconds: 3 hours at a 2 ps step, longer in proportion at a finer step."""
    return 3 * 3600 * 2e-12 / step_seconds(text)


def seed_number(text, count):
    """The mismatch seed that NASREL_SEED (text) names, one of the corner's count seeds."""
    if count != int(count) or count < 1:
        raise spice.SimulationError(f"mismatch_seeds = {count:g} is not a count")
    if not re.fullmatch(r"[0-9]+", text) or not 1 <= int(text) <= count:
        raise spice.SimulationError(f"NASREL_SEED={text!r}: the corner's mismatch seeds are 1 to {int(count)}")
    return int(text)


def seeded(corner, seed):
    """The corner with its cells at the seed's threshold offsets, drawn as seed_corner in mismatch.py draws them,
    so the loop runs the same part as the mismatch bench's seed."""
    text, _ = mismatch.mismatched(corner.netlist.read_text(), seed, spice.header_param(corner, "mismatch_sigma_v"))
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.folder / f"cells_seed{seed}.spice"
    netlist.write_text(text)
    return dataclasses.replace(corner, netlist=netlist)


# BLOCKS AT THIS CORNER

# The band nearest N times fref at the window centre at each corner, as the band search chooses it, read from the
# model bench's lock points with the wider band span (commit 258cec0), so the sign-off run starts from that band's
# own table. A ratio or corner not listed runs every band's core at the window centre and takes the nearest band.
LOCK_BANDS = {(16, "tt"): 4, (16, "slow"): 5, (16, "fast"): 4, (12, "tt"): 2, (12, "slow"): 2, (12, "fast"): 2,
              (8, "tt"): 0, (8, "slow"): 0, (8, "fast"): 0}


def lock_band(corner, target):
    band = BAND if BAND is not None else LOCK_BANDS.get((RATIO, corner.name))
    if band is not None:
        return band
    low, high = oscillator.window(corner.vdd)
    centres = oscillator.sweep(corner, range(oscillator.BANDS), [0.5 * (low + high)], workers=4)
    return min(centres, key=lambda p: abs(p.frequency - target)).band


def table_vint(corner, band, table, target):
    """The vint that puts the band on the target by a quadratic through the band's table."""
    low, high = oscillator.window(corner.vdd)
    if not table.frequency_hz[0] <= target <= table.frequency_hz[-1]:
        raise spice.SimulationError(f"band {band} runs {table.frequency_hz[0] / 1e9:.4f} to "
                                    f"{table.frequency_hz[-1] / 1e9:.4f} GHz and misses {target / 1e9} GHz")
    fit = np.polyfit(table.vint_v, table.frequency_hz, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-12 and low <= r.real <= high]
    if not roots:
        raise spice.SimulationError(f"band {band}: the fit of its table has no root for {target / 1e9} GHz")
    return roots[0]


def lock_point(corner, bias, target, band, table):
    """The vint that puts the band on the target: a quadratic through the band's table (the model bench's three
    core runs), then two refining runs at the loop's own step that start from the settled bias (bias)."""
    low, high = oscillator.window(corner.vdd)
    vint = table_vint(corner, band, table, target)

    # A quadratic through three points of a 0.25 V window misses the target by up to a percent, which the
    # integral path would take hundreds of cycles to remove. Two longer runs beside the estimate pin it down.
    near = [max(low, vint - REFINE_STEP), min(high, vint + REFINE_STEP)]
    pair = oscillator.sweep(corner, [band], near, workers=2, stop=REFINE_STOP, step=MAX_STEP, bias=bias)
    oscillator.write_points(pair, corner.folder / "tuning.csv")
    (v0, f0), (v1, f1) = [(p.vint, p.frequency) for p in pair]
    vint = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    if not low <= vint <= high:
        raise spice.SimulationError(f"band {band}: refined vint {vint:.4f} V is outside the window")
    return vint


# OPERATING POINT

def operating_point(corner, band, vint):
    """Every node of the PLL at DC, with preset set and the counter's output held low.

    A DC solution of the whole loop does not converge: the dynamic nodes of the TSPC counter and the Cp plates
    that only a switch reaches have no DC path. With preset closing the Cp resets and the counter swapped for a
    held output, the rest solves. The loop run then pins every node to these values (and the counter's own nodes
    low) for its first operating point, and the counter settles in its first few input cycles.
    """
    folder = corner.folder / "operating_point"
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "cells" / "nasrel_pll.sp").read_text()
    held = re.sub(r"^Xcounter .*$", "Vheld div vss 0", top, flags=re.MULTILINE)
    if held == top:
        raise spice.SimulationError("nasrel_pll.sp has no Xcounter line to hold")
    (folder / "held_top.sp").write_text(held)
    deck = loop_deck(corner, band, vint, {}, None, 0, None, preset=corner.vdd, top=folder / "held_top.sp")
    log = spice.run(deck, "op", folder, 1800, ["op run done"], oscillator.op_retries(deck))
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        name = match.group(1).lower()
        if name.startswith("xpll.") and "#" not in name and not name.startswith("xpll.xcounter"):
            values[name] = float(match.group(2))
    if len(values) < 50:
        raise spice.SimulationError(f"the operating point gave only {len(values)} node voltages")
    return values


# TRANSISTOR LOOP

def loop_deck(corner, band, vint, initial, first_edge, stop, record, preset=0.0, top=None, single_edge=False,
              fref=None):
    vdd = corner.vdd
    level = lambda value, bit: vdd if (value >> bit) & 1 else 0.0  # noqa: E731
    pins = {"settle": 0.0, "preset": preset}
    pins.update({f"band{b}": level(band, b) for b in range(3)})
    pins.update({f"nsel{b}": level(NSEL, b) for b in range(3)})
    icode, pcode = CODES[band]
    pins.update({f"icode{b}": level(icode, b) for b in range(4)})
    pins.update({f"pcode{b}": level(pcode, b) for b in range(4)})
    period = 1 / (fref or corner.fref)
    if first_edge is None:
        reference = "Vrefsrc refsrc 0 0"
    elif single_edge:
        reference = f"Vrefsrc refsrc 0 pwl(0 0 {first_edge:.6e} 0 {first_edge + EDGE:.6e} {{vdd}})"
    else:
        reference = (f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {first_edge:.6e} {EDGE:.6e} {EDGE:.6e} "
                     f"{period / 2 - EDGE:.6e} {period:.6e})")
    phases = " ".join(f"ph{k}" for k in range(8))
    order = ["settle", "preset"] + [f"band{b}" for b in range(3)] + [f"nsel{b}" for b in range(3)] + \
        [f"icode{b}" for b in range(4)] + [f"pcode{b}" for b in range(4)]
    lines = [
        f"* closed loop {corner.name} band {band}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {top or ROOT / 'cells' / 'nasrel_pll.sp'}",
        f".include {ROOT / 'benches' / 'reference_driver.sp'}",
        "",
        "* SUPPLIES AND REGISTER PINS",
        "Vdd vdd 0 {vdd}",
        "Vctl vctl 0 {vdd}",
        "Ven enable 0 {vdd}",
    ]
    lines += [f"V{name} {name} 0 {pins[name]}" for name in order]
    lines += [
        "",
        "* REFERENCE THROUGH A REAL DRIVER",
        reference,
        "Xref refsrc ref vctl reference_driver",
        "Cw_ref ref 0 {cwire}",
        "",
        "* PLL AND LANE LOADS",
        f"Xpll vdd 0 ref enable settle preset band0 band1 band2 nsel0 nsel1 nsel2 "
        f"icode0 icode1 icode2 icode3 pcode0 pcode1 pcode2 pcode3 {phases} div nasrel_pll",
    ]
    lines += [f"Clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    lines += [f"Cw_ph{k} ph{k} 0 {{cwire}}" for k in range(8)]
    lines += [
        "Cw_div div 0 {cwire}",
        f".ic v(xpll.vint)={vint:.5f}",
        # The reference source is low at t = 0, so the driver starts with mid at its supply and ref low. Left free
        # beside the pinned loop, the slow operating point came out of gmin stepping with mid at 0.05 V, ref high
        # and megaamperes in the driver's supply, and the run stopped at 80 fs ("trouble with node xref.mid").
        ".ic v(xref.mid)={vdd}",
        ".ic v(ref)=0",
    ]
    lines += [f".ic v({net})={value:.6g}" for net, value in initial.items() if net != "xpll.vint"]
    lines += oscillator.start_guess("xpll.")
    # The same shunt as the oscillator and block benches, in the operating point and in the run. Without it the
    # DC solution fails at fast, -40 C, and the band DAC's filtered gate, whose resistor drops a fraction of a
    # millivolt from it, would start apart from the core runs that pin the lock vint.
    lines.append(oscillator.SHUNT)
    if record is None:
        analysis = ["op", "print all", "echo op run done"]
    else:
        analysis = [
            f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {record} " + " ".join(RECORDED),
            "echo loop run done",
        ]
    lines += ["", ".option method=trap", ".control"] + analysis + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Counter nets that static gates drive from the stored state, left to the operating point
COUNTER_STATIC = ("in", "nsel0", "nsel1", "nsel2", "out", "yb", "ma", "mab", "mab1", "mab2", "mb", "mb1", "mb2")
COUNTER_HIGH = ("xq", "yy")
# Every detector net with ref and div low and both flip-flops cleared: the clock delays at rest, the dynamic
# nodes precharged, the reset released, and up and dn low with upb and dnb high.
DETECTOR_LOW = ("qu", "qd", "refd", "divd", "ku", "kd", "kyu", "kyd", "nr", "r1", "rst", "ub", "db")
DETECTOR_HIGH = ("qbu", "qbd", "refx", "divx", "mu", "md", "yu", "yd", "rstb", "r2", "ua", "da")
DETECTOR_PINS_LOW = ("up", "dn")
DETECTOR_PINS_HIGH = ("upb", "dnb")


def start_state(corner, initial):
    """Nodes pinned at t = 0 so that the detector's first comparison is a reference edge against a divider edge.

    The counter starts just after div fell: the y bit has just fallen, so its clock to the phase toggle is high,
    and the toggle holds its output high, which puts div low until the next round of the counter. Both detector
    flip-flops start cleared, with every other detector net at the level that state gives it. Left to the operating
    point, div can start high and the detector takes t = 0 as a divider edge, and the detector's keeper loops can
    solve between the rails (up 0.065 V and upb 0.367 V at slow with doubled wires), a state that no run holds.
    """
    state = dict(initial)
    counter = blocks.subckt_nets(corner.netlist, "counter", COUNTER_STATIC)
    state.update({f"xpll.xcounter.{net}": 0.0 for net in counter})
    state.update({f"xpll.xcounter.{net}": corner.vdd for net in COUNTER_HIGH})
    inner = set(blocks.subckt_nets(corner.netlist, "pfd", ["ref", "div", "up", "upb", "dn", "dnb"]))
    named = set(DETECTOR_LOW + DETECTOR_HIGH)
    if inner != named:
        raise spice.SimulationError(f"the detector's start state names {', '.join(sorted(named - inner)) or 'no'} "
                                    f"extra nets and misses {', '.join(sorted(inner - named)) or 'none'}")
    state.update({f"xpll.xpfd.{net}": 0.0 for net in DETECTOR_LOW})
    state.update({f"xpll.xpfd.{net}": corner.vdd for net in DETECTOR_HIGH})
    state.update({f"xpll.{net}": 0.0 for net in DETECTOR_PINS_LOW})
    state.update({f"xpll.{net}": corner.vdd for net in DETECTOR_PINS_HIGH})
    return state


def first_divider_edge(corner, band, vint, initial):
    """Where the divider's first rising edge falls, and how late the reference driver is.

    The reference source stays low until one rising edge near the end of the run, after the divider's first edge,
    so the same run gives the delay from the source to the detector's ref input under the loop's own load.
    """
    folder = corner.folder / "loop_start"
    stop = 6e-9
    probe = stop - 0.8e-9
    deck = loop_deck(corner, band, vint, initial, probe, stop, "start.txt", single_edge=True)
    spice.run(deck, "start", folder, 1800, ["loop run done"], oscillator.op_retries(deck))
    table = read_table(folder / "start.txt", ["v(div)", "v(ref)"])
    level = corner.vdd / 2
    if table["v(div)"][0] > level:
        raise spice.SimulationError("div starts high, so the detector would take t = 0 as a divider edge")
    divider = measure.crossings(table["time"], table["v(div)"], level, "rise")[0]
    reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")[0]
    if divider > probe:
        raise spice.SimulationError(f"the divider's first edge at {divider * 1e9:.3f} ns comes after the probe edge")
    return divider, reference - probe


def transistor_start(corner, band, vint, bias):
    """Initial node voltages, the divider's first edge and the reference driver's delay.

    The switched-capacitor pump reference has no DC path, so an operating point alone leaves it far from its
    running state: the bias nodes start where the block benches' 32-cycle bias settle (bias) ended.
    """
    initial = operating_point(corner, band, vint)
    initial.update({f"xpll.{net}": value for net, value in bias.items()})
    # The band DAC's filtered gate holds its start for microseconds, so its nodes are left to the run's own
    # operating point on the settled bias, as in the core runs that pin the lock vint, not the held loop's.
    initial = {net: value for net, value in initial.items() if not net.startswith("xpll.xdac.")}
    # The integral pump's nodes are left to it too. Pinned where the held loop put them, with preset on vint and
    # the pump biased from the held loop's vbpump, the dump follower starts out of balance and dmp swings 90 to 110
    # mV from vint through the first dozen comparisons.
    initial = {net: value for net, value in initial.items() if not net.startswith("xpll.xintegral.")}
    # So are the proportional pump's. The held loop's vbpump is far from the settled one (0.58 against 0.32 V at
    # slow), so its servos' gates start for other currents: pinned there, du started 66 mV above the pump node and
    # dd 83 mV below it, and the servos took over 40 comparisons to slew back.
    initial = {net: value for net, value in initial.items() if not net.startswith("xpll.xproportional.")}
    initial.update({f"xpll.ring{k}": 0.0 if k < 4 else corner.vdd for k in range(8)})
    initial = start_state(corner, initial)
    divider_edge, driver_delay = first_divider_edge(corner, band, vint, initial)
    return initial, divider_edge, driver_delay


def transistor_case(corner, band, vint, start, name, phase_error, fref, cycles):
    """One closed-loop transient whose first comparison has the divider phase_error late; its recorded table."""
    initial, divider_edge, driver_delay = start
    first_edge = divider_edge - phase_error - driver_delay
    stop = first_edge + (cycles + 0.25) / fref
    folder = corner.folder / name
    deck = loop_deck(corner, band, vint, initial, first_edge, stop, f"{name}.txt", fref=fref)
    spice.run(deck, name, folder, case_timeout(MAX_STEP), ["loop run done"], oscillator.op_retries(deck))
    table = read_table(folder / f"{name}.txt", RECORDED)
    half = corner.vdd / 2
    table["reference"] = measure.crossings(table["time"], table["v(ref)"], half, "rise")
    table["divider"] = measure.crossings(table["time"], table["v(div)"], half, "rise")
    first = table["divider"][0] - table["reference"][0]
    if abs(first - phase_error) > START_TOLERANCE:
        raise measure.MeasurementError(f"{name}: the first comparison has the divider {first * 1e12:.1f} ps after "
                                       f"the reference, against {phase_error * 1e12:.1f} ps set")
    return table


def transistor_loop(corner, band, vint, bias, frequency_step):
    """The phase-step case, and with frequency_step the frequency-step case beside it; both tables, and the CPU."""
    start = transistor_start(corner, band, vint, bias)
    cases = [("loop", PHASE_ERROR, corner.fref, CYCLES)]
    if frequency_step:
        cases.append(("frequency_step", 0.0, corner.fref * (1 + FREQUENCY_STEP), STEP_CYCLES))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = [pool.submit(transistor_case, corner, band, vint, start, *case) for case in cases]
        tables = [future.result() for future in futures]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return tables, cpu


def loop_figures(corner, table):
    """Lock, spur, power and start figures of the phase-step case."""
    time = table["time"]
    half = corner.vdd / 2
    reference, divider = table["reference"], table["divider"]
    output = measure.crossings(time, table["v(ph0)"], half, "rise")
    tail = reference[-LOCK_CYCLES - 1:]
    window = (time >= tail[0]) & (time <= tail[-1])
    return {
        "initial_phase_error_ps": (divider[0] - reference[0]) * 1e12,
        "first_up_ps": measure.pulse_width(time, table["v(xpll.up)"], half, reference[0] - 50e-12) * 1e12,
        "first_dn_ps": measure.pulse_width(time, table["v(xpll.dn)"], half, reference[0] - 50e-12) * 1e12,
        "phase_error_ps": measure.phase_error_ps(reference, divider, LOCK_CYCLES),
        "frequency_error_ppm": abs(measure.frequency_error_ppm(output, reference, RATIO, corner.fref,
                                                               LOCK_CYCLES)),
        "spur_dbc": measure.spur_dbc(output, corner.fref, SPUR_CYCLES),
        "power_mw": measure.mean_power_mw(time, table["i(Vdd)"], corner.vdd, tail[0], tail[-1]),
        "vref_ripple_mv": 1e3 * np.ptp(table["v(xpll.vref)"][window]),
        "vrefp_ripple_mv": 1e3 * np.ptp(table["v(xpll.vrefp)"][window]),
        "vint_final_v": float(np.interp(tail[-1], time, table["v(xpll.vint)"])),
    }


def trajectory_error_pct(predicted, offsets, scale):
    """Largest difference of two offset trajectories over their common cycles, as a share of scale."""
    count = min(len(predicted), len(offsets))
    if count < LOCK_CYCLES:
        raise measure.MeasurementError(f"only {count} comparisons to set the model against the transistors")
    difference = np.abs(np.array(predicted[:count]) - np.array(offsets[:count]))
    return 100 * difference.max() / scale


# MODEL

def model_figures(parameters):
    """Bandwidth and peaking of every band at both ends of its reach, and the loop bench's phase step at every lock
    point, with the stored codes."""
    rows = response.every_band(parameters, CODES)
    if not rows:
        raise spice.SimulationError("no band reaches the 2.5 to 5.0 GHz output range")
    for row in rows:
        name = f"band{row['band']}_{row['end']}"
        print(f"{name}_ghz = {row['frequency'] / 1e9:.4g}")
        print(f"{name}_bandwidth_mhz = {row['bandwidth'] / 1e6:.4g}")
        print(f"{name}_peaking_db = {row['peaking']:.4g}")
    steps = response.every_lock_point(parameters, CODES, PHASE_ERROR, SETTLE_CYCLES, LOCK_CYCLES)
    if {row['ratio'] for row in steps} != set(response.RATIOS):
        raise spice.SimulationError("some N has no band that reaches N times fref inside the vint window")
    for row in steps:
        name = f"settle_n{row['ratio']}_band{row['band']}"
        print(f"{name}_vint_v = {row['vint']:.4f}")
        print(f"{name}_ps = {row['offset'] * 1e12:.4g}")
        print(f"{name}_ppm = {row['frequency_error'] * 1e6:.4g}")
    if not parameters.static_charge_c:
        raise spice.SimulationError("the parameters carry no static charge, so the static offset cannot be judged")
    statics = response.every_static_offset(parameters, CODES, STATIC_CYCLES, LOCK_CYCLES)
    for row in statics:
        name = f"static_n{row['ratio']}_band{row['band']}"
        print(f"{name}_ps = {row['offset'] * 1e12:.4g}")
        print(f"{name}_drift_ps = {row['drift'] * 1e12:.3g}")
        if abs(row["drift"]) > STATIC_DRIFT:
            raise spice.SimulationError(f"N = {row['ratio']} band {row['band']}: the offset still moves "
                                        f"{row['drift'] * 1e12:.3g} ps after {STATIC_CYCLES} cycles")
    return {
        "static_offset_ps": max(abs(row["offset"]) for row in statics) * 1e12,
        "peaking_db": max(row["peaking"] for row in rows),
        "bandwidth_min_mhz": min(row["bandwidth"] for row in rows) / 1e6,
        "bandwidth_max_mhz": max(row["bandwidth"] for row in rows) / 1e6,
        "settle_error_ps": max(row["offset"] for row in steps) * 1e12,
        "settle_frequency_ppm": max(abs(row["frequency_error"]) for row in steps) * 1e6,
    }


def cold_start(corner, parameters):
    """Cold start with band search, the logic closed around the model at this corner's parameters.

    The logic bench's cold-start cases run at N = 8, 12 and 16, and the slowest lock counts.
    """
    folder = corner.folder / "cold_start"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "parameters.json"
    parameters.save(path)
    cases = ["cold_start_n8", "cold_start_n12", "cold_start_n16"]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), "--parameters", str(path),
                             "--tests", ",".join(cases)], capture_output=True, text=True, timeout=1800,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "logic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the cold-start run of the logic failed, see {folder / 'logic.log'}")
    values = spice.measures(result.stdout)
    if values.get("failures", 1) != 0:
        raise spice.SimulationError(f"a cold start did not lock, see {folder / 'logic.log'}")
    times = [values.get(f"{case}_us") for case in cases]
    if None in times:
        raise spice.SimulationError(f"the cold-start run printed no lock time, see {folder / 'logic.log'}")
    return max(times)


def model_start(parameters, band):
    """The band's stored codes and the model's own lock vint for the target."""
    icode, pcode = CODES[band]
    return Pins(band=band, nsel=NSEL, icode=icode, pcode=pcode), lock_vint(parameters, band, RATIO * parameters.fref_hz)


def model_offsets(parameters, band, cycles):
    """The model's comparison offsets from the loop run's start: in lock at its own vint, the divider 150 ps late."""
    return phase_step_response(parameters, *model_start(parameters, band), PHASE_ERROR, cycles)


def model_step_offsets(parameters, band, cycles):
    """The model's offsets of the frequency-step case: in lock at its own vint, the reference FREQUENCY_STEP fast."""
    return frequency_step_response(parameters, *model_start(parameters, band), FREQUENCY_STEP, cycles)


def main(stage):
    corner = spice.Corner.from_environment()
    if RATIO not in response.RATIOS:
        raise spice.SimulationError(f"NASREL_RATIO={RATIO}: the counter divides by 8, 10, 12, 14 or 16")
    if BAND is not None and BAND not in CODES:
        raise spice.SimulationError(f"NASREL_BAND={BAND}: the band table holds bands {min(CODES)} to {max(CODES)}")
    step_seconds(MAX_STEP)  # a garbled NASREL_STEP fails here, before any run

    # One seed's part in place of the nominal cells. No copies are drawn, so the eight phase buffers share one set of
    # offsets, as they do in the block decks. The divider loads in nasrel_pll.sp and the reference driver are not
    # among the cells and stay nominal.
    if os.environ.get("NASREL_SEED") is not None:
        seed = seed_number(os.environ["NASREL_SEED"], spice.header_param(corner, "mismatch_seeds"))
        corner = seeded(corner, seed)
        print(f"seed = {seed}")

    if stage == "model":
        bias = blocks.settle_bias(dataclasses.replace(corner, folder=corner.folder / "blocks"))
        parameters = blocks.measure(corner, workers=WORKERS, bias=bias)
        parameters.save(corner.folder / "parameters.json")
        figures = model_figures(parameters)
        figures["lock_time_us"] = cold_start(corner, parameters)
        if corner.name in JITTER_CORNERS:
            # A failed estimate leaves the jitter rows unmeasured, and the model's other rows still stand.
            try:
                figures["jitter_ps"] = noise.estimate(corner, parameters, bias, CODES) * 1e12
            except spice.SimulationError as error:
                print(f"jitter not estimated: {error}")
        figures["bench_cpu_s"] = spice.cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    bias = blocks.settle_bias(dataclasses.replace(corner, folder=corner.folder / "blocks"))
    target = RATIO * corner.fref
    band = lock_band(corner, target)
    # The loop run's prediction needs the static charge of its own band's integral code only.
    parameters = blocks.measure(corner, workers=WORKERS, bands=[band], bias=bias,
                                static_codes=[code for code in CODES[band][:1] if code])
    vint = lock_point(corner, bias["state"], target, band, parameters.bands[band])
    print(f"ratio = {RATIO}")
    print(f"lock_band = {band}")
    print(f"lock_vint_v = {vint:.5f}")

    predicted = model_offsets(parameters, band, CYCLES)
    step_predicted = model_step_offsets(parameters, band, STEP_CYCLES)
    step_on_transistors = corner.name in STEP_CORNERS

    tables, cpu = transistor_loop(corner, band, vint, bias["state"], step_on_transistors)
    offsets = comparison_offsets(list(tables[0]["reference"]), list(tables[0]["divider"]))
    figures = loop_figures(corner, tables[0])
    figures["loop_cpu_s"] = cpu
    figures["model_error_pct"] = trajectory_error_pct(predicted, offsets, PHASE_ERROR)
    write_trajectories(corner.folder / "trajectories.csv", predicted, offsets)

    # FREQUENCY STEP (project figures)
    figures["frequency_step_pct"] = 100 * FREQUENCY_STEP
    figures["frequency_step_model_peak_ps"] = 1e12 * max(abs(value) for value in step_predicted)
    if step_on_transistors:
        step_offsets = comparison_offsets(list(tables[1]["reference"]), list(tables[1]["divider"]))
        peak = max(abs(value) for value in step_offsets)
        figures["frequency_step_peak_ps"] = 1e12 * peak
        figures["frequency_step_final_ps"] = 1e12 * step_offsets[-1]
        figures["frequency_step_model_error_pct"] = trajectory_error_pct(step_predicted, step_offsets, peak)
        write_trajectories(corner.folder / "frequency_step.csv", step_predicted, step_offsets)
    figures["bench_cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def write_trajectories(path, predicted, offsets):
    """The model's and the transistors' offsets over their common cycles, for the datasheet plots."""
    with open(path, "w") as table:
        table.write("cycle,model_ps,transistors_ps\n")
        for cycle, (model, transistors) in enumerate(zip(predicted, offsets)):
            table.write(f"{cycle},{model * 1e12:.4f},{transistors * 1e12:.4f}\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["model", "loop"])
    stage = parser.parse_args().stage
    try:
        main(stage)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"{stage} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
