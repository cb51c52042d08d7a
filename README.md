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

Every figure comes from the transistor schematics in ngspice (no layout is extracted on this kit) or from the model
fitted to them. The ico, spacing, logic and flow figures are those of the clean-clone CI run of commit 50d38a1,
whose cells those benches share with the present ones. The loop, model and mismatch figures are from `signoff sim`
of those benches on the cells of commit e0c254c, where the integral pump steers each code bit on its own nodes.
Worst over the corners unless named.
The datasheet (`doc/datasheet.rst`) gives every corner, the crossings of the specification's ranges
(`doc/crossings.rst`) and the runs with doubled wire loads (`doc/wire_loads.rst`).

| row | limit | figure | bench |
|---|---|---|---|
| range_low, range_high | ≤ 2.5, ≥ 5.0 GHz | 1.51 GHz, 6.07 GHz (slow, 125 °C) | ico |
| band_overlap | ≥ 10% | 30.2% (slow, 125 °C) | ico |
| tap_swing, gm_linearity (project rows) | ≥ 80%, ≤ 30% | 103.3% (fast, -40 °C), 25.1% (fast, 125 °C) | ico |
| range_high_passives_high, range_low_passives_low (project rows) | ≥ 5.0, ≤ 2.5 GHz | 5.29 GHz, 2.09 GHz (125 °C) | ico |
| lock_tt, lock | ≤ 20 ps | 4.41 ps tt, 4.58 ps slow, 0.96 ps fast (N = 16) | loop |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | 51.9 ppm tt, 42.8 ppm slow, 8.5 ppm fast | loop |
| reference_spur | ≤ -35 dBc | -80.7 dBc (fast) | loop |
| power | ≤ 20 mW | 4.89 mW tt | loop |
| model_agreement | ≤ 20% | 13.1% (fast) | loop |
| peaking | ≤ 1.5 dB | 0.73 dB (slow) | model |
| bandwidth_low, bandwidth_high | ≥ 4, ≤ 20 MHz | 6.9 MHz (slow), 19.5 MHz (fast) | model |
| step_settling, step_frequency (project rows) | ≤ 20 ps, ≤ 100 ppm | 13.0 ps, 83.1 ppm (slow) | model |
| static_offset (project row) | ≤ 5 ps | 0.88 ps tt, 4.34 ps slow, **5.89 ps fast, not met** (N = 12, band 3) | model |
| cold_start | ≤ 4 µs | 2.08 µs at every corner, N = 8, 12, 16 | model |
| jitter, 10 kHz to 100 MHz at 5 GHz (estimate) | ≤ 4 ps rms | 3.15 ps rms (slow, band 5) | model |
| jitter_stretch (stretch row) | ≤ 3 ps rms | 3.15 ps rms, not met | model |
| phase_spacing | ≤ 5 ps | 2.09 ps (fast), 16 mismatch seeds | spacing |
| mismatch_range_high, mismatch_range_low (project rows) | ≥ 5.0, ≤ 2.5 GHz | 5.23 GHz (slow, seed 4), 1.92 GHz (seed 16) | spacing |
| mismatch_bandwidth_low, mismatch_bandwidth_high | ≥ 4, ≤ 20 MHz | 7.01 MHz, **22.97 MHz, not met** (seed 2, band 2) | mismatch, tt |
| mismatch_peaking, mismatch_step_settling, mismatch_static_offset | ≤ 1.5 dB, ≤ 20 ps, ≤ 20 ps | 0.69 dB, 12.73 ps, 10.99 ps (seed 8, each seed's own static charge) | mismatch, tt |
| static charge under mismatch, icode 1 (project budget) | \|Q_nominal\| + 3 sigma ≤ 66 aC | 56.5 aC (window top, sigma 17.9 aC) | mismatch, tt |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 19 failed, 0 unknown | logic |
| flow_routing, flow_setup, flow_hold (slow, fast) | 0, ≥ 0 ps | 0 violations; setup 485.4, 700.6 ps; hold 49.1, 23.6 ps | flow |

mismatch_bandwidth_high and static_offset at fast are not met after three recorded attempts each and stand in
`signoff/pending`, with the rows that miss at the crossings of the specification's ranges, static_offset at slow
with every wire load doubled (6.46 ps, on the cells before the integral pump's per-bit steering), and the model's
static offset against long transistor runs at fast (`make loop-long`, on those earlier cells). The loop with the
mismatch bench's seeds on every device is `make loop-mismatch` (datasheet, "Static phase offset").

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
| `make loop-long` | the loop at fast for 150 cycles at N = 8 and 12, at a 1 ps step (`NASREL_CYCLES` sets another count) |
| `make loop-mismatch` | the loop at tt for 150 cycles at a 1 ps step on the threshold offsets of mismatch seed `LOOP_SEED` (13 unless set), drawn as the mismatch bench draws them |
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

The release run (`signoff run signoff/nasrel.toml --release`, clean clone of commit 6b4c477; cells, benches and
model have not changed since) printed

    SIGNOFF FAIL nasrel (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

with 37 of 38 spec items met and all 5 faults caught. The one failed row is mismatch_bandwidth_high (23.05 MHz at
tt against 20 MHz), not met after three recorded attempts. Nasrel is therefore not signed off.

The last clean-clone run of `.ci/run` (commit c5cec3c, empty HOME, `CI=true`) passed with 357 pytest tests, the
pending list printed, and `signoff run signoff/nasrel.toml` printing SIGNOFF OPEN with the same row open and on
the pending list and all 5 faults caught, in 256.9 CPU minutes and about 50 minutes on eight cores. Later commits
change documents, the pending list's text and the loop bench's recorded nets.
