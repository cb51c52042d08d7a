# Nasrel

Nasrel is an eight-phase receive clock PLL shared by four SerDes lanes, on the ASAP7 predictive FinFET kit at
0.7 V ±5% from -40 to 125 °C. It multiplies a 312.5 MHz reference by N = 8, 10, 12, 14 or 16 and delivers eight
phases, 45° apart, of a 2.5 to 5.0 GHz clock. The proportional path is a sample-reset filter with two capacitors,
swapped on every falling edge of the reference, so the oscillator sees a staircase control with no ripple pole. The
integral path is a plain charge pump on one capacitor. A transconductor sums both paths with a band DAC into the
control current of a four-stage pseudo-differential ring oscillator (ICO) starved at both rails.

```
          ┌─────┐ up,dn ┌───────────────────┐ vint  ┌────────────────┐ ictl ┌─────┐ ring0..7 ┌─────────────────┐
 ref ────►│ pfd ├──────►│ pump_integral (Ci)├──────►│ transconductor ├─────►│ ico ├─────────►│ phase_buffer ×8 ├──► ph0..ph7
 div ────►│     │       │ pump_proportional ├──┐    └────────────────┘  ▲   └─────┘          └────────┬────────┘   12 fF each
    ▲     └─────┘       └───────────────────┘  │ pump        ▲ vprop    │                              │ ph0
    │                   sample_reset (Cp ×2) ◄─┘─────────────┘ band_dac ┘ band[2:0]                    ▼
    └──────────────────────── counter (÷4 to ÷8) ◄──────────────────────────── divide2 (÷2) ◄──────────────
 bias: band and gm currents, switched-capacitor pump current, vref (gmi, preset) and vrefp (Cp, gmp)
```

## Results

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on this kit), from the
bench and corner named beside it. The sign-off command prints the whole table at every corner, and the rows that are
not met yet stand in `signoff/pending` with their best figure.

| row | limit | figure | run |
|---|---|---|---|
| range_low (lowest frequency of band 0) | ≤ 2.5 GHz | 2.17 GHz worst (tt, 125 °C) | ico bench, every corner at -40 and 125 °C, transistors |
| range_high (highest frequency of band 7) | ≥ 5.0 GHz | 5.69 GHz worst (slow, 125 °C) | ico bench, transistors |
| band_overlap | ≥ 10% | -15.4% at slow, 125 °C (unmet, pending); 20.9% tt 125 °C, 47.6% tt -40 °C | ico bench, transistors |
| tap_swing (project row) | ≥ 80% of vdd | 104% worst | ico bench, transistors |
| gm_linearity (project row) | ≤ 30% | 22.0% worst (fast, 125 °C) | ico bench, transistors |
| lock_tt, lock (largest divider-to-reference offset, last 16 cycles) | ≤ 20 ps | tt 0.23 ps, fast 2.0 ps, slow 23.6 ps (unmet, pending) | loop bench, transistors |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | tt 0.5 ppm, fast 1.5 ppm, slow 481 ppm (unmet, pending) | loop bench, transistors |
| reference_spur | ≤ -35 dBc | -64.3 dBc tt, -63.6 dBc fast, -71.4 dBc slow | loop bench, transistors |
| power | ≤ 20 mW | 4.5 mW (tt) | loop bench, transistors |
| model_agreement | ≤ 20% | 6.5% tt, 7.8% slow, 4.9% fast | loop bench: model against transistors |
| peaking | ≤ 1.5 dB | 0.97 dB worst (slow, band 2) | model bench, every band at both ends of its reach |
| bandwidth_low | ≥ 4 MHz | 6.0 MHz (slow, band 5 at 5 GHz) | model bench |
| bandwidth_high | ≤ 20 MHz | 18.2 MHz tt, 9.6 MHz slow, 38.3 MHz fast (unmet, pending) | model bench |
| cold_start | ≤ 4 µs | 2.08 µs at every corner and N = 8, 12, 16 | model bench: logic in Icarus against the model |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 13 cases failed, 0 unknown outputs | logic bench (cocotb in Icarus against the model at the stored tt parameters) |

