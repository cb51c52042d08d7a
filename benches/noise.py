"""Jitter estimate at one lock point from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the estimate is built from
parts: the ring's impulse sensitivity from charge kicks in one transient per node, each device's noise from
.noise at the bias points of the cycle, the control current's noise from .noise of the blocks that feed the ICO,
and the pumps' noise while the detector resets. The model shapes each by the loop at this band and integrates.
"""

import math
import re
from pathlib import Path

import numpy as np

from model import noise as theory
from model import response
from nasrel import sensitivity, spice
from nasrel.measure import crossings
from nasrel.waveform import MeasurementError, read_table
import blocks
import oscillator

BENCHES = Path(__file__).resolve().parent
KICKS = 32
KICK_WIDTH = 2e-12
KICK_START = 1.2e-9      # s, after start-up (the ring settles within 0.95 ns at every corner)
STEP = "1p"              # trap with 200 points a cycle at 5 GHz
LINEARITY_LIMIT = 0.05   # largest departure of a doubled kick's shift from twice the single kick's
LINEARITY_PERIODS = 8    # length of a doubled kick's run after it
BIAS_POINTS = 32         # bias points over one cycle for .noise
NOISE_SWEEP = "dec 10 1k 1g"
TAPS = [f"ring{k}" for k in range(8)]

# Nodes kicked, by their name in the ico cell
KICKED = ("ring0", "top0", "bottom0", "latchtop4", "latchbottom4", "ictl", "vcp")

RAILS = ("vdd", "vss")

# Kick sizing. Each kick moves its node by KICK_FRACTION of vdd, from the capacitance that the node shows to PROBES
# kicks of PROBE_CHARGE spread over the cycle. At slow a doubled kick departs by 1% to 2% for each 1% of vdd at
# latchbottom4 and vcp, so 1% keeps every node well inside the linearity limit.
KICK_FRACTION = 0.01
PROBE_CHARGE = 0.2e-15
PROBES = 4

# One ring stage and the gate line: device in the ico cell, its source group and how many the ICO has. Every stage
# is the same and equally loaded, so the stage that drives ring0 stands for all eight.
DEVICES = {"npinv0": ("ring", 8), "nninv0": ("ring", 8), "nplatch0": ("ring", 8), "nnlatch0": ("ring", 8),
           "nptop0": ("starvers", 8), "nnbottom0": ("starvers", 8), "nplatchtop4": ("starvers", 4),
           "nnlatchbottom4": ("starvers", 4), "nin": ("starvers", 1), "ncopy": ("starvers", 1),
           "npdiode": ("starvers", 1)}

# Elements of the control-current run by group. The ICO's own devices are counted at the bias points of the
# cycle, and the reference driver is held, so both are left out of this run's sum.
CONTROL_GROUPS = [
    (r"^[nr]\.xdac\.", "band_dac"),
    (r"^[nr]\.xgm\.", "transconductor"),
    (r"^[nr]\.xbias\.(rr\d|npr\d|nnr\d)$", "references"),
    (r"^[nr]\.xbias\.", "bias_filters"),
]
CONTROL_LEFT_OUT = r"^[nr]\.(xico|xref)\."

GROUPS = ["ring", "starvers", "band_dac", "transconductor", "references", "bias_filters", "integral_pump",
          "proportional_pump", "reset_ktc"]


# ICO NETS

def ico_ports(netlist):
    lines = blocks.subckt_lines(netlist, "ico")
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+ico\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or not lines:
        raise spice.SimulationError("the netlist has no ico cell")
    return [port.lower() for port in match.group(1).split()]


def deck_net(node, ports):
    """The core deck's net for a node of the ico cell (its ports are wired by name in core.sp)."""
    wired = {"vdd": "vdd", "vss": "0", "enable": "start"}
    if node in wired:
        return wired[node]
    return node if node in ports else f"xico.{node}"


