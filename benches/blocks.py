import dataclasses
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
from nasrel.measure import crossings, pulse_width  # noqa: E402
from nasrel.waveform import MeasurementError, read_table  # noqa: E402
import oscillator  # noqa: E402

VINT_POINTS = 5         # gmp and the signal-path pole, which move most across the window
TABLE_POINTS = 3        # each band's tuning table; against five points the model's rows moved by under 0.04 dB
LOCK_BAND = 5
ICODE, PCODE = CODES[LOCK_BAND]   # the loop run's pump codes
SETTLE_CYCLES = 32
TAIL_CYCLES = 4         # reference cycles of the settle run after settle falls
PUMP_CYCLES = 4
DETECTOR_CYCLES = 3
EDGE = 15e-12
DIVIDER_INPUT = 5e9     # Hz, ph0
RATIO = 16
DIVIDER_PERIODS = 6     # output periods of the divider run, the first two left to settle
LANE_LOAD = "12f"
MAX_STEP = "1p"
SUPPLY_RAMP = "100p"     # the divider run's supply ramp from zero


# DECKS

def driver(name, source, output):
    """Two inverters from the stimulus supply, as the loop bench drives ref."""
    middle = f"{name}_mid"
    return [
        f"Np{name}1 {middle} {source} drive drive pmos_rvt l=20n nfin=4",
        f"Nn{name}1 {middle} {source} 0 0 nmos_rvt l=20n nfin=4",
        f"Np{name}2 {output} {middle} drive drive pmos_rvt l=20n nfin=8",
        f"Nn{name}2 {output} {middle} 0 0 nmos_rvt l=20n nfin=8",
    ]


def wires(circuit):
    """A wire load on every net that the deck's own lines name."""
    nets = []
    loaded = set()
    for line in circuit:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            nets += fields[1:5]
        elif kind == "X":
            nets += [field for field in fields[1:-1] if "=" not in field]
        else:
            nets += fields[1:3]
        if fields[0].lower().startswith("cw_"):
            loaded.add(fields[1].lower())
    nets = [net for net in dict.fromkeys(net.lower() for net in nets) if net != "0" and net not in loaded]
    return [f"Cw_{net} {net} 0 {{cwire}}" for net in nets]


