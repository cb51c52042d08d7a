"""Datasheet plots from the last runs of the ico and loop benches at the typical corner."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nasrel import measure  # noqa: E402
from nasrel.waveform import read_table  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run matches build/signoff/{pattern}: run the bench first")
    return found[-1]


def tuning():
    """Every tt tuning table of the last ico run (both temperature ends), one line a band."""
    tables = sorted(RUNS.glob("*ico*/spec/ico/tt*/tuning.csv"))
    if not tables:
        raise SystemExit("no tt tuning table under build/signoff: run make sim BENCH=ico CORNER=tt first")
    figure, axes = plt.subplots(figsize=(6, 4))
    for path, style in zip(tables, ["-", "--", ":"]):
        rows = list(csv.DictReader(path.open()))
        temperature = path.parent.name.split("temp_")[-1]
        for band in range(8):
            points = sorted((float(r["vint_v"]), float(r["frequency_ghz"])) for r in rows if int(r["band"]) == band)
            axes.plot(*zip(*points), style, marker="o", markersize=3, color=f"C{band}",
                      label=f"band {band}, {temperature} °C")
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ICO tuning at tt, transistors (ico bench)")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png", dpi=90)


def lock():
    path = newest("*/spec/loop/tt/loop/loop.txt")
    table = read_table(path, ["v(ref)", "v(div)", "v(xpll.vint)", "v(xpll.vprop)"])
    half = table["v(ref)"].max() / 2
    reference = measure.crossings(table["time"], table["v(ref)"], half, "rise")
    divider = measure.crossings(table["time"], table["v(div)"], half, "rise")
    offsets = measure.edge_offsets(reference, divider)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(reference[-len(offsets):] * 1e9, offsets * 1e12, marker=".")
    top.axhline(20, color="0.6", linestyle=":")
    top.axhline(-20, color="0.6", linestyle=":")
    top.set_ylabel("divider - reference (ps)")
    top.set_title("Lock transient at tt, N = 16, 5 GHz, transistors")
    bottom.plot(table["time"] * 1e9, table["v(xpll.vint)"], label="vint")
    bottom.plot(table["time"] * 1e9, table["v(xpll.vprop)"], label="vprop", linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png", dpi=90)


if __name__ == "__main__":
    tuning()
    lock()
