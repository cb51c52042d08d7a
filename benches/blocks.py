import dataclasses
import os
import re
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.codes import CODES  # noqa: E402
from model.parameters import Band, Parameters  # noqa: E402
from nasrel import spice  # noqa: E402
from nasrel.measure import crossings, cycle_charges, pulse_width, settled_charge  # noqa: E402
from nasrel.waveform import MeasurementError, read_table  # noqa: E402
import oscillator  # noqa: E402

VINT_POINTS = 5         # gmp and the signal-path pole, which move most across the window
TABLE_POINTS = 3        # each band's tuning table; against five points the model's rows moved by under 0.04 dB
LOCK_BAND = 5
ICODE, PCODE = CODES[LOCK_BAND]   # the loop run's pump codes
PUMP_CYCLES = 4
DETECTOR_CYCLES = 3
STATIC_CYCLES = 2       # read after the first comparison, which starts from a forced state
STATIC_TOLERANCE = 0.5e-18  # C, largest difference of the two read comparisons

# Sign-off measures the static charge at the integral codes of the band table, which are all the loop uses. make
# static-charge sets NASREL_STATIC_CODES=all for every code, at five times the CPU.
if os.environ.get("NASREL_STATIC_CODES", "table") == "all":
    STATIC_CODES = list(range(1, 16))
else:
    STATIC_CODES = sorted({icode for icode, _ in CODES.values() if icode})
DIVIDER_INPUT = 5e9     # Hz, ph0
RATIO = 16
DIVIDER_PERIODS = 6     # output periods of the divider run, the first two left to settle
BENCHES = ROOT / "benches"


# DECKS

SHUNT_LINE = re.compile(r"^[ \t]*\.options?\b.*\brshunt\s*=\s*(\S+).*\n?", re.MULTILINE | re.IGNORECASE)


def simulate(corner, deck, values=None, name=None, state=None, timeout=3600, shunt=True):
    """Run benches/{deck}.sp with values for its parameters, in the folder name (the deck's own by default).

    With state given (node voltages of the settled bias), the run starts from it through bias_state.inc. With shunt
    false the run copy loses its `.option rshunt` line, and a deck that has none is refused.
    """
    folder = corner.folder / (name or deck)
    if state is not None:
        oscillator.write_state(folder, state)
    text = spice.plain_deck(BENCHES / f"{deck}.sp", corner, values)
    if not shunt:
        text, count = SHUNT_LINE.subn("", text)
        if count != 1:
            raise spice.SimulationError(f"{deck}.sp has {count} .option rshunt lines, not one to leave out")
    log = spice.run(text, deck, folder, timeout, [f"{deck} run done"], oscillator.op_retries(text))
    return folder, log


def table(path, names, scale="time"):
    try:
        return read_table(path, names, scale)
    except MeasurementError as error:
        raise spice.SimulationError(str(error)) from error


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not match:
        raise spice.SimulationError("the log gives no analysis time")
    return float(match.group(1))


def subckt_lines(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"{netlist} has no subcircuit {name}")
    return match.group(2).splitlines()


def subckt_nets(netlist, name, ports):
    nets = []
    for line in subckt_lines(netlist, name):
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.+":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(fields[0][0].lower(), 0)
        nets += [net.lower() for net in fields[1:1 + count]]
    return [net for net in dict.fromkeys(nets) if net not in ("0", "vdd", "vss") and net not in ports]


def capacitors(netlist, cell, net):
    """Values in farads, before the corner's scale, of a cell's capacitors on one net, written as `value*cscale`."""
    values = []
    for line in subckt_lines(netlist, cell):
        fields = line.split("$")[0].split()
        if len(fields) < 4 or fields[0][0].upper() != "C" or fields[0].lower().startswith("cw_"):
            continue
        if net not in (field.lower() for field in fields[1:3]):
            continue
        match = re.fullmatch(r"\{([0-9.]+)([fp])\*cscale\}", fields[3])
        if not match:
            raise spice.SimulationError(f"{cell}: cannot read {fields[0]} = {fields[3]}")
        values.append(float(match.group(1)) * {"f": 1e-15, "p": 1e-12}[match.group(2)])
    return values


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"fewer than ten points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# BIAS SETTLE