def deck(title, corner, name, circuit, control, options=()):
    lines = [f"* {title} {corner.name}", f".include {corner.header}", f".include {corner.netlist}", ""]
    lines += circuit
    lines += ["", "* WIRE LOADS"] + wires(circuit)
    lines += ["", ".option method=trap", *options, ".control", *control, "rusage time", f"echo {name} run done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, name, text, timeout=3600):
    folder = corner.folder / name
    log = spice.run(text, name, folder, timeout, [f"{name} run done"])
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


def code_pins(prefix, code):
    return [f"V{prefix}{bit} {prefix}{bit} 0 " + ("{vdd}" if (code >> bit) & 1 else "0") for bit in range(4)]


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"fewer than ten points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# BIAS SETTLE

BIAS_PORTS = ["vbn", "vbp", "vbpump", "vref", "vrefp"]
BIAS_LINE = "Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias"


def settle_bias(corner):
    """The bias through the 32-cycle start-up wait with ref running, ending 0.75 of a period after an edge."""
    period = 1 / corner.fref
    release = 0.8e-9 + SETTLE_CYCLES * period
    stop = release + (TAIL_CYCLES + 0.75) * period
    inner = subckt_nets(corner.netlist, "bias", ["enable", "settle", "ref"] + BIAS_PORTS)
    circuit = [
        "* SUPPLIES AND PINS",
        "Vdd vdd 0 {vdd}",
        "Vdrive drive 0 {vdd}",
        "Ven enable 0 {vdd}",
        f"Vsettle settle 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)",
        "",
        "* REFERENCE",
        f"Vrefsrc refsrc 0 pulse(0 {{vdd}} 0.8n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})",
        *driver("ref", "refsrc", "ref"),
        "",
        "* BIAS",
        BIAS_LINE,
    ]
    recorded = ["v(ref)", "v(settle)", "v(vbpump)", "v(xbias.pump_raw)", "v(xbias.sc_node)", "v(vbn)", "v(vbp)",
                "v(vref)", "v(vrefp)"]
    nets = BIAS_PORTS + [f"xbias.{net}" for net in inner]
    control = [
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata bias.txt " + " ".join(recorded),
    ] + [f"print v({net})[length(time)-1]" for net in nets]
    folder, log = simulate(corner, "bias", deck("bias settle", corner, "bias", circuit, control))
    state = {}
    for match in re.finditer(r"^v\((\S+)\)\[length\(time\)-1\]\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE):
        state[match.group(1).lower()] = float(match.group(2))
    missing = [net for net in nets if net not in state]
    if missing:
        raise spice.SimulationError(f"the bias run printed no value for {', '.join(missing)}")
    return {"state": state, "analysis": analysis_seconds(log), "folder": folder}


def continued_bias(corner, state):
    """Reference and bias lines that pick up where the settle run stopped, a quarter period before an edge."""
    period = 1 / corner.fref
    return [
        "* REFERENCE",
        f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {0.25 * period:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} "
        f"{period:.6e})",
        *driver("ref", "refsrc", "ref"),
        "",
        "* BIAS FROM THE SETTLE RUN",
        BIAS_LINE,
    ] + [f".ic v({net})={value:.6g}" for net, value in state.items()]


# PUMPS

def pump_currents(corner, bias):
    """Each pump twice, once with up and once with dn asserted, into a source at the middle of the window."""
    period = 1 / corner.fref
    low, high = oscillator.window(corner.vdd)
    middle = 0.5 * (low + high)
    stop = (0.25 + PUMP_CYCLES) * period
    cases = {"up": "high low low high", "dn": "low high high low"}
    circuit = [
        "* SUPPLIES AND REGISTER PINS",
        "Vdd vdd 0 {vdd}",
        "Vdrive drive 0 {vdd}",
        "Ven enable 0 {vdd}",
        "Vsettle settle 0 0",
        "Vpreset preset 0 0",
        *code_pins("icode", ICODE),
        *code_pins("pcode", PCODE),
        "",
        *continued_bias(corner, bias["state"]),
        "",
        "* STEERING LEVELS",
        "* Static inverters from the supply stand in for the detector's output stages.",
        "Nphigh high 0 drive drive pmos_rvt l=20n nfin=6",
        "Nnhigh high 0 0 0 nmos_rvt l=20n nfin=6",
        "Nplow low drive drive drive pmos_rvt l=20n nfin=6",
        "Nnlow low drive 0 0 nmos_rvt l=20n nfin=6",
        "",
        "* PUMPS",
    ]
    icode = " ".join(f"icode{bit}" for bit in range(4))
    pcode = " ".join(f"pcode{bit}" for bit in range(4))
    for case, steering in cases.items():
        circuit += [
            f"Xintegral_{case} vdd 0 {steering} vbpump {icode} preset vref vint_{case} pump_integral",
            f"Vintegral_{case} vint_{case} 0 {middle:.5f}",
            f"Xproportional_{case} vdd 0 {steering} vbpump {pcode} pump_{case} pump_proportional",
            f"Vproportional_{case} pump_{case} 0 {middle:.5f}",
        ]
    sources = [f"i(V{path}_{case})" for path in ("integral", "proportional") for case in cases]
    control = [
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pumps.txt " + " ".join(sources + ["v(vbpump)", "v(ref)"]),
    ]
    folder, log = simulate(corner, "pumps", deck("pump currents", corner, "pumps", circuit, control))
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
    middle = 0.5 * (low + high)
    stop = (0.25 + DETECTOR_CYCLES) * period
    icode = " ".join(f"icode{bit}" for bit in range(4))
    pcode = " ".join(f"pcode{bit}" for bit in range(4))
    circuit = [
        "* SUPPLIES AND REGISTER PINS",
        "Vdd vdd 0 {vdd}",
        "Vdrive drive 0 {vdd}",
        "Ven enable 0 {vdd}",
        "Vsettle settle 0 0",
        "Vpreset preset 0 0",
        *code_pins("icode", ICODE),
        *code_pins("pcode", PCODE),
        "",
        *continued_bias(corner, bias["state"]),
        "",
        "* DETECTOR",
        "* ref and div have their own drivers from the one source, so both inputs see the same edge.",
        *driver("ref_in", "refsrc", "ref_in"),
        *driver("div_in", "refsrc", "div_in"),
        "Xpfd vdd 0 ref_in div_in up upb dn dnb pfd",
        f"Xintegral vdd 0 up upb dn dnb vbpump {icode} preset vref vint pump_integral",
        f"Vvint vint 0 {middle:.5f}",
        f"Xproportional vdd 0 up upb dn dnb vbpump {pcode} pump pump_proportional",
        f"Vpump pump 0 {middle:.5f}",
        ".ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}",
    ]
    recorded = ["v(ref_in)", "v(div_in)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(xpfd.rst)"]
    control = [
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detector.txt " + " ".join(recorded),
    ]
    folder, log = simulate(corner, "detector", deck("detector reset", corner, "detector", circuit, control))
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


# DIVIDER

def divider_delay(corner):
    """Rising edge of ph0 to the rising edge of div that it causes, at N = 16 from a loaded phase buffer."""
    period = 1 / DIVIDER_INPUT
    nsel = (RATIO - 8) // 2
    stop = (DIVIDER_PERIODS * RATIO + 0.5) * period
    circuit = [
        "* SUPPLIES AND REGISTER PINS",
        "* The run starts from zero with the supplies ramped (uic), since a divider has no single operating point:",
        "* at fast, 125 C, 0.665 V none of ngspice's homotopies found one. The first two outputs are left to settle.",
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        f"Vdrive drive 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
    ] + [f"Vnsel{bit} nsel{bit} 0 " + ("{vdd}" if (nsel >> bit) & 1 else "0") for bit in range(3)] + [
        "",
        "* PHASE 0",
        f"Vsource source 0 pulse(0 {{vdd}} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} "
        f"{period:.6e})",
        "Xbuffer vdd 0 source ph0 phase_buffer",
        f"Clane ph0 0 {LANE_LOAD}",
        "",
        "* DIVIDER",
        "Xhalf vdd 0 ph0 half divide2",
        "Xcounter vdd 0 half nsel0 nsel1 nsel2 div counter",
        "",
        "* DETECTOR AS THE LOAD ON DIV",
        *driver("ref", "0", "ref"),
        "Xpfd vdd 0 ref div up upb dn dnb pfd",
    ]
    recorded = ["v(ph0)", "v(half)", "v(div)"]
    control = [
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata divider.txt " + " ".join(recorded),
    ]
    folder, log = simulate(corner, "divider", deck("divider delay", corner, "divider", circuit, control))
    data = table(folder / "divider.txt", recorded)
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
    """DC sweeps of vint, and of vprop about vrefp at each of vints, into the ICO as in the ico bench."""
    low, high = oscillator.window(corner.vdd)
    centre = 0.5 * (low + high)
    taps = " ".join(f"ring{k}" for k in range(oscillator.TAPS))
    circuit = [
        "* SUPPLIES AND PINS",
        "Vdd vdd 0 {vdd}",
        "Vdrive drive 0 {vdd}",
        "Ven enable 0 {vdd}",
        "Vsettle settle 0 0",
        *driver("ref", "0", "ref"),
        f"Vvint vint 0 {centre:.5f}",
        "* The held Cp is a source in series with vrefp, so vprop follows the bias's own vrefp.",
        "Vheld vprop vrefp 0",
        "",
        "* BLOCKS",
        BIAS_LINE,
        "Xdac vdd 0 vbp 0 0 0 ictl band_dac",
        "Xgm vdd 0 vint vprop vrefp vbn ictl_gm transconductor",
        "Vsense_gm ictl_gm ictl 0",
        f"Xico vdd 0 ictl enable {taps} ico",
        *oscillator.start_guess(),
    ]
    control = [
        f"dc Vvint {low - 0.01:.4f} {high + 0.01:.4f} 0.0025",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata gm_vint.txt i(Vsense_gm) v(vref) v(vrefp)",
    ]
    for index, vint in enumerate(vints):
        control += [
            "reset",
            f"alter Vvint dc = {vint:.5f}",
            "dc Vheld -0.15 0.15 0.0025",
            f"wrdata gm_vprop{index}.txt i(Vsense_gm) v(vprop) v(vrefp)",
        ]
    folder, log = simulate(corner, "gm", deck("transconductor sweep", corner, "gm", circuit, control,
                                              [oscillator.SHUNT]))
    vint = table(folder / "gm_vint.txt", ["i(vsense_gm)", "v(vref)", "v(vrefp)"], scale="v-sweep")
    gmp = []
    for index in range(len(vints)):
        vprop = table(folder / f"gm_vprop{index}.txt", ["i(vsense_gm)", "v(vprop)", "v(vrefp)"], scale="v-sweep")
        held = vprop["time"]
        gmp.append(float(oscillator.slope(held, vprop["i(vsense_gm)"])[np.argmin(np.abs(held))]))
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
    circuit = [
        "* SUPPLIES AND PINS",
        "Vdd vdd 0 {vdd}",
        "Vdrive drive 0 {vdd}",
        "Ven enable 0 {vdd}",
        "Vsettle settle 0 0",
        *driver("ref", "0", "ref"),
    ] + [f"Vband{bit} band{bit} 0 " + ("{vdd}" if (LOCK_BAND >> bit) & 1 else "0") for bit in range(3)] + [
        f"Vvint vint 0 dc {vint:.5f} ac 1",
        "",
        "* BLOCKS",
        BIAS_LINE,
        "Xgm vdd 0 vint vrefp vrefp vbn ictl transconductor",
        "Xdac vdd 0 vbp band0 band1 band2 ictl band_dac",
        "Xico vdd 0 ictl enable " + " ".join(f"ring{k}" for k in range(oscillator.TAPS)) + " ico",
    ]
    control = [
        "ac dec 200 1e4 1e11",
        "let nreal = real(v(xico.vcn))",
        "let nimag = imag(v(xico.vcn))",
        "let preal = real(v(xico.vcp))",
        "let pimag = imag(v(xico.vcp))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pole.txt nreal nimag preal pimag",
    ]
    name = f"pole_v{vint:.4f}"
    folder, log = simulate(corner, name, deck("signal path", corner, name, circuit,
                                              control, [oscillator.SHUNT] + oscillator.start_guess()))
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
    folder = corner.folder / "ico" / f"band{band}_v{vint:.4f}"
    spice.run(oscillator.core_deck(corner, band, vint, oscillator.CORE_STOP, MAX_STEP), "core", folder, 3600, ["core run done"])
    try:
        return oscillator.analyse(folder / "core.txt", corner, band, vint)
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

def measure(corner, workers=4, bands=None, bias=None):
    """Every block figure of the model at one corner, from runs made here.

    With bands given, only those bands' tuning tables are run, and the others are left out of the result as empty
    tables, which the model refuses to use. bias is the result of settle_bias where the caller has run it already.
    """
    bands = list(range(oscillator.BANDS)) if bands is None else list(bands)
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

    # RUN TIME
    # ngspice's analysis time is elapsed time, so under load it exceeds each run's CPU; only the total is CPU.
    total = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    own = {name: results[name]["analysis"] for name in ("bias", "pumps", "detector", "gm", "divider")}
    own["pole"] = sum(results[("pole", vint)]["analysis"] for vint in vints)
    print(f"blocks: {total:.0f} s of CPU in all; analysis time " +
          ", ".join(f"{name} {seconds:.0f} s" for name, seconds in own.items()), file=sys.stderr)

    names = "bias settle, pumps, detector, divider, signal-path AC, transconductor DC and " \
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
        source=f"benches/blocks.py at {corner.name}: {names} in {local.folder}",
    )
