# Nasrel

Nasrel is an eight-phase receive clock PLL shared by four SerDes lanes, on the ASAP7 predictive FinFET kit at
0.7 V ±5% from -40 to 125 °C. It multiplies a 312.5 MHz reference by N = 8, 10, 12, 14 or 16 and delivers eight
phases, 45° apart, of a 2.5 to 5.0 GHz clock. The proportional path is a sample-reset filter with two capacitors,
swapped on every falling edge of the reference, so the oscillator sees a staircase control with no ripple pole. The
integral path is a plain charge pump on one capacitor. A transconductor sums both paths with a band DAC into the
control current of a four-stage pseudo-differential ring oscillator (ICO) starved at both rails. Its gain is set by
a feedback divider of resistors, so the fine range of a band follows the band DAC's steps over the passive spread,
and a centre trim holds its proportional gain within 1.06 to 1.58 times across the control window (model bench).

```
          ┌─────┐ up,dn ┌───────────────────┐ vint  ┌────────────────┐ ictl ┌─────┐ ring0..7 ┌─────────────────┐
 ref ────►│ pfd ├──────►│ pump_integral (Ci)├──────►│ transconductor ├─────►│ ico ├─────────►│ phase_buffer ×8 ├──► ph0..ph7
 div ────►│     │       │ pump_proportional ├──┐    └────────────────┘  ▲   └─────┘          └────────┬────────┘   12 fF each
    ▲     └─────┘       └───────────────────┘  │ pump        ▲ vprop    │                              │ ph0
    │                   sample_reset (Cp ×2) ◄─┘─────────────┘ band_dac ┘ band[2:0]                    ▼
    └──────────────────────── counter (÷4 to ÷8) ◄──────────────────────────── divide2 (÷2) ◄──────────────
 bias: band and gm currents, switched-capacitor pump current, vref (preset) and vrefp (Cp, gmp)
```

## Results

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on this kit), from the
bench and corner named beside it. The sign-off command prints the whole table at every corner, and the rows that are
not met yet stand in `signoff/pending` with their best figure. The figures were read from `signoff sim` runs of
each bench at each corner, and checked against the sign-off runs of commits 37a578d and 03b18bc on a clean clone
(`.ci/run`, SIGNOFF OPEN, 19 of 26 spec items met, faults 3 of 3 caught), which gave the same figures; only CPU
times differ. The run of 37a578d took 48.5 minutes on eight cores and 240 minutes of CPU in all, that of 03b18bc
48.9 and 237 (about 120 minutes on two cores, at the limit: the next benches need cuts first). The CPU times of
the loop transients below are from the run of 37a578d.

| row | limit | figure | run |
|---|---|---|---|
| range_low (lowest frequency of band 0) | ≤ 2.5 GHz | 1.79 GHz worst (slow, 125 °C) | ico bench, every corner at -40 and 125 °C, transistors |
| range_high (highest frequency of band 7) | ≥ 5.0 GHz | 5.70 GHz worst (slow, 125 °C) | ico bench, transistors |
| band_overlap | ≥ 10% | 29.2% worst (slow, 125 °C), up to 50.4% at fast | ico bench, transistors |
| tap_swing (project row) | ≥ 80% of vdd | 104% worst | ico bench, transistors |
| gm_linearity (project row) | ≤ 30% | 26.9% worst (fast, 125 °C) | ico bench, transistors |
| lock_tt, lock (largest divider-to-reference offset, last 16 cycles) | ≤ 20 ps | tt 6.2 ps, slow 7.6 ps, fast 4.8 ps | loop bench, transistors |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | tt 17.9 ppm, slow 45.4 ppm, fast 26.6 ppm | loop bench, transistors |
| reference_spur | ≤ -35 dBc | -62.1 dBc tt, -63.7 dBc slow, -63.8 dBc fast | loop bench, transistors |
| power | ≤ 20 mW | 3.69 mW tt, 3.07 mW slow, 4.82 mW fast | loop bench, transistors |
| model_agreement | ≤ 20% | 7.5% tt, 13.9% slow, 3.3% fast | loop bench: model against transistors |
| peaking | ≤ 1.5 dB | 0.71 dB tt, 0.78 dB slow, 0.65 dB fast | model bench, every band at both ends of its reach |
| bandwidth_low | ≥ 4 MHz | 7.5 MHz tt, 6.1 MHz slow, 7.9 MHz fast | model bench |
| bandwidth_high | ≤ 20 MHz | 10.8 MHz tt, 10.5 MHz slow, 16.0 MHz fast | model bench |
| cold_start | ≤ 4 µs | 2.08 µs at every corner and N = 8, 12, 16 | model bench: logic in Icarus against the model |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 14 cases failed, 0 unknown outputs | logic bench (cocotb in Icarus against the model at the stored tt parameters) |

