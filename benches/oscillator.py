"""Oscillator characterisation shared by the ico and loop benches."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nasrel import spice
from nasrel.measure import crossings
from nasrel.waveform import read_table

TOP = Path(__file__).resolve().parents[1] / "cells" / "nasrel_pll.sp"
TAPS = 8

# At -40 C the DC solution of the whole core fails at some points even from a good start. A 1 GOhm shunt on every
# node (under 1 nA at 0.7 V) lets it converge.
SHUNT = ".option rshunt=1e9"
BANDS = 8
SETTLE_TIME = 1e-9     # s left for start-up before edges count; the ring settles within 0.95 ns at every corner
CORE_STOP = 3.8e-9     # s, two whole periods after start-up down to 1.05 GHz


def window(vdd):
    """The vint window and its centre."""
    low = 0.20
    high = vdd - 0.25
    return low, high


def start_guess(prefix=""):
    """Nodesets for the DC solution: the ring in its hold state and the ICO input near mid-range.

    Without them the operating point fails at -40 C, where the ring's symmetric point is hardest to find.
    """
    lines = [f".nodeset v({prefix}ictl)=0.3"]
    lines += [f".nodeset v({prefix}ring{k})=" + ("0" if k < TAPS // 2 else "{vdd}") for k in range(TAPS)]
    return lines


def bits(value, width, vdd):
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


def core_deck(corner, band, vint, stop, step, bias=None):
    """Bias, band DAC, transconductor, ICO and the eight loaded phase buffers.

    The ICO's enable rises 50 ps after the bias is on, so the ring leaves its hold state at once. Started from its
    DC solution instead, the ring can sit at an equilibrium (fast, -40 C) and never oscillate. With bias given (node
    voltages of a settled bias run), the bias starts there rather than at the operating point, which the shunt
    moves by a fraction of a millivolt through the bias filters.
    """
    vdd = corner.vdd
    band_levels = bits(band, 3, vdd)
    taps = " ".join(f"ring{k}" for k in range(TAPS))
    lines = [
        f"* ico bench {corner.name} band {band} vint {vint:.4f}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {TOP}",
        "",
        "* SUPPLIES AND PINS",
        "Vdd vdd 0 {vdd}",
        "Vctl vctl 0 {vdd}",
        "Ven enable 0 {vdd}",
        "Vstart start 0 pwl(0 0 50p 0 65p {vdd})",
        "Vsettle settle 0 0",
        f"Vvint vint 0 {vint}",
    ]
    for bit, level in enumerate(band_levels):
        lines.append(f"Vband{bit} band{bit} 0 {level}")
    lines += [
        "",
        "* REFERENCE THROUGH A REAL DRIVER",
        "Vrefsrc refsrc 0 pulse(0 {vdd} 0.8n 15p 15p {0.5/fref-15p} {1/fref})",
        "Nrefp1 refmid refsrc vctl vctl pmos_rvt l=20n nfin=4",
        "Nrefn1 refmid refsrc 0 0 nmos_rvt l=20n nfin=4",
        "Nrefp2 ref refmid vctl vctl pmos_rvt l=20n nfin=8",
        "Nrefn2 ref refmid 0 0 nmos_rvt l=20n nfin=8",
        "",
        "* DEVICE UNDER TEST",
        "Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias",
        "Xdac vdd 0 vbp band0 band1 band2 ictl_dac band_dac",
        "Xgm vdd 0 vint vrefp vrefp vbn ictl_gm transconductor",
        "Vsense_dac ictl_dac ictl 0",
        "Vsense_gm ictl_gm ictl 0",
        f"Xico vdd 0 ictl start {taps} ico",
    ]
    for k in range(TAPS):
        lines += [
            f"Xbuf{k} vdd 0 ring{k} ph{k} phase_buffer",
            f"Cload{k} ph{k} 0 12f",
        ]
    lines += [
        "Xdiv vdd 0 ph0 div2 divide2",
        "Cw_div2 div2 0 {cwire}",
    ]
    for k in range(1, TAPS):
        lines.append(f"Xdummy{k} vdd 0 ph{k} divider_load")
    for net in ["ictl", "ictl_dac", "ictl_gm", "vint", "vref", "vrefp", "vbn", "vbp", "vbpump", "ref"] + \
            [f"ring{k}" for k in range(TAPS)] + [f"ph{k}" for k in range(TAPS)]:
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")
    vectors = " ".join(["v(ictl)", "i(Vsense_dac)", "i(Vsense_gm)", "i(Vdd)"]
                       + [f"v(ring{k})" for k in range(TAPS)] + [f"v(ph{k})" for k in range(TAPS)])
    lines += start_guess()
    lines += [f".ic v({net})={value:.6g}" for net, value in (bias or {}).items()]
    lines += [
        "",
        ".option method=trap",
        SHUNT,
        ".control",
        f"tran {step} {stop} 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata core.txt {vectors}",
        "echo core run done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
        raise spice.SimulationError(f"band {band} vint {vint}: phase 0 gave {len(edges)} edges after start-up")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    span = (time >= edges[0]) & (time <= edges[-1])
    current = _mean(time, table["i(vsense_dac)"] + table["i(vsense_gm)"], span)
    supply = _mean(time, -table["i(vdd)"], span)
    taps = min(table[f"v(ring{k})"][late].max() - table[f"v(ring{k})"][late].min() for k in range(TAPS))
    outputs = min(table[f"v(ph{k})"][late].max() - table[f"v(ph{k})"][late].min() for k in range(TAPS))
    return Point(band, vint, frequency, current, taps, outputs, supply)


def _mean(time, value, mask):
    return np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def sweep(corner, bands, vints, workers=2, stop=CORE_STOP, step="1p", bias=None):
    jobs = []
    for band in bands:
        for index, vint in enumerate(vints):
            folder = corner.folder / "ico" / f"band{band}_v{vint:.4f}"
            jobs.append((core_deck(corner, band, vint, stop, step, bias), "core", folder, 3600, ["core run done"]))
    spice.run_all(jobs, workers)
    points = []
    for job, (band, vint) in zip(jobs, [(b, v) for b in bands for v in vints]):
        points.append(analyse(job[2] / "core.txt", corner, band, vint))
    return points


def gm_deck(corner):
    """DC sweeps of the transconductor into the ICO's input, vint and then vprop."""
    low, high = window(corner.vdd)
    taps = " ".join(f"ring{k}" for k in range(TAPS))
    return f"""* transconductor sweep {corner.name}
.include {corner.header}
.include {corner.netlist}
Vdd vdd 0 {{vdd}}
Ven enable 0 {{vdd}}
Vsettle settle 0 0
Vref ref 0 0
Vvint vint 0 {0.5 * (low + high)}
Vdvp dvp 0 0
Bvprop vprop 0 v=v(vrefp)+v(dvp)
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xdac vdd 0 vbp 0 0 0 ictl band_dac
Xgm vdd 0 vint vprop vrefp vbn ictl_gm transconductor
Vsense_gm ictl_gm ictl 0
Xico vdd 0 ictl enable {taps} ico
{chr(10).join(start_guess())}
{SHUNT}
.control
dc Vvint {low - 0.01:.4f} {high + 0.01:.4f} 0.0025
set wr_singlescale
set wr_vecnames
wrdata gm_vint.txt v(vint) i(Vsense_gm) v(vref)
reset
alter Vvint dc = {0.5 * (low + high):.4f}
dc Vdvp -0.15 0.15 0.0025
wrdata gm_vprop.txt v(dvp) i(Vsense_gm)
echo gm run done
.endc
.end
"""


def gm_curves(corner):
    folder = corner.folder / "gm"
    spice.run(gm_deck(corner), "gm", folder, 1800, ["gm run done"])
    vint = read_table(folder / "gm_vint.txt", ["v(vint)", "i(vsense_gm)", "v(vref)"], scale="v-sweep")
    vprop = read_table(folder / "gm_vprop.txt", ["v(dvp)", "i(vsense_gm)"], scale="v-sweep")
    vref = float(np.median(vint["v(vref)"]))
    return (vint["v(vint)"], vint["i(vsense_gm)"]), (vprop["v(dvp)"], vprop["i(vsense_gm)"]), vref


def slope(x, y):
    return np.gradient(y, x)


def write_points(points, path):
    """Tuning data for the datasheet plots."""
    with open(path, "w") as table:
        table.write("band,vint_v,frequency_ghz,current_ma,tap_swing_v,buffer_swing_v,supply_ma\n")
        for p in points:
            table.write(f"{p.band},{p.vint:.5f},{p.frequency / 1e9:.5f},{p.current * 1e3:.5f},"
                        f"{p.tap_swing:.4f},{p.buffer_swing:.4f},{p.supply_current * 1e3:.4f}\n")