def device_lines(netlist):
    """Terminals (drain, gate, source, bulk) and the rest of the line of each device in DEVICES."""
    found = {}
    for line in blocks.subckt_lines(netlist, "ico"):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() in DEVICES:
            found[fields[0].lower()] = ([net.lower() for net in fields[1:5]], " ".join(fields[5:]))
    missing = sorted(set(DEVICES) - set(found))
    if missing:
        raise spice.SimulationError(f"the ico cell has no device {', '.join(missing)}")
    return found


# KICKED TRANSIENTS

def kick_deck(corner, band, vint, stop, sources, record):
    """core.sp at one band and vint with kick sources added, at a 1 ps step, recording the given nets."""
    text = spice.plain_deck(BENCHES / "core.sp", corner, {"band": band, "vint": f"{vint:.5f}", "stop": f"{stop:.6e}",
                                                          "step": STEP})
    anchor = ".option method=trap"
    if anchor not in text or not re.search(r"^wrdata core\.txt .*$", text, re.MULTILINE):
        raise spice.SimulationError("core.sp has no '.option method=trap' or 'wrdata core.txt' line to extend")
    text = text.replace(anchor, "* KICKS\n" + "\n".join(sources) + "\n\n" + anchor)
    return re.sub(r"^wrdata core\.txt .*$", "wrdata core.txt " + " ".join(f"v({net})" for net in record), text,
                  flags=re.MULTILINE)


def kick_job(corner, band, vint, stop, sources, record, folder):
    """A spice.run job of kick_deck; the ring starts from the core's own DC solution."""
    oscillator.write_state(folder, None)
    text = kick_deck(corner, band, vint, stop, sources, record)
    return text, "core", folder, 3600, ["core run done"], oscillator.op_retries(text)


def tap_crossings(path, vdd):
    table = read_table(path, [f"v({tap})" for tap in TAPS])
    edges = [crossings(table["time"], table[f"v({tap})"], vdd / 2, edge) for tap in TAPS for edge in ("rise", "fall")]
    return edges, table


def probe_jobs(corner, band, vint, nets):
    """Runs with and without the probe kicks, node after node, and the start of every node's probes."""
    period = 1 / (16 * corner.fref)
    spacing = 1.75 * period     # each probe lands a quarter cycle before the last one's phase
    starts = {node: KICK_START + spacing * (index * PROBES + np.arange(PROBES)) for index, node in enumerate(KICKED)}
    stop = max(times[-1] for times in starts.values()) + spacing
    folder = corner.folder / "jitter"
    record = [nets[node] for node in KICKED]
    jobs = []
    for name, charge in (("unprobed", 0.0), ("probed", PROBE_CHARGE)):
        sources = [line for node in KICKED
                   for line in sensitivity.kick_sources(f"{name}_{node}", nets[node], starts[node], charge, KICK_WIDTH)]
        jobs.append(kick_job(corner, band, vint, stop, sources, record, folder / f"probe_{name}"))
    return jobs, starts


def kick_charges(corner, folder, nets, starts):
    """Capacitance of every kicked node and the charge of its kick."""
    columns = [f"v({nets[node]})" for node in KICKED]
    runs = [read_table(folder / f"probe_{name}" / "core.txt", columns) for name in ("unprobed", "probed")]
    capacitance, charge = {}, {}
    for node, column in zip(KICKED, columns):
        try:
            capacitance[node] = sensitivity.node_capacitance(*[(run["time"], run[column]) for run in runs],
                                                             starts[node], KICK_WIDTH, PROBE_CHARGE)
            charge[node] = sensitivity.kick_charge(capacitance[node], corner.vdd, KICK_FRACTION)
        except MeasurementError as error:
            raise MeasurementError(f"{node}: {error}") from error
    return capacitance, charge


