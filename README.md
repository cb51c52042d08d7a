# Nasrel

Nasrel is an eight-phase receive clock PLL shared by four SerDes lanes, on the ASAP7 predictive FinFET kit at
0.7 V ±5% from -40 to 125 °C. It multiplies a 312.5 MHz reference by N = 8, 10, 12, 14 or 16 and delivers eight
phases, 45° apart, of a 2.5 to 5.0 GHz clock. The datasheet (`doc/datasheet.rst`) describes the design.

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

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on this kit), or from the
model fitted to them, from the bench and corner named beside it. The sign-off command prints the whole table at every
corner, and the rows that are not met stand in `signoff/pending` with their best figure. The ico, spacing, logic
and flow rows are those of the release run of commit d8d1fd9 (`signoff run signoff/nasrel.toml --release`); the
loop, model and mismatch rows those of `signoff sim` runs of each bench on the cells of commit 1066728, which the
clean-clone run of `.ci/run` at commit a59678c repeated (there the model's static_offset reads 1.99 ps at tt and
model_agreement 13.74% at fast, with the pump units read at band 5's new codes).
The last column is the distance to the limit with every local net's wire load doubled (0.3 fF), worst over the
corners, with that figure beside it, from `make wires` at commit 56d6885, on the cells before the integral path was
scaled and the loop-gain blocks sized for matching; it has not been rerun on the present cells.

| row | limit | figure | run | margin at 0.3 fF |
|---|---|---|---|---|
| range_low (lowest frequency of band 0) | ≤ 2.5 GHz | 1.51 GHz worst (slow, 125 °C) | ico bench, every corner at -40 and 125 °C | +1.00 GHz (1.50 GHz, slow, 125 °C) |
| range_high (highest frequency of band 7) | ≥ 5.0 GHz | 6.06 GHz worst (slow, 125 °C) | ico bench | +1.04 GHz (6.04 GHz, slow, 125 °C) |
| band_overlap | ≥ 10% | 29.7% worst (slow, 125 °C), up to 49.7% at fast | ico bench | +19.7% (29.7%, slow, 125 °C) |
| tap_swing (project row) | ≥ 80% of vdd | 103.3% worst (fast, -40 °C) | ico bench | +23.3% (103.3%, fast, -40 °C) |
| gm_linearity (project row) | ≤ 30% | 26.4% worst (fast, 125 °C) | ico bench | +3.6% (26.4%, fast, 125 °C) |
| range_high_passives_high (project row) | ≥ 5.0 GHz | 5.32 GHz (fast, high passives, 125 °C), 5.39 GHz at -40 °C | ico bench, fast transistors with passives 20% high | +0.31 GHz (5.31 GHz) |
| range_low_passives_low (project row) | ≤ 2.5 GHz | 2.09 GHz (slow, low passives, 125 °C), 2.02 GHz at -40 °C | ico bench, slow transistors with passives 20% low | +0.42 GHz (2.08 GHz) |
| lock_tt, lock (largest divider-to-reference offset, last 16 cycles) | ≤ 20 ps | N = 16: tt 4.40 ps, slow 5.15 ps, fast 0.53 ps | loop bench | +13.13 ps (6.87 ps, slow) |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | N = 16: tt 47.3 ppm, slow 43.2 ppm, fast 6.0 ppm | loop bench | +42.7 ppm (57.3 ppm, tt) |
| reference_spur | ≤ -35 dBc | -101.2 dBc tt, -83.1 dBc slow, -79.9 dBc fast | loop bench | +24.5 dB (-59.5 dBc, tt) |
| power | ≤ 20 mW | 4.88 mW tt, 3.86 mW slow, 6.48 mW fast | loop bench | +16.2 mW (3.81 mW, tt) |
| model_agreement | ≤ 20% | 11.5% tt, 7.8% slow, 13.7% fast | loop bench, model against transistors | +14.5% (5.5%, tt) |
| peaking | ≤ 1.5 dB | 0.58 dB tt, 0.74 dB slow, 0.47 dB fast | model bench, every band at both ends of its reach | +0.41 dB (1.09 dB, slow) |
| bandwidth_low | ≥ 4 MHz | 9.2 MHz tt, 6.9 MHz slow, 11.2 MHz fast | model bench | +2.38 MHz (6.38 MHz, slow) |
| bandwidth_high | ≤ 20 MHz | 14.2 MHz tt, 11.2 MHz slow, 19.5 MHz fast | model bench | +0.91 MHz (19.10 MHz, fast) |
| step_settling (project row) | ≤ 20 ps | 10.9 ps tt, 14.5 ps slow, 8.3 ps fast | model bench, worst lock point of every N and band | +2.22 ps (17.78 ps, slow) |
| step_frequency (project row) | ≤ 100 ppm | 19.7 ppm tt, 91.9 ppm slow, 24.9 ppm fast | model bench, worst lock point | +9.1 ppm (90.9 ppm, slow) |
| static_offset (project row) | ≤ 5 ps | 1.99 ps tt, 4.32 ps slow, 3.49 ps fast (model, worst lock point of every N and band); 150-cycle loop runs at fast settle near 0.48 ps (N = 8) and 0.59 ps (N = 12), where the model reads about 2.4 ps more | model bench, static charge deck | not rerun on the scaled path |
| cold_start | ≤ 4 µs | 2.08 µs at every corner and N = 8, 12, 16 | model bench, logic in Icarus against the model | +1.92 µs |
| jitter, 10 kHz to 100 MHz at 5 GHz (estimate) | ≤ 4 ps rms | 3.14 ps rms at slow (band 5): band DAC 1.81 ps, transconductor 1.77 ps, bias filters 1.36 ps, starvers 1.19 ps, ring 0.39 ps, proportional pump 0.15 ps | model bench at slow, an estimate from impulse sensitivity and `.noise`, shaped by the loop (datasheet, "Noise") | +1.25 ps (2.748 ps, slow; not measured at tt and fast, which print no estimate) |
| jitter_stretch (stretch row, gates nothing) | ≤ 3 ps rms | 3.14 ps rms at slow, not met (band 5's narrower loop, datasheet "Noise") | model bench, as above | +0.25 ps (2.748 ps, slow) |
| phase_spacing | ≤ 5 ps | 1.71 ps tt, 1.71 ps slow, 1.74 ps fast over all 16 mismatch seeds | spacing bench | +3.26 ps (1.744 ps, fast) |
| mismatch_range_high (project row) | ≥ 5.0 GHz | 5.95 GHz tt (seed 8), 5.39 GHz slow (seed 4), 6.11 GHz fast (seed 8): lowest top of band 7 over the 16 seeds | spacing bench | +0.38 GHz (5.38 GHz, slow) |
| mismatch_range_low (project row) | ≤ 2.5 GHz | 2.36 GHz tt, 2.35 GHz slow, 2.41 GHz fast: highest bottom of band 0 over the 16 seeds, seed 13 at every corner | spacing bench, band current sigma 26.3%, 18.6% and 33.0% (plan 4%) | +0.09 GHz (2.41 GHz, fast) |
| mismatch_bandwidth_low, _high, mismatch_peaking, mismatch_step_settling, mismatch_static_offset (project rows) | ≥ 4, ≤ 20 MHz, ≤ 1.5 dB, ≤ 20 ps, ≤ 20 ps | 7.44 MHz, 23.05 MHz (not met after three recorded attempts: band 2's stored codes, pending), 0.68 dB, 11.79 ps, 4.76 ps over the 16 seeds at tt; pump currents 2.5 to 3.3% sigma, gmp/gmi 1.9% | mismatch bench at tt, each seed through the model | not run |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 19 cases failed, 0 unknown outputs | logic bench, cocotb in Icarus against the model at the tt parameters of commit 727be8c | no wires (RTL) |
| flow_routing | 0 violations | 0 | flow bench, stock OpenROAD flow, run once | no wires (standard cells) |
| flow_setup_slow, flow_hold_slow | ≥ 0 ps, 5% derate | setup 485.5 ps, hold 51.7 ps | flow bench, slow Liberty, extracted parasitics | no wires (standard cells) |
| flow_setup_fast, flow_hold_fast | ≥ 0 ps, 5% derate | setup 700.4 ps, hold 23.6 ps | flow bench, fast Liberty, extracted parasitics | no wires (standard cells) |

The datasheet gives the loop, model and longer runs ("Longer loop runs": what the 150-cycle runs settle to, against the model), the crossings, the doubled wire loads and the CPU time.

## Running it

Two commands set everything up on a fresh machine (a Python virtual environment in `build/venv`) and run:

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner, N = 16 (about 20 minutes), printing its figures |
| `make test` | the pytest tests, the pending list, and `signoff run signoff/nasrel.toml` at every corner |

Other make targets (none of them part of CI):

| target | what it does |
|---|---|
| `make signoff` | the sign-off run alone |
| `make sim BENCH=ico CORNER=slow` | one bench at one corner |
| `make flow` | the logic through the stock OpenROAD flow for ASAP7 (about 10 minutes of CPU) |
| `make layout-plot` | `doc/routed_logic.png` from the flow's GDS |
| `make plots` | the plots in `doc/` from the last ico and loop runs (`doc/tuning_tt.png` from the ico bench at tt, 125 °C) |
| `make crossings` | the ico and model benches at the four crossings of the specification's ranges, writing `doc/crossings.rst` |
| `make wires` | every bench with corners with the wire loads doubled, writing `doc/wire_loads.rst` |
| `make loop-range` | the loop at N = 8, 2.5 GHz, at every corner |
| `make loop-long` | the loop at fast for 150 cycles at N = 8 and 12 (`NASREL_CYCLES` sets another count) |
| `make frequency-step` | the loop bench's 1% reference step on transistors at tt |
| `make static-charge` | the static charge deck at every integral code, with the model rows, at every corner |

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog for the logic bench (`.ci/run`
installs Debian's `iverilog` where it is missing; cocotb comes from `requirements.txt`), and the OpenROAD flow for
ASAP7 with Yosys and OpenROAD in `$FLOW_HOME` for the flow bench.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `nasrel_pll.sp` that only wires them |
| `benches/` | the command benches (`ico.py`, `loop.py`, `spacing.py`, `noise.py`), the block decks (`*.sp`) and the reference driver |
| `benches/logic/` | the cocotb testbench of the logic against the model |
| `benches/behavioural/` | behavioural models of every block |
| `rtl/` | the SystemVerilog logic: sequencer, band search, lock detector and registers |
| `flow/` | the script, configuration and constraints of the OpenROAD flow |
| `model/` | the edge-by-edge loop model, its noise shaping and the stored pump codes |
| `nasrel/` | the ngspice runner and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, the static_offset attempts, generated tables and plots |
| `tests/` | pytest tests, the model's tt parameters (`tests/cases/model_tt.json`) and planted faults (`tests/faults/`) |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow; `make test` and `.ci/run` call it as
`signoff run signoff/nasrel.toml`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, which holds every unmet row with its
best figure and every part of the specification not built yet.

The release run (`signoff run signoff/nasrel.toml --release`) was last made on commit d8d1fd9 and printed SIGNOFF
OPEN; it has not been repeated.

The last run of `.ci/run` on a clean clone (commit a59678c, empty HOME, `CI=true`) passed: 357 pytest tests, the
pending list printed, and `signoff run signoff/nasrel.toml` printed

    SIGNOFF OPEN nasrel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

with 37 of 38 spec items met (mismatch_bandwidth_high open, pending) and all 5 faults caught, in 420.6 CPU minutes
and 71 minutes on eight cores. Nasrel is therefore not signed off.
