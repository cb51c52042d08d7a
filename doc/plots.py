"""Datasheet plots from the last runs of the ico and loop benches at the typical corner, and of the model bench's
jitter estimate at the slow corner."""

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

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run matches build/signoff/{pattern}: run the bench first")
    return found[-1]


def tuning():
    """Every tt tuning table of the last ico run (both temperature ends), one line a band."""
    bench = newest("*/spec/ico/tt*/tuning.csv").parents[1]
    tables = sorted(bench.glob("tt*/tuning.csv"))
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
    """Phase error of the transistor loop at tt, with the model's trajectory where the run has one."""
    path = newest("*/spec/loop/tt/loop/loop.txt")
    table = read_table(path, ["v(ref)", "v(div)", "v(xpll.vint)", "v(xpll.vprop)", "v(xpll.vrefp)"])
    half = table["v(ref)"].max() / 2
    reference = measure.crossings(table["time"], table["v(ref)"], half, "rise")
    divider = measure.crossings(table["time"], table["v(div)"], half, "rise")
    offsets = [min(divider, key=lambda d: abs(d - edge)) - edge for edge in reference]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(reference * 1e9, [offset * 1e12 for offset in offsets], marker=".", label="transistors")
    trajectories = path.parents[1] / "trajectories.csv"
    if trajectories.is_file():
        rows = list(csv.DictReader(trajectories.open()))
        top.plot(reference[:len(rows)] * 1e9, [float(row["model_ps"]) for row in rows], linestyle="--",
                 label="model")
    top.axhline(20, color="0.6", linestyle=":")
    top.axhline(-20, color="0.6", linestyle=":")
    top.set_ylabel("divider - reference (ps)")
    top.set_title("Lock transient at tt, N = 16, 5 GHz (loop bench)")
    top.legend(fontsize=7)
    bottom.plot(table["time"] * 1e9, table["v(xpll.vint)"] * 1e3, label="vint")
    bottom.plot(table["time"] * 1e9, (table["v(xpll.vprop)"] - table["v(xpll.vrefp)"]) * 1e3 + table["v(xpll.vint)"][0]
                * 1e3, label="vprop - vrefp (offset by vint at t = 0)", linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("mV")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png", dpi=90)


def frequency_step():
    """The loop bench's second case at tt: in lock, then the reference 1% fast."""
    path = newest("*/spec/loop/tt/frequency_step.csv")
    rows = list(csv.DictReader(path.open()))
    cycles = [int(row["cycle"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(cycles, [float(row["transistors_ps"]) for row in rows], marker=".", label="transistors")
    axes.plot(cycles, [float(row["model_ps"]) for row in rows], linestyle="--", label="model")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("divider - reference (ps)")
    axes.set_title("Reference 1% fast from lock at tt, N = 16 (loop bench)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "frequency_step_tt.png", dpi=90)


def phase_noise():
    """Closed-loop phase noise by source at slow (model bench's jitter estimate), with the free-running ring."""
    path = newest("*/spec/model/slow/jitter/jitter.csv")
    rows = list(csv.DictReader(path.open()))
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4))
    sources = [name[:-4] for name in rows[0] if name.endswith("_dbc") and name not in ("total_dbc", "free_running_dbc")]
    for index, source in enumerate(sources):
        axes.semilogx(frequency, [float(row[f"{source}_dbc"]) for row in rows], color=f"C{index}", linewidth=0.8,
                      label=source.replace("_", " "))
    axes.semilogx(frequency, [float(row["total_dbc"]) for row in rows], color="k", linewidth=1.6, label="total")
    axes.semilogx(frequency, [float(row["free_running_dbc"]) for row in rows], color="0.5", linestyle="--",
                  label="free-running oscillator, no loop")
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at slow, estimate (model bench)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="major", color="0.9")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_slow.png", dpi=90)


if __name__ == "__main__":
    tuning()
    lock()
    frequency_step()
    phase_noise()