def run_kicks(corner, band, vint, nets, record, charges):
    """The unkicked run and one run for each kicked node, with kicks spread over one period."""
    period = 1 / (16 * corner.fref)
    spacing = 1.5 * period + period / KICKS
    times = KICK_START + spacing * np.arange(KICKS)
    stop = times[-1] + spacing + period
    folder = corner.folder / "jitter"
    jobs = []
    # The unkicked run carries kicks of no charge, so its time steps break at the same points
    runs = {"unkicked": ("ring0", 0.0), **{node: (node, charges[node]) for node in KICKED}}
    for name, (node, charge) in runs.items():
        sources = sensitivity.kick_sources(name, nets[node], times, charge, KICK_WIDTH)
        jobs.append(kick_job(corner, band, vint, stop, sources, record if name == "unkicked" else TAPS,
                             folder / f"kick_{name}"))
    return jobs, times + KICK_WIDTH / 2, spacing


def sensitivities(corner, folder, centres, spacing, record, charges):
    """Impulse sensitivity of every kicked node, and the unkicked run's table of the recorded nets."""
    reference, _ = tap_crossings(folder / "kick_unkicked" / "core.txt", corner.vdd)
    table = read_table(folder / "kick_unkicked" / "core.txt", [f"v({net})" for net in record])
    result = {}
    for node in KICKED:
        edges, kicked = tap_crossings(folder / f"kick_{node}" / "core.txt", corner.vdd)
        zero = crossings(kicked["time"], kicked["v(ring0)"], corner.vdd / 2, "rise")
        phases, values, period = sensitivity.impulse_sensitivity(reference, edges, zero, centres, spacing,
                                                                  charges[node])
        result[node] = {"phase": phases, "isf": values, "period": period}
    return result, table


def linearity_jobs(corner, band, vint, nets, isf, zero, charges):
    """For each node, runs with one kick at its sensitivity's peak, of no charge, of the kick's charge and of twice
    it. They run LINEARITY_PERIODS after it for the slow tail of the gate-line nodes."""
    jobs, placed = [], {}
    folder = corner.folder / "jitter"
    for node in KICKED:
        period = isf[node]["period"]
        peak = isf[node]["phase"][np.argmax(np.abs(isf[node]["isf"]))]
        centre = zero[zero >= KICK_START][0] + peak * period
        for scale in (0, 1, 2):
            name = f"{node}_{scale}x"
            sources = sensitivity.kick_sources(name, nets[node], [centre - KICK_WIDTH / 2], scale * charges[node],
                                               KICK_WIDTH)
            jobs.append(kick_job(corner, band, vint, centre + LINEARITY_PERIODS * period, sources, TAPS,
                                 folder / f"single_{name}"))
        placed[node] = centre
    return jobs, placed


def linearity(corner, isf, placed, charges):
    """Departure of the doubled kick's shift from twice the single kick's, node by node, each read over the last
    three periods of its run.

    Each shift is read against the run of no charge at the same time, not against the unkicked run of the
    sensitivities. A kick's source corners set where ngspice places its time points, and crossings of runs whose
    points fall elsewhere differ by a few fs (2.5 fs at latchbottom4, slow, 0.3 fF), which is 5% of a small node's
    shift.
    """
    folder = corner.folder / "jitter"
    result = {}
    for node, centre in placed.items():
        reference, _ = tap_crossings(folder / f"single_{node}_0x" / "core.txt", corner.vdd)
        values = []
        for scale in (1, 2):
            edges, kicked = tap_crossings(folder / f"single_{node}_{scale}x" / "core.txt", corner.vdd)
            end = kicked["time"][-1] - 5e-12
            zero = crossings(kicked["time"], kicked["v(ring0)"], corner.vdd / 2, "rise")
            _, value = sensitivity.single_kick([edge[edge < end] for edge in reference],
                                               [edge[edge < end] for edge in edges], zero, centre,
                                               end - 3 * isf[node]["period"], end, scale * charges[node])
            values.append(value)
        result[node] = values[1] / values[0] - 1
    return result


# DEVICE NOISE AT THE BIAS POINTS OF THE CYCLE