The loop bench (`benches/loop.py`, bench `loop`) first runs the bias through its 32-cycle settle, then finds the band
and vint that put the ring on 5 GHz from the bias-to-buffer core at the corner, with two 8 ns runs 10 mV either
side of the estimate that start from the settled bias. It then solves the operating point with the counter held
and starts the counter just after div fell, with both detector flip-flops cleared. A short run with one late
reference edge gives the divider's first edge and the delay of the reference driver, so the detector's first
comparison is the reference leading the divider by 150 ps. The whole PLL then runs 44 reference
cycles at a 1 ps step with the band's stored pump codes (icode 2 with pcode 9 in band 5, icode 5 with pcode 15 in band 6),
and the last 16 are measured. The bench prints the widths of the first up and dn pulses (210 ps and 60 ps at tt),
so a start on the wrong branch shows in the table.

| corner | band | lock vint | phase error | frequency error | CPU time of the loop transients |
|---|---|---|---|---|---|
| tt | 5 | 0.2842 V | 6.2 ps | 17.9 ppm | 25.0 min |
| slow | 6 | 0.2492 V | 7.6 ps | 45.4 ppm | 24.4 min |
| fast | 5 | 0.2760 V | 4.8 ps | 26.6 ppm | 25.5 min |

After the phase step the loop undershoots by 4.8 (fast) to 11.7 ps (slow), and the integral path pulls it back over
a few tens of cycles, which is what is left in the measured cycles. vref stays within 0.02 µV over the measured
cycles at every corner, while vrefp, which takes the Cp bottom plates, moves by 0.45 to 0.65 mV. `doc/lock_tt.png` shows the tt run's
phase error, vint and the held proportional voltage beside the model's trajectory.

The bench also has a second case, printed as project figures: the loop starts in lock with the first comparison
aligned and the reference 1% fast. The model runs it at every corner (`frequency_step_model_peak_ps`). On transistors
it costs about 12 minutes of CPU a corner, more than the sign-off run can spare on two cores, so `make
frequency-step` runs it beside the first case at tt. In that run (commit c8b15b2) the offset rose over 20 cycles to
212.7 ps on transistors against 207.6 ps in the model, largest difference 5.4% of the peak, and it was still at its
peak at the end, since the integral path needs about 14 mV of vint for the new frequency
(`doc/frequency_step_tt.png`). In the same run vrefp, which takes the Cp bottom plates, rose from 324 to 333 mV while
the held vprop rose to 370 mV, since the held charge keeps one sign; the model holds vrefp fixed.

The model bench (`benches/loop.py model`) runs the block benches of `benches/blocks.py` at the corner (bias settle,
both pumps, the detector's reset width, the divider delay, the transconductor's DC curves with gmp at five vint
points, the signal-path pole from vint to the starver gates at the same points, and five vint points of every band)
and fills the edge-by-edge model in `model/` with them. The model gives the closed-loop bandwidth and peaking of
every band at both ends of its reach inside the 2.5 to 5.0 GHz output range, with each band's stored pump codes, and
the logic in `rtl/` runs a cold start against it at N = 8, 12 and 16. The loop bench runs the model from the same
start as the transistors, and the largest difference of the two phase-step responses is `model_error_pct`. Without
its centre trim the transconductor's proportional gain was 1.8 to 3.0 times larger at the window ends than at its
centre, and a band at the end of its reach ran up to 65 MHz of bandwidth; with the trim it moves 1.23 (tt), 1.06
(slow) and 1.58 times (fast) over the model bench's five vint points, and the stored codes hold every band within 6.1 to 16.0 MHz (`doc/failures.rst`,
"Bandwidth across the window"). The trim lowers the transconductor's first-stage gain, so gm linearity is 26.9%
(ico bench, fast, 125 °C) against 18.6% before (fast, -40 °C).

The behavioural loop (`benches/behavioural/loop.sp`, every block behavioural, tt) settles a 150 ps start error below
20 ps in 35 ns (11 reference cycles), with 9.9 MHz bandwidth and 0.84 dB peaking read from its step response.

## Running it

Two commands set everything up on a fresh machine (a Python virtual environment in `build/venv`) and run:

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner (about 30 minutes), printing its figures |
| `make test` | the pytest tests, the pending list, and `signoff run signoff/nasrel.toml` at every corner |

`make sim BENCH=ico CORNER=slow` runs one bench at one corner while designing, and `make plots` redraws the
plots in `doc/` from the last ico and loop runs (`doc/tuning_tt.png` comes from the ico bench at tt, 125 °C).
`make crossings` runs the ico and model benches at the four crossings of the specification's ranges (slow
transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and the passives crossed against the transistors)
and writes `doc/crossings.rst`; it is not part of CI, and neither is `make frequency-step`.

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
| `doc/` | datasheet, design review table, design failures, the crossings table (written by `doc/crossings.py`) and plots |
| `tests/` | pytest tests of the measurement code and the model; `tests/cases/model_tt.json` is the model's tt parameter set, written by `benches/model_parameters.py` from a model bench run; planted faults in `tests/faults/` |
