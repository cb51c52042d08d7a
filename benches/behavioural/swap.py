"""Bring-up: the behavioural loop with its blocks swapped for transistor cells one at a time."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nasrel import measure, spice  # noqa: E402
from nasrel.waveform import read_table  # noqa: E402

HERE = Path(__file__).resolve().parent
ORDER = ["phase_buffer", "pfd", "pump_proportional", "pump_integral", "sample_reset", "ico", "band_dac",
         "transconductor", "bias", "divide2", "counter"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(name):
    limits = tomllib.loads((ROOT / "signoff" / "nasrel.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == name)
    lines = [f"* {name}", f".include /opt/pdk/asap7/models/ngspice/{MODELS[corner['process']]}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def deck(corner, swapped, band, vint, stop):
    body = (HERE / "loop.sp").read_text()
    body = re.sub(r"^\.include .*$\n", "", body, flags=re.MULTILINE)
    body = body.replace(" kico={ico_gain}", "")
    body = body.replace("Venable enable 0 {vdd}", "Venable enable 0 pwl(0 0 50p 0 65p {vdd})")
    body = re.sub(r"^\* BAND 5$.*?(?=^\* NSEL)", "", body, flags=re.MULTILINE | re.DOTALL)
    body = re.sub(r"^\.ic .*$", f".ic v(vint)={vint}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.tran .*$", f".tran 2p {stop} 0 2p", body, flags=re.MULTILINE)
    title, rest = body.split("\n", 1)
    bands = "\n".join(f"Vband{b} band{b} 0 " + ("{vdd}" if (band >> b) & 1 else "0") for b in range(3))
    includes = "\n".join(f".include {ROOT / 'cells' / (block + '.sp')}" if block in swapped
                         else f".include {HERE / (block + '.sp')}" for block in ORDER)
    return f"{title}\n{header(corner)}{includes}\n{bands}\n{rest}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--steps", type=int, default=len(ORDER))
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--vint", type=float, default=0.325)
    parser.add_argument("--stop", default="200n")
    parser.add_argument("--folder", default="build/swap")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args()

    jobs = []
    for step in range(options.first, options.steps + 1):
        swapped = ORDER[:step]
        folder = Path(options.folder) / f"step{step:02d}"
        jobs.append((deck(options.corner, swapped, options.band, options.vint, options.stop), "loop", folder))
    try:
        spice.run_all(jobs, options.workers)
    except spice.SimulationError as error:
        print(f"swap run failed: {error}")
    for step, job in enumerate(jobs, options.first):
        name = ORDER[step - 1] if step else "behavioural"
        try:
            table = read_table(job[2] / "loop.txt", ["v(ref)", "v(div)", "v(ph0)"])
            half = table["v(ref)"].max() / 2
            reference = measure.crossings(table["time"], table["v(ref)"], half, "rise")
            divider = measure.crossings(table["time"], table["v(div)"], half, "rise")
            error = measure.phase_error_ps(reference, divider, 16)
            print(f"step {step:2d} {name:18s} phase error over the last 16 cycles {error:8.2f} ps")
        except (measure.MeasurementError, spice.SimulationError) as failure:
            print(f"step {step:2d} {name:18s} failed: {failure}")


if __name__ == "__main__":
    main()