BIAS_PORTS = ["vbn", "vbp", "vbpump", "vref", "vrefp"]


def settle_bias(corner):
    """The bias through its 32-cycle start-up wait with ref running: every bias net's final voltage."""
    folder, log = simulate(corner, "bias_settle", name="bias")
    printed = {}
    for match in re.finditer(r"^v\((\S+)\)\[length\(time\)-1\]\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE):
        printed[match.group(1).lower()] = float(match.group(2))
    inner = subckt_nets(corner.netlist, "bias", ["enable", "settle", "ref"] + BIAS_PORTS)
    nets = BIAS_PORTS + [f"xbias.{net}" for net in inner]
    missing = [net for net in nets if net not in printed]
    extra = [net for net in printed if net not in nets]
    if missing or extra:
        raise spice.SimulationError(f"bias_settle.sp's list of nets differs from the bias cell's: missing "
                                    f"{', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'}")
    return {"state": {net: printed[net] for net in nets}, "analysis": analysis_seconds(log), "folder": folder}


# PUMPS

def pump_currents(corner, bias, icode=ICODE, pcode=PCODE, cycles=PUMP_CYCLES):
    """Each pump twice, once with up and once with dn asserted, into a source at the middle of the window.

    Codes other than the loop run's are run in a folder named by them.
    """
    period = 1 / corner.fref
    low, high = oscillator.window(corner.vdd)
    stop = (0.25 + cycles) * period
    values = {"icode": icode, "pcode": pcode, "vmid": f"{0.5 * (low + high):.5f}", "stop": f"{stop:.6e}"}
    name = "pumps" if (icode, pcode) == (ICODE, PCODE) else f"pumps_icode{icode}_pcode{pcode}"
    folder, log = simulate(corner, "pumps", values, name=name, state=bias["state"])
    sources = [f"i(V{path}_{case})" for path in ("integral", "proportional") for case in ("up", "dn")]
    data = table(folder / "pumps.txt", sources)

    # Whole reference periods, so the ripple of the switched-capacitor reference averages out
    start = 1.25 * period
    currents = {}
    for path in ("integral", "proportional"):
        currents[f"{path}_up"] = mean_over(data["time"], data[f"i(V{path}_up)"], start, stop)
        currents[f"{path}_dn"] = -mean_over(data["time"], data[f"i(V{path}_dn)"], start, stop)
    return {"currents": currents, "analysis": analysis_seconds(log), "folder": folder}


# DETECTOR

def reset_width(corner, bias):
    """Up and dn widths with ref and div rising together, the detector loaded by both pumps."""
    period = 1 / corner.fref
    low, high = oscillator.window(corner.vdd)
    stop = (0.25 + DETECTOR_CYCLES) * period
    values = {"icode": ICODE, "pcode": PCODE, "vmid": f"{0.5 * (low + high):.5f}", "stop": f"{stop:.6e}"}
    folder, log = simulate(corner, "detector", values, state=bias["state"])
    recorded = ["v(ref_in)", "v(div_in)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(xpfd.rst)"]
    data = table(folder / "detector.txt", recorded)

    # The first pulse is left out, because the flip-flops start from a forced state.
    widths = {"up": [], "dn": []}
    try:
        for cycle in range(1, DETECTOR_CYCLES):
            for output in widths:
                widths[output].append(pulse_width(data["time"], data[f"v({output})"], corner.vdd / 2,
                                                  cycle * period))
    except MeasurementError as error:
        raise spice.SimulationError(f"detector: {error}") from error
    return {"widths": widths, "analysis": analysis_seconds(log), "folder": folder}


# STATIC CHARGE

def static_charge(corner, bias, vint, vprop, icode, shunt=True, cycles=STATIC_CYCLES):
    """Net charge into Ci a comparison at zero phase error, at one icode with vint held.

    The detector makes real comparisons of ref and div from one source through their own drivers, and the charge is
    the holding source's current over whole reference periods, each from a quarter period after the edge before.
    With shunt false the deck runs without its shunt, in a folder of its own. The last two of `cycles` comparisons
    after the first must agree.
    """
    period = 1 / corner.fref
    start = 0.5 * period
    values = {"vhold": f"{vint:.5f}", "vprop": f"{vprop:.5f}", "pcode": PCODE, "icode": icode,
              "stop": f"{start + cycles * period:.6e}"}
    name = f"static_v{vint:.4f}_icode{icode}" + ("" if shunt else "_noshunt")
    folder, log = simulate(corner, "static_charge", values, name=name, state=bias["state"], shunt=shunt)
    data = table(folder / "static_charge.txt", ["i(Vhold)"])
    try:
        charges = cycle_charges(data["time"], data["i(Vhold)"], period, start, cycles)
        charge = settled_charge(charges, STATIC_TOLERANCE)
    except MeasurementError as error:
        raise spice.SimulationError(f"static charge at vint {vint:.4f} V, icode {icode}: {error}") from error
    return {"charge": charge, "analysis": analysis_seconds(log), "folder": folder}


# DIVIDER

def divider_delay(corner):
    """Rising edge of ph0 to the rising edge of div that it causes, at N = 16 from a loaded phase buffer."""
    period = 1 / DIVIDER_INPUT
    values = {"fin": DIVIDER_INPUT, "ratio": RATIO, "periods": DIVIDER_PERIODS}
    folder, log = simulate(corner, "divider", values)
    data = table(folder / "divider.txt", ["v(ph0)", "v(half)", "v(div)"])
    level = corner.vdd / 2
    try:
        inputs = crossings(data["time"], data["v(ph0)"], level, "rise")
        halves = crossings(data["time"], data["v(half)"], level, "rise")
        outputs = crossings(data["time"], data["v(div)"], level, "rise")
    except MeasurementError as error:
        raise spice.SimulationError(f"divider: {error}") from error
    outputs = outputs[outputs > 2 * RATIO * period]
    if len(outputs) < DIVIDER_PERIODS - 3:
        raise spice.SimulationError(f"divider: {len(outputs)} output edges after settling")
    if abs(np.mean(np.diff(outputs)) / (RATIO * period) - 1) > 1e-3:
        raise spice.SimulationError(f"divider: output period {np.mean(np.diff(outputs)):.4g} s at N = {RATIO}")

    # Each edge is traced back through divide2's output, whose period is twice the input's, so that a delay
    # longer than one input period is still paired with the edge that caused it.
    delays = []
    for edge in outputs:
        half = halves[halves < edge][-1]
        start = inputs[inputs < half][-1]
        if edge - half > 1.5 * period or half - start > 0.75 * period:
            raise spice.SimulationError(f"divider: cannot pair the output edge at {edge:.4g} s with its input")
        delays.append(edge - start)
    return {"delays": delays, "analysis": analysis_seconds(log), "folder": folder}


# TRANSCONDUCTOR

def transconductor(corner, vints):
    """DC sweeps of vint, and of vprop about vrefp at each of vints (evenly across the window), into the ICO."""
    folder = corner.folder / "gm"
    vint, vprop, log = oscillator.transconductor_sweeps(corner, folder, len(vints))
    gmp = []
    for sweep in vprop:
        held = sweep["time"]
        gmp.append(float(oscillator.slope(held, sweep["i(vsense_gm)"])[np.argmin(np.abs(held))]))
    return {
        "vint": vint["time"], "current": vint["i(vsense_gm)"], "gmp": gmp,
        "vref": float(np.median(vint["v(vref)"])), "vrefp": float(np.median(vint["v(vrefp)"])),
        "analysis": analysis_seconds(log), "folder": folder,
    }


# SIGNAL-PATH POLE

def pole(corner, vint):
    """AC response of the ring's starver gates to vint, through the transconductor and the ICO's gate lines.

    The ring sits at its DC point (every tap near mid-rail), where the starvers load their gate lines about as they
    do while running. Each gate line is taken relative to its own DC gain, and their mean is the control the ring
    follows.
    """
    name = f"pole_v{vint:.4f}"
    folder, log = simulate(corner, "pole", {"vint": f"{vint:.5f}", "band": LOCK_BAND}, name=name)
    data = table(folder / "pole.txt", ["nreal", "nimag", "preal", "pimag"], scale="frequency")
    frequency = data["time"]
    lines = [data["nreal"] + 1j * data["nimag"], data["preal"] + 1j * data["pimag"]]
    gain = np.abs(sum(line / line[0] for line in lines) / len(lines))
    if abs(np.interp(10 * frequency[0], frequency, gain) - 1) > 0.005:
        raise spice.SimulationError(f"{name}: the response is not flat over the first decade from {frequency[0]:g} Hz")
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if below.size == 0:
        raise spice.SimulationError(f"{name}: the response never falls 3 dB below 100 GHz")
    index = below[0]
    corner_frequency = np.exp(np.interp(np.log(1 / np.sqrt(2)), np.log(gain[[index, index - 1]]),
                                        np.log(frequency[[index, index - 1]])))
    return {"pole": float(corner_frequency), "analysis": analysis_seconds(log), "folder": folder}


# ICO BANDS

def core_point(corner, band, vint):
    try:
        return oscillator.core_point(corner, band, vint)
    except MeasurementError as error:
        raise spice.SimulationError(f"band {band} vint {vint:.4f}: {error}") from error


def band_table(points):
    points = sorted(points, key=lambda point: point.vint)
    frequency = np.array([point.frequency for point in points])
    current = np.array([point.current for point in points])
    if np.any(np.diff(frequency) <= 0) or np.any(np.diff(current) <= 0):
        raise spice.SimulationError(f"band {points[0].band}: frequency and current do not rise with vint")

    # Slope at the middle point of a quadratic through all five, which is steadier than a two-point difference
    fit = np.polyfit(current, frequency, 2)
    kico = np.polyval(np.polyder(fit), current[len(current) // 2])
    return Band(vint_v=[point.vint for point in points], frequency_hz=list(frequency), kico_hz_per_a=float(kico))


# SCHEDULE

def schedule(tasks, workers):
    """Run tasks (name: (function, needed names)) with at most `workers` at once, earlier names first."""
    results = {}
    waiting = dict(tasks)
    running = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            for name, (function, needs) in list(waiting.items()):
                if len(running) >= workers:
                    break
                if all(need in results for need in needs):
                    running[pool.submit(function, *[results[need] for need in needs])] = name
                    del waiting[name]
            if not running:
                raise spice.SimulationError(f"tasks wait on results that nothing makes: {', '.join(waiting)}")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    results[name] = future.result()
                except Exception:
                    for other in running:
                        other.cancel()
                    raise
    return results


# MEASURE

def measure(corner, workers=4, bands=None, bias=None, static_codes=None):
    """Every block figure of the model at one corner, from runs made here.

    With bands given, only those bands' tuning tables are run, and the others are left out of the result as empty
    tables, which the model refuses to use. With static_codes given, only those integral codes' static charges are
    run, and the others are left out as for a code that no band uses. bias is the result of settle_bias where the
    caller has run it already.
    """
    bands = list(range(oscillator.BANDS)) if bands is None else list(bands)
    static_codes = STATIC_CODES if static_codes is None else sorted(set(static_codes))
    local = dataclasses.replace(corner, folder=corner.folder / "blocks")
    low, high = oscillator.window(corner.vdd)
    vints = [float(v) for v in np.linspace(low, high, VINT_POINTS)]
    table_vints = [float(v) for v in np.linspace(low, high, TABLE_POINTS)]
    ci = capacitors(corner.netlist, "pump_integral", "vint")
    cp = capacitors(corner.netlist, "sample_reset", "vrefp")
    if len(ci) != 1 or len(cp) != 2 or cp[0] != cp[1]:
        raise spice.SimulationError("pump_integral must have one capacitor on vint and sample_reset two equal ones "
                                    "on vrefp")

    tasks = {
        "bias": ((lambda: bias) if bias else (lambda: settle_bias(local)), ()),
        "pumps": (lambda bias: pump_currents(local, bias), ("bias",)),
        "detector": (lambda bias: reset_width(local, bias), ("bias",)),
        "gm": (lambda: transconductor(local, vints), ()),
        "divider": (lambda: divider_delay(local), ()),
    }
    for point in range(3):
        for code in static_codes:
            tasks[("static", point, code)] = (lambda bias, gm, point=point, code=code: static_charge(
                local, bias, [low, gm["vref"], high][point], gm["vrefp"], code), ("bias", "gm"))
    for vint in vints:
        tasks[("pole", vint)] = (lambda vint=vint: pole(local, vint), ())
    for band in bands:
        for vint in table_vints:
            tasks[(band, vint)] = (lambda band=band, vint=vint: core_point(local, band, vint), ())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = schedule(tasks, workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = [results[(band, vint)] for band in bands for vint in table_vints]
    oscillator.write_points(points, local.folder / "tuning.csv")
    tables = [band_table([point for point in points if point.band == band]) if band in bands
              else Band(vint_v=[], frequency_hz=[], kico_hz_per_a=0.0) for band in range(oscillator.BANDS)]

    # PUMP UNITS
    currents = results["pumps"]["currents"]
    units = {}
    for path, code in (("integral", ICODE), ("proportional", PCODE)):
        up, dn = currents[f"{path}_up"], currents[f"{path}_dn"]
        if up <= 0 or dn <= 0:
            raise spice.SimulationError(f"{path} pump: up {up:.4g} A, dn {dn:.4g} A")
        units[path] = 0.5 * (up + dn) / code
        print(f"pump_{path}_up_ua = {up * 1e6:.4f}")
        print(f"pump_{path}_dn_ua = {dn * 1e6:.4f}")
        print(f"pump_{path}_mismatch_pct = {200 * (up - dn) / (up + dn):.3f}")

    widths = results["detector"]["widths"]
    reset = float(np.mean(widths["up"] + widths["dn"]))
    print(f"detector_up_ps = {np.mean(widths['up']) * 1e12:.3f}")
    print(f"detector_dn_ps = {np.mean(widths['dn']) * 1e12:.3f}")
    delays = results["divider"]["delays"]
    print(f"divider_delay_ps = {np.mean(delays) * 1e12:.3f}")
    poles = [results[("pole", vint)]["pole"] for vint in vints]
    for vint, value in zip(vints, poles):
        print(f"path_pole_v{1000 * vint:.0f}mv_mhz = {value / 1e6:.2f}")
    gm = results["gm"]
    for vint, value in zip(vints, gm["gmp"]):
        print(f"gmp_v{1000 * vint:.0f}mv_ms = {value * 1e3:.4f}")
    static_vints = [low, gm["vref"], high]
    static = {code: [results[("static", point, code)]["charge"] for point in range(3)] for code in static_codes}
    for code, charges in static.items():
        for vint, charge in zip(static_vints, charges):
            print(f"static_v{1000 * vint:.0f}mv_icode{code}_ac = {charge * 1e18:.3f}")

    # RUN TIME
    # ngspice's analysis time is elapsed time, so under load it exceeds each run's CPU; only the total is CPU.
    total = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    own = {name: results[name]["analysis"] for name in ("bias", "pumps", "detector", "gm", "divider")}
    own["pole"] = sum(results[("pole", vint)]["analysis"] for vint in vints)
    own["static"] = sum(results[("static", point, code)]["analysis"] for point in range(3) for code in static_codes)
    print(f"blocks: {total:.0f} s of CPU in all; analysis time " +
          ", ".join(f"{name} {seconds:.0f} s" for name, seconds in own.items()), file=sys.stderr)

    names = "bias settle, pumps, detector, static charge, divider, signal-path AC, transconductor DC and " \
            f"{len(points)} core runs"
    return Parameters(
        corner=corner.name,
        fref_hz=corner.fref,
        vdd_v=corner.vdd,
        window_v=(low, high),
        vref_v=gm["vref"],
        vrefp_v=gm["vrefp"],
        icode_unit_a=units["integral"],
        pcode_unit_a=units["proportional"],
        ci_f=ci[0] * corner.cscale,
        cp_f=cp[0] * corner.cscale,
        reset_width_s=reset,
        gmp_vint_v=vints,
        gmp_a_per_v=gm["gmp"],
        gmi_vint_v=[float(v) for v in gm["vint"]],
        gmi_current_a=[float(i) for i in gm["current"]],
        bands=tables,
        pole_vint_v=vints,
        pole_hz=poles,
        divider_delay_s=float(np.mean(delays)),
        static_vint_v=static_vints,
        static_charge_c=[static.get(code) for code in range(1, 16)],
        source=f"benches/blocks.py at {corner.name}: {names} in {local.folder}",
    )