def bias_points(table, nets, vdd, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole cycle before the kicks, and those phases."""
    zero = crossings(table["time"], table["v(ring0)"], vdd / 2, "rise")
    zero = zero[zero < KICK_START]
    if zero.size < 2:
        raise MeasurementError("fewer than two rising crossings of ring0 before the kicks")
    start, end = zero[-2], zero[-1]
    phases = np.arange(count) / count
    times = start + phases * (end - start)
    voltages = {}
    for node, net in nets.items():
        if node in RAILS:
            voltages[node] = np.full(count, vdd if node == "vdd" else 0.0)
        else:
            voltages[node] = np.interp(times, table["time"], table[f"v({net})"])
    return phases, voltages


def device_deck(corner, devices, voltages, point):
    """Each device alone with its terminals held at one bias point, and the noise of its drain current."""
    lines = [f"* device noise at bias point {point}", f".include {corner.header}", "Vin in 0 0 ac 1", ""]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (name, (terminals, rest)) in enumerate(devices.items()):
        held = [f"{role}_{name}" for role in ("d", "g", "s", "b")]
        for net, node in zip(held, terminals):
            lines.append(f"V{net} {net} 0 {voltages[node][point]:.6f}")
        lines.append(f"Vsense_{name} d_{name} drain_{name} 0")
        lines.append(f"{name} drain_{name} {held[1]} {held[2]} {held[3]} {rest}")
        lines.append(f"Hout_{name} out_{name} 0 Vsense_{name} 1")
        control += [f"noise v(out_{name}) Vin {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}.txt onoise_spectrum"]
    control += ["echo device_noise run done", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def device_noise(folder, devices, count):
    """Density (A^2/Hz) of every device at every bias point: frequencies, and {device: (points, frequencies)}."""
    densities = {name: [] for name in devices}
    frequencies = None
    for point in range(count):
        for name in devices:
            table = sensitivity.noise_table(folder / f"point{point}" / f"{name}.txt")
            if frequencies is None:
                frequencies = table["time"]
            elif len(table["time"]) != len(frequencies):
                raise MeasurementError(f"{name} at point {point}: another frequency sweep")
            densities[name].append(table["onoise_spectrum"] ** 2)
    return frequencies, {name: np.array(values) for name, values in densities.items()}


def split(density, frequencies):
    """White level (the least density up to 1 GHz) and the rest, of densities along their last axis."""
    density = np.asarray(density)
    white = density[..., frequencies <= 1.0001e9].min(axis=-1)
    return white, np.maximum(density - white[..., None], 0.0)


# CONTROL CURRENT AND PUMPS

def control_groups(folder):
    """Noise density (A^2/Hz) of the current into the ICO by group, and the frequencies."""
    table = sensitivity.noise_table(folder / "control_noise.txt")
    groups = {}
    for element, density in sensitivity.device_densities(table).items():
        if re.match(CONTROL_LEFT_OUT, element):
            continue
        group = next((name for pattern, name in CONTROL_GROUPS if re.match(pattern, element)), None)
        if group is None:
            raise MeasurementError(f"control current noise: no group for {element}")
        groups[group] = groups.get(group, 0) + density
    return table["time"], groups


def pump_densities(folder):
    result = {}
    for path in ("integral", "proportional"):
        table = sensitivity.noise_table(folder / f"{path}_noise.txt")
        result[path] = (table["time"], table["onoise_spectrum"] ** 2)
    return result


# ESTIMATE

def search_band(p, target):
    """The band that the search keeps: of those that reach the target, the one whose window centre is nearest."""
    centre = 0.5 * sum(p.window_v)
    reaching = [band for band in range(len(p.bands)) if p.bands[band].vint_v and
                p.frequency(band, p.window_v[0], p.vrefp_v) <= target <= p.frequency(band, p.window_v[1], p.vrefp_v)]
    if not reaching:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.4f} GHz")
    return min(reaching, key=lambda band: abs(p.frequency(band, centre, p.vrefp_v) - target))


def estimate(corner, p, bias, codes, ratio=16, workers=4):
    """Jitter (s) over the row's band at N = ratio, printed with its parts; the densities go to jitter.csv."""
    target = ratio * p.fref_hz
    band = search_band(p, target)
    vint = response.lock_vint(p, band, target)
    icode, pcode = codes[band]
    folder = corner.folder / "jitter"
    ports = ico_ports(corner.netlist)
    devices = device_lines(corner.netlist)
    used = {node for terminals, _ in devices.values() for node in terminals} | set(KICKED) | set(TAPS)
    nets = {node: deck_net(node, ports) for node in used}
    record = sorted({nets[node] for node in used if node not in RAILS})

    # KICK SIZES, AND THE CONTROL AND PUMP NOISE BESIDE THEM
    jobs, starts = probe_jobs(corner, band, vint, nets)
    control = spice.plain_deck(BENCHES / "control_noise.sp", corner, {"band": band, "vint": f"{vint:.5f}"})
    jobs.append((control, "control_noise", folder / "control", 600, ["control_noise run done"],
                 oscillator.op_retries(control)))
    state = bias["state"]
    jobs.append((spice.plain_deck(BENCHES / "pump_noise.sp", corner, {
        "icode": icode, "pcode": pcode, "vint": f"{vint:.5f}", "vpump": f"{state['vrefp']:.5f}",
        "vbpump": f"{state['vbpump']:.5f}", "vref": f"{state['vref']:.5f}"}),
        "pump_noise", folder / "pumps", 600, ["pump_noise run done"]))
    spice.run_all(jobs, workers)
    try:
        capacitance, charges = kick_charges(corner, folder, nets, starts)
    except MeasurementError as error:
        raise spice.SimulationError(f"jitter: kick sizing: {error}") from error

    # KICKS
    jobs, centres, spacing = run_kicks(corner, band, vint, nets, record, charges)
    spice.run_all(jobs, workers)
    try:
        isf, table = sensitivities(corner, folder, centres, spacing, record, charges)
        zero = crossings(table["time"], table["v(ring0)"], corner.vdd / 2, "rise")
        phases, voltages = bias_points(table, nets, corner.vdd)
    except MeasurementError as error:
        raise spice.SimulationError(f"jitter: {error}") from error

    # DOUBLED KICKS AND DEVICE NOISE
    jobs, placed = linearity_jobs(corner, band, vint, nets, isf, zero, charges)
    jobs += [(device_deck(corner, devices, voltages, point), "device_noise", folder / f"point{point}", 600,
              ["device_noise run done"]) for point in range(BIAS_POINTS)]
    spice.run_all(jobs, workers)
    try:
        departures = linearity(corner, isf, placed, charges)
        frequencies, densities = device_noise(folder, devices, BIAS_POINTS)
        control_frequencies, control = control_groups(folder / "control")
        pumps = pump_densities(folder / "pumps")
    except MeasurementError as error:
        raise spice.SimulationError(f"jitter: {error}") from error
    for node in KICKED:
        print(f"isf_capacitance_{node}_ff = {capacitance[node] * 1e15:.4g}")
        print(f"isf_kick_{node}_fc = {charges[node] * 1e15:.4g}")
        print(f"isf_linearity_{node}_pct = {100 * departures[node]:.2f}")
    worst = max(departures, key=lambda node: abs(departures[node]))
    if abs(departures[worst]) > LINEARITY_LIMIT:
        raise spice.SimulationError(f"jitter: a doubled kick at {worst} moved the phase {100 * departures[worst]:+.1f}% "
                                    "off twice the single kick's shift")

    # RING: PHASE-RATE NOISE OF EACH GROUP
    carrier = 1 / isf["ring0"]["period"]
    grid = theory.grid()
    weight = {node: sensitivity.periodic(isf[node]["phase"], isf[node]["isf"], phases) for node in KICKED}
    zeros = np.zeros(BIAS_POINTS)
    rate = {}
    for name, (terminals, _) in devices.items():
        group, copies = DEVICES[name]
        drain, source = terminals[0], terminals[2]
        w = weight.get(drain, zeros) - weight.get(source, zeros)
        if (drain not in weight and drain not in RAILS) or (source not in weight and source not in RAILS):
            raise spice.SimulationError(f"jitter: {name} connects a node that was not kicked")
        white, flicker = split(densities[name], frequencies)
        flicker = np.array([theory.log_interpolate(frequencies, row, grid) for row in flicker])
        rate[group] = rate.get(group, 0) + copies * theory.cyclostationary(w, white, flicker)
    for group, density in control.items():
        white, _ = split(density, control_frequencies)
        rate[group] = theory.stationary(weight["ictl"], theory.log_interpolate(control_frequencies, density, grid),
                                        float(white))

    # LOOP SHAPING
    shaping = theory.transfers(p, band, vint, icode, pcode, grid)
    timing = {group: np.abs(shaping["ring"]) ** 2 * theory.timing_from_rate(value, grid, carrier)
              for group, value in rate.items()}
    free = sum(theory.timing_from_rate(value, grid, carrier) for value in rate.values())
    period = 1 / p.fref_hz
    currents = {"integral": icode * p.icode_unit_a, "proportional": pcode * p.pcode_unit_a}
    for path, (pump_frequencies, density) in pumps.items():
        white, flicker = split(density, pump_frequencies)
        detector = theory.pump_timing(float(white), theory.log_interpolate(pump_frequencies, flicker, grid),
                                      p.reset_width_s, currents[path], period)
        timing[f"{path}_pump"] = np.abs(shaping[path]) ** 2 * detector
    timing["reset_ktc"] = np.abs(shaping["proportional"]) ** 2 * \
        theory.reset_timing(corner.temp, p.cp_f, currents["proportional"], period)

    variance = {group: theory.integrate(grid, timing[group]) for group in GROUPS}
    total = sum(variance.values())
    jitter = math.sqrt(total)

    # REPORT
    print(f"jitter_band = {band}")
    print(f"jitter_vint_v = {vint:.4f}")
    print(f"jitter_carrier_ghz = {carrier / 1e9:.4f}")
    print(f"jitter_reset_width_ps = {p.reset_width_s * 1e12:.2f}")
    for group in GROUPS:
        print(f"jitter_{group}_ps = {math.sqrt(variance[group]) * 1e12:.4g}")
        print(f"jitter_share_{group}_pct = {100 * variance[group] / total:.2f}")
    for node in KICKED:
        print(f"isf_{node}_rms_rad_per_fc = {np.sqrt(np.mean(weight[node] ** 2)) * 1e-15:.4g}")
    kico = p.bands[band].kico_hz_per_a
    print(f"isf_ictl_mean_over_kico = {np.mean(weight['ictl']) / (2 * math.pi * kico):.3f}")
    closed = sum(timing.values())
    for offset in (1e6, 10e6):
        print(f"free_running_{offset / 1e6:.0f}mhz_dbc = {float(theory.phase_dbc(np.interp(offset, grid, free), carrier)):.2f}")
        print(f"closed_loop_{offset / 1e6:.0f}mhz_dbc = {float(theory.phase_dbc(np.interp(offset, grid, closed), carrier)):.2f}")
    write_densities(folder / "jitter.csv", grid, timing, free, carrier)
    write_sensitivity(folder / "isf.csv", isf)
    return jitter


def write_densities(path, grid, timing, free, carrier):
    """Single-sideband phase noise (dBc/Hz) of every group in the closed loop, and of the free-running ring."""
    names = list(timing)
    with open(path, "w") as table:
        table.write("frequency_hz," + ",".join(f"{name}_dbc" for name in names) + ",total_dbc,free_running_dbc\n")
        total = sum(timing.values())
        for index, frequency in enumerate(grid):
            values = [theory.phase_dbc(timing[name][index], carrier) for name in names]
            values += [theory.phase_dbc(total[index], carrier), theory.phase_dbc(free[index], carrier)]
            table.write(f"{frequency:.6g}," + ",".join(f"{value:.3f}" for value in values) + "\n")


def write_sensitivity(path, isf):
    with open(path, "w") as table:
        table.write("node,phase,isf_rad_per_fc\n")
        for node, data in isf.items():
            for phase, value in zip(data["phase"], data["isf"]):
                table.write(f"{node},{phase:.4f},{value * 1e-15:.6g}\n")