The loop bench (`benches/loop.py`, bench `loop`) first finds the band and vint that put the ring on 5 GHz from the
bias-to-buffer core at the corner, with two 8 ns runs 10 mV either side of the estimate. It then solves the
operating point with the counter held, runs the bias through its 32-cycle settle, and starts the counter just after
div fell, with both detector flip-flops cleared. A short run with one late reference edge gives the divider's first
edge and the delay of the reference driver, so the detector's first comparison is the reference leading the divider
by 150 ps. The whole PLL (about 660 devices) then runs 34 reference cycles at a 1 ps step with the band's stored
pump codes (icode 5 and pcode 14 in band 5, pcode 13 in band 4), and the last 16 are measured. The bench prints the widths of the first up and dn pulses (210 ps and 60 ps at tt), so
a start on the wrong branch shows in the table.

| corner | band | lock vint | phase error | frequency error | CPU time of the loop transient |
|---|---|---|---|---|---|
| tt | 5 | 0.2635 V | 0.23 ps | 0.5 ppm | 18.4 min |
| slow | 5 | 0.3882 V | 23.6 ps | 481 ppm | 18.2 min |
| fast | 4 | 0.3902 V | 2.0 ps | 1.5 ppm | 20.1 min |

The figures and CPU times come from the sign-off run of commit 2759a3b on a clean clone (`.ci/run`). The loop
bench took about 30 minutes of wall time a corner there, its model stage included, on eight cores shared with
the other benches.
At slow, 125 °C the loop gain is about half its tt value, so the 150 ps start error is still being pulled in
during the measured cycles. vref stays within 0.5 µV over the measured cycles at every corner, while vrefp, which
takes the Cp bottom plates, moves by 0.5 to 3.2 mV. `doc/lock_tt.png` shows the tt run's phase error, vint and
the held proportional voltage.

The model bench (`benches/loop.py model`) runs the block benches of `benches/blocks.py` at the corner (bias settle,
both pumps, the detector's reset width, the divider delay, the signal-path pole, the transconductor's DC curves and
five vint points of every band) and fills the edge-by-edge model in `model/` with them. The model gives the
closed-loop bandwidth and peaking of every band at both ends of its reach inside the 2.5 to 5.0 GHz output range,
with each band's stored pump codes, and the logic in `rtl/` runs a cold start against it at N = 8, 12 and 16. The
loop bench runs the model from the same start as the transistors, and the largest difference of the two phase-step
responses is `model_error_pct`. The model figures above come from the same sign-off run. Bandwidth is met at tt
and slow, but at fast Kico times gm raises it to 38 MHz, more than stored codes can hold, so `bandwidth_high`
waits for the gain calibration. `doc/lock_tt.png` draws the model's trajectory beside the transistors'.

The behavioural loop (`benches/behavioural/loop.sp`, every block behavioural, tt) settles a 150 ps start error below
20 ps in 35 ns (11 reference cycles), with 9.9 MHz bandwidth and 0.84 dB peaking read from its step response.

## Running it

Two commands set everything up on a fresh machine (a Python virtual environment in `build/venv`) and run:

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner (about 21 minutes), printing its figures |
| `make test` | the pytest tests, the pending list, and `signoff run signoff/nasrel.toml` at every corner |

`make sim BENCH=ico CORNER=slow` runs one bench at one corner while designing, and `make plots` redraws the
plots in `doc/` from the last ico and loop runs (`doc/tuning_tt.png` comes from the ico bench at tt, 125 °C).

The project needs `signoff`, the sign-off command of this design flow, ngspice 45 with the ASAP7 kit under
`$PDK_ROOT`, and Icarus Verilog for the logic bench (`.ci/run` installs Debian's `iverilog` where it is missing;
cocotb comes from `requirements.txt`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`, which holds every unmet row with its best
figure and every part of the specification not built yet.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `nasrel_pll.sp` that only wires them |
| `benches/` | the command benches (`ico.py`, `loop.py` as model and loop), the model's block benches (`blocks.py`), the shared oscillator sweep, and block decks |
| `benches/logic/` | the cocotb testbench of the logic against the model |
| `rtl/` | the SystemVerilog logic: sequencer, band search, lock detector and registers |
| `model/` | the edge-by-edge loop model, its closed-loop response and the stored pump codes |
| `benches/behavioural/` | behavioural models of every block, used to close the loop before the transistor cells were swapped in |
| `nasrel/` | ngspice runner and the measurement code (edges, phase and frequency error, spur, power) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures and plots |
| `tests/` | pytest tests of the measurement code and the model; `tests/cases/model_tt.json` is the model's tt parameter set, written by `benches/model_parameters.py` from a model bench run; planted faults in `tests/faults/` |
