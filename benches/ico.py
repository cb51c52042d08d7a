"""Tuning range, band overlap, tap swing and gm of the oscillator at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nasrel import spice  # noqa: E402
from nasrel.measure import search_reach  # noqa: E402
from nasrel.waveform import MeasurementError  # noqa: E402
import oscillator  # noqa: E402

VINT_POINTS = 2  # the window ends; frequency rises with vint, so they bound every band


def main():
    corner = spice.Corner.from_environment()
    low, high = oscillator.window(corner.vdd)
    vints = list(np.linspace(low, high, VINT_POINTS))
    points = oscillator.sweep(corner, range(oscillator.BANDS), vints)
    oscillator.write_points(points, corner.folder / "tuning.csv")

    # TUNING RANGE
    by_band = {band: [p for p in points if p.band == band] for band in range(oscillator.BANDS)}
    bottom = {band: min(p.frequency for p in by_band[band]) for band in by_band}
    top = {band: max(p.frequency for p in by_band[band]) for band in by_band}
    for band in by_band:
        ordered = sorted(by_band[band], key=lambda p: p.vint)
        if any(b.frequency <= a.frequency for a, b in zip(ordered, ordered[1:])):
            raise spice.SimulationError(f"band {band}: frequency does not rise with vint")
    overlaps = []
    for band in range(oscillator.BANDS - 1):
        shared = top[band] - bottom[band + 1]
        wider = max(top[band] - bottom[band], top[band + 1] - bottom[band + 1])
        overlaps.append(100 * shared / wider)

    print(f"low_ghz = {bottom[0] / 1e9:.4f}")
    print(f"high_ghz = {top[oscillator.BANDS - 1] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")

    # OSCILLATOR GAIN
    for band, ordered in by_band.items():
        ordered = sorted(ordered, key=lambda p: p.vint)
        kico = (ordered[-1].frequency - ordered[0].frequency) / (ordered[-1].current - ordered[0].current)
        print(f"kico_band{band}_ghz_per_ma = {kico / 1e12:.4f}")
        print(f"kvco_band{band}_ghz_per_v = {(ordered[-1].frequency - ordered[0].frequency) / (high - low) / 1e9:.4f}")
        print(f"band{band}_low_ghz = {bottom[band] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {top[band] / 1e9:.4f}")

    # SWING AT THE RANGE ENDS
    slowest = min(by_band[0], key=lambda p: p.frequency)
    fastest = max(by_band[oscillator.BANDS - 1], key=lambda p: p.frequency)
    swing = min(slowest.tap_swing, fastest.tap_swing)
    print(f"tap_swing_pct = {100 * swing / corner.vdd:.2f}")
    print(f"buffer_swing_pct = {100 * min(slowest.buffer_swing, fastest.buffer_swing) / corner.vdd:.2f}")
    print(f"core_supply_ma_top = {fastest.supply_current * 1e3:.4f}")

    # TRANSCONDUCTOR
    (vint, current), (dvprop, current_prop), vref = oscillator.gm_curves(corner)
    gm = oscillator.slope(vint, current)
    # the sweep runs 10 mV past each end, so the gradient is central over the whole window
    inside = (vint >= low - 1e-6) & (vint <= high + 1e-6)
    centre = gm[np.argmin(abs(vint - vref))]
    deviation = np.max(np.abs(gm[inside] / centre - 1))
    gmp = oscillator.slope(dvprop, current_prop)
    print(f"gmi_low_ma_per_v = {gm[inside][0] * 1e3:.4f}")
    print(f"gmi_centre_ma_per_v = {centre * 1e3:.4f}")
    print(f"gmi_high_ma_per_v = {gm[inside][-1] * 1e3:.4f}")
    print(f"gm_linearity_pct = {100 * deviation:.2f}")
    print(f"gmp_centre_ma_per_v = {gmp[len(gmp) // 2] * 1e3:.4f}")
    print(f"vref_v = {vref:.4f}")

    # SEARCH REACH OF THE END BANDS
    last = oscillator.BANDS - 1
    centres = {p.band: p.frequency for p in oscillator.sweep(corner, [0, last], [vref])}
    below_band0, _ = search_reach(centres[0], bottom[0], top[0])
    _, above_band7 = search_reach(centres[last], bottom[last], top[last])
    print(f"band0_centre_ghz = {centres[0] / 1e9:.4f}")
    print(f"band{last}_centre_ghz = {centres[last] / 1e9:.4f}")
    print(f"band0_reach_counts = {below_band0:.2f}")
    print(f"band{last}_reach_counts = {above_band7:.2f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ico bench failed: {error}", file=sys.stderr)
        sys.exit(1)
