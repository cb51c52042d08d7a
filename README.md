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

Every figure below comes from the transistor schematics in ngspice (no layout is extracted on this kit), or from the
model fitted to them, from the bench and corner named beside it. The sign-off command prints the whole table at every
corner, and the rows that are not met yet stand in `signoff/pending` with their best figure. Unless a row says
otherwise, the figures are those of the sign-off run of commit 3ad51f7 on a clean clone (`.ci/run` with an empty
HOME; its verdict, time and CPU are given under "Sign-off" below). The last column is from `make wires` at commit
4b3dd55, before the integral pump's new drivers and follower, the wider band span and the new pump codes, and has
not been rerun on the present cells.

| row | limit | figure | run | margin at doubled wires (0.3 fF) |
|---|---|---|---|---|
| range_low (lowest frequency of band 0) | ≤ 2.5 GHz | 1.68 GHz worst (slow, 125 °C) | ico bench, every corner at -40 and 125 °C, transistors | +0.66 GHz at 4b3dd55 (earlier cells) |
| range_high (highest frequency of band 7) | ≥ 5.0 GHz | 6.13 GHz worst (slow, 125 °C) | ico bench, transistors | +0.65 GHz at 4b3dd55 (earlier cells) |
| band_overlap | ≥ 10% | 29.5% worst (slow, 125 °C), up to 49.6% at fast | ico bench, transistors | +20.9% at 4b3dd55 (earlier cells) |
| tap_swing (project row) | ≥ 80% of vdd | 103.5% worst (fast, -40 °C) | ico bench, transistors | +23.7% at 4b3dd55 (earlier cells) |
| gm_linearity (project row) | ≤ 30% | 26.3% worst (fast, 125 °C) | ico bench, transistors | +3.1% at 4b3dd55 (earlier cells) |
| range_high_passives_high (project row) | ≥ 5.0 GHz | 5.40 GHz (fast, high passives, 125 °C), 5.48 GHz at -40 °C | ico bench at the crossing of fast transistors with passives 20% high | not run |
| range_low_passives_low (project row) | ≤ 2.5 GHz | 2.32 GHz (slow, low passives, 125 °C), 2.25 GHz at -40 °C | ico bench at the crossing of slow transistors with passives 20% low | not run |
| lock_tt, lock (largest divider-to-reference offset, last 16 cycles) | ≤ 20 ps | N = 16: tt 3.65 ps, slow 5.73 ps, fast 0.81 ps | loop bench, transistors | +10.2 ps at 4b3dd55 (earlier cells) |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | N = 16: tt 13.9 ppm, slow 3.5 ppm, fast 15.9 ppm | loop bench, transistors | +77.9 ppm at 4b3dd55 (earlier cells) |
| reference_spur | ≤ -35 dBc | -60.1 dBc tt, -62.2 dBc slow, -60.9 dBc fast | loop bench, transistors | +25.6 dB at 4b3dd55 (earlier cells) |
| power | ≤ 20 mW | 3.77 mW tt, 3.13 mW slow, 4.93 mW fast | loop bench, transistors | +16.2 mW at 4b3dd55 (earlier cells) |
| model_agreement | ≤ 20% | 2.3% tt, 3.2% slow, 2.8% fast | loop bench: model against transistors | +15.9% at 4b3dd55 (earlier cells) |
| peaking | ≤ 1.5 dB | 0.53 dB tt, 0.71 dB slow, 0.51 dB fast | model bench, every band at both ends of its reach | +0.62 dB at 4b3dd55 (earlier codes) |
| bandwidth_low | ≥ 4 MHz | 8.9 MHz tt, 6.9 MHz slow, 9.7 MHz fast | model bench | +2.76 MHz at 4b3dd55 (earlier codes) |
| bandwidth_high | ≤ 20 MHz | 14.0 MHz tt, 13.2 MHz slow, 19.5 MHz fast | model bench | +0.58 MHz at 4b3dd55 (earlier codes) |
| step_settling (project row) | ≤ 20 ps | 9.1 ps tt, 11.8 ps slow, 8.0 ps fast | model bench, worst lock point of every N and band | +4.97 ps at 4b3dd55 (earlier codes) |
| step_frequency (project row) | ≤ 100 ppm | 43.8 ppm tt, 71.9 ppm slow, 45.2 ppm fast | model bench, worst lock point | +5.2 ppm at 4b3dd55 (earlier codes) |
| static_offset (project row, pending) | ≤ 5 ps | 13.26 ps tt, 7.72 ps slow, 21.86 ps fast (model, worst lock point of every N and band) | model bench with the static charge deck | not run |
| cold_start | ≤ 4 µs | 2.08 µs at every corner and N = 8, 12, 16 | model bench: logic in Icarus against the model | +1.92 µs at 4b3dd55 |
| jitter, 10 kHz to 100 MHz at 5 GHz (estimate) | ≤ 4 ps rms | 2.81 ps rms at slow (band 5): transconductor 2.01 ps, band DAC 1.17 ps, starvers 1.04 ps, bias filters 0.87 ps, proportional pump 0.70 ps, ring 0.34 ps | model bench at slow: an estimate from the ring's impulse sensitivity (charge kicks sized to each node's capacitance) and `.noise` at the bias points of its cycle, shaped by the loop; not a transient's jitter | +1.00 ps (3.00 ps, slow; model bench of af24e74, earlier cells, not from `make wires`) |
| jitter_stretch (stretch row, gates nothing) | ≤ 3 ps rms | 2.81 ps rms at slow | model bench, as above | not run |
| phase_spacing | ≤ 5 ps | 1.73 ps tt, 1.71 ps slow, 1.75 ps fast over all 16 mismatch seeds | spacing bench, each seed brought back to 5 GHz by band and vint | at 4b3dd55 (earlier cells): tt seed 6 found no DC solution at 0.3 fF; fast 1.74 ps; slow seed 4 reached 4.93 GHz |
| mismatch_range_high (project row) | ≥ 5.0 GHz | 6.03 GHz tt, 5.45 GHz slow (seed 4), 6.21 GHz fast: lowest top of band 7 over the 16 seeds | spacing bench | not run |
| mismatch_range_low (project row, pending) | ≤ 2.5 GHz | 2.57 GHz tt, 2.53 GHz slow, 2.63 GHz fast: highest bottom of band 0 over the 16 seeds, seed 13 at every corner | spacing bench; band current sigma over the seeds 26.3%, 18.6% and 33.0% | not run |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 19 cases failed, 0 unknown outputs | logic bench (cocotb in Icarus against the model at the stored tt parameters of `tests/cases/model_tt.json`, which predate the wider band span) | no wires (RTL) |
| flow_routing | 0 violations | 0 | flow bench: the logic through the stock OpenROAD flow for ASAP7, run once | no wires (standard cells) |
| flow_setup_slow, flow_hold_slow | ≥ 0 ps, 5% derate | setup 480.5 ps, hold 51.0 ps | flow bench, slow Liberty, extracted parasitics | no wires (standard cells) |
| flow_setup_fast, flow_hold_fast | ≥ 0 ps, 5% derate | setup 698.1 ps, hold 24.2 ps | flow bench, fast Liberty, extracted parasitics | no wires (standard cells) |

`make wires` reruns every bench with corners at every corner with the load of every local net doubled (0.3 fF
against 0.15 fF) and writes `doc/wire_loads.rst`, the source of the last column. The margin is the distance to the
limit at 0.3 fF, worst over the corners, with that figure beside it. Its last run was made at commit 4b3dd55 (schematic),
before the integral pump's drivers and follower, the wider band span and the new pump codes, and it has not been
rerun on the present cells, so the column describes the earlier cells. No measured
row fails at 0.3 fF; the narrowest margins are bandwidth_high at fast (0.58 MHz), gm_linearity at fast (3.1%) and
step_frequency at slow (5.2 ppm). The oscillator and model rows moved by under 1% of their limits, and the
transistor loop's by up to 10.5 ppm (lock_frequency at tt, from 10.5 to 21.0 ppm). The spacing bench has no figure
at tt, 0.3 fF, because one seed's core run found no DC solution (`doc/failures.rst`). In that run the jitter
estimate's kick check also stopped it (+6.6% at latchbottom4 against 5%). With kicks sized from each node's
capacitance it reads 2.99 ps at 0.15 fF and 3.00 ps at 0.3 fF (model bench at slow, commit af24e74), which
`doc/wire_loads.rst` does not yet hold. The jitter figure
is an estimate from simulated sensitivities and device noise (the datasheet's noise section gives the method); the
jitter of a noiseless transient is never quoted as random jitter. `doc/phase_noise_slow.png` plots it by source.

The crossings of the specification's ranges (slow transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and
the passives crossed against the transistors) are run by `make crossings`, whose table is `doc/crossings.rst` (ico
and model benches, schematic, commit 3ad51f7). The wider band span meets both range rows at the passive crossings,
which the project rows `range_high_passives_high` and `range_low_passives_low` now hold in sign-off, and the cold
start locks at all four. These rows miss there, and no row of sign-off holds them:

- static_offset at every crossing (8.4 to 15.4 ps), as at the corners (pending row).
- bandwidth_high with fast transistors and high passives: 54.1 MHz at the bottom of band 5's reach. Band 5's codes
  (3, 15) were chosen for the slow corner, where it serves 5 GHz near the window top, and at this crossing the band
  serves 3.6 to 4.6 GHz across the whole window, down to its bottom, where gmp is largest. The codes were chosen at the three corners
  only.
- jitter with slow transistors and low passives: 4.45 ps rms against 4 ps, and step_frequency 270.8 ppm against
  100 ppm there. Both follow from the same codes meeting a band whose gain has moved with the passives.
- jitter_stretch with slow transistors at -40 °C: 3.87 ps rms (a stretch row, which gates nothing).

Choosing the pump codes at the crossings as well, or pump currents that follow the passives as the band current
does, is the mend; neither was tried.

The loop bench (`benches/loop.py`, bench `loop`) first runs the bias through its 32-cycle settle. It then takes the
band that the band search chooses for N times fref at the corner (stored in the bench, since the eight-band sweep
that found it cost more CPU than the sign-off run can spare), runs that band's three core points with the model's
block benches, and pins the lock vint with two 8 ns core runs 10 mV either side of the estimate, at the loop's own
step and from the settled bias. It then solves the operating point with the counter held and starts the counter just
after div fell, with both detector flip-flops cleared. The band DAC's nodes are left to the run's own operating point
on the settled bias, and the run carries the same 1 GOhm shunt on every node as the core runs, because the DAC's
filtered output gates hold their start for microseconds (`doc/failures.rst`, "Loop start against the filtered band
DAC gate"). A short run with one late reference edge gives the divider's
first edge and the delay of the reference driver, so the detector's first comparison is the reference leading the
divider by 150 ps. The whole PLL then runs 44 reference cycles at a 2 ps step with the band's stored pump codes, and
the last 16 are measured. The bench prints the widths of the first up and dn pulses (210 ps and 60 ps at
tt at N = 16), so a start on the wrong branch shows in the table. N comes from `NASREL_RATIO` (16 in sign-off), and
`make loop-range` runs N = 8 at every corner.

| N | corner | band | codes (icode, pcode) | lock vint | phase error | frequency error | model error | CPU time of the loop transient | run |
|---|---|---|---|---|---|---|---|---|---|
| 16 | tt | 4 | 1, 8 | 0.3012 V | 3.65 ps | 13.9 ppm | 2.3% | 16.3 min | sign-off run of 3ad51f7 |
| 16 | slow | 5 | 3, 15 | 0.2492 V | 5.73 ps | 3.5 ppm | 3.2% | 14.8 min | sign-off run of 3ad51f7 |
| 16 | fast | 4 | 1, 8 | 0.2925 V | 0.81 ps | 15.9 ppm | 2.8% | 16.6 min | sign-off run of 3ad51f7 |
| 8 | tt | 0 | 1, 5 | 0.3648 V | 8.89 ps | 38.5 ppm | 2.6% | 13.0 min | `make loop-range` command, commit 3bad69b |
| 8 | slow | 0 | 1, 5 | 0.3631 V | 9.51 ps | 25.9 ppm | 7.7% | 11.1 min | `make loop-range` command, commit ff2447a |
| 8 | fast | 0 | 1, 5 | 0.3795 V | 11.85 ps | 69.4 ppm | 4.9% | 13.3 min | `make loop-range` command, commit 3bad69b |

The N = 8 runs were made with the earlier band span, pump codes and integral pump (except in `make loop-long`, below), before the band DAC was redrawn, and have not been repeated since. They were also made
before the last changes to the block decks (a nodeset in the core deck and a 2 ps step in
the pump, detector and divider decks) and to the way the loop bench finds its band (then an eight-band sweep at the
window centre). None moves the transistor loop, but the model's block figures moved by up to 0.2 ps, so the model
errors of those rows may differ in their last digit from a run of the present commit.
Before the pump codes were chosen again, the same run at N = 8, slow read 20.65 ps and 181.7 ppm
(`doc/failures.rst`, "Settling at the bottom of the range").

`make loop-long` runs the loop bench for 150 cycles (`NASREL_CYCLES`, 44 in sign-off) at N = 8 and N = 12 at fast,
where the integral current is smallest and the static charge of the integral pump shows as a settled offset. It is
not part of CI. Its runs at commit 2965741 (schematic, the cells of the sign-off run of 3ad51f7: the two-stage dump
follower, the wider band span and the new pump codes) gave, over the last 16 cycles:

| N | band | codes | phase error | frequency error | model error | end of the run | CPU time of the transient |
|---|---|---|---|---|---|---|---|
| 8 | 0 | 1, 4 | 5.03 ps | 2.97 ppm | 6.2% | 4.91 to 5.02 ps over the last ten cycles, rising about 0.005 ps a cycle; up 49.3 ps against dn 44.3 ps; vint falling 0.7 µV a cycle | 51 min |
| 12 | 2 | 1, 5 | 2.86 ps | 2.55 ppm | 3.0% | 2.74 to 2.85 ps over the last ten cycles, rising about 0.005 ps a cycle; up 46.9 ps against dn 44.1 ps; vint falling 1.8 µV a cycle | 55 min |

Neither run has settled: both offsets still rise slowly, towards a little over 5 ps at N = 8 and 3 ps at N = 12 if
the last 40 cycles' slope holds, and they were not run longer. Both rise in steps of about 1.5 ps spread over six to
ten cycles (N = 8 at cycles 70 to 78 and 102 to 109, N = 12 at cycles 124 to 134), with up widening by the same
amount each time while vint moves smoothly; the cause was not found. The Cp plates stay within 0.4 mV of vrefp
and dmp within 0.06 mV of vint after the first cycles. The same bench at N = 8, fast read 23.7 ps at cycle 150
before the integral pump's own steering drivers, and 4.96 ps at commit 1a07928 with the earlier follower.

What the waveforms show (up, dn, both Cp plates, vint, vprop and vrefp, read cycle by cycle):

- At N = 16 (sign-off run of 3ad51f7, read from its waveforms; slow and fast also from runs of 2965741 with the same
  cells, which gave the same figures) the first comparison has the reference 150 ps ahead, with the first up pulse
  210, 234 and 195 ps wide against dn 60, 82 and 45 ps at tt, slow and fast. At tt the error crosses zero at cycle
  22 and levels off at -3.6 ps (-3.32 to -3.65 ps over the last twelve cycles, the last six within 0.05 ps) while
  vint falls about 2 µV a cycle. At slow it ends at -5.73 ps, still moving about 0.013 ps a cycle, and at fast it
  ends at -0.14 ps, still moving about 0.07 ps a cycle with vint falling 5 µV a cycle, so neither has settled in 44
  cycles. The Cp plates alternate 0.1 to 0.2 mV apart, 0.2 to 1.5 mV below vrefp. The integral pump's dump node dmp
  starts within 0.9 mV of vint at tt and fast and ends within 0.03 mV of it at every corner; at slow it starts
  34 mV above vint and rings for about 14 cycles (up to 17 mV) before it follows, because the start state does not
  hold the two-stage follower there.
- At N = 8, slow (band 0) the first sample moves the held vprop by 15.0 mV, against 9.2 mV with the earlier codes.
  The error crosses zero at cycle 17 and undershoots to -9.2 ps, where it stays within 0.2 ps over the last ten
  cycles while vint creeps up by 0.3 mV. The held vprop ends 0.5 to 0.8 mV below vrefp, alternating between the two
  capacitors by 0.25 mV, which reads as about ±30 ppm from cycle to cycle.
- At N = 8, fast the error crosses zero at cycle 14, but it keeps drifting, from -8.4 ps at cycle 28 to -11.8 ps at
  cycle 44, while vint rises about 7 µV a cycle although dn is the wider pulse. About 34 aC a comparison reaches
  vint that the integral pump's nominal charge does not account for, so the loop settles towards a static offset
  that a longer run would show larger; the model, which has no such charge, levels off at -4.6 ps. The source of
  the charge was not found (`doc/design_review.rst`, F7).
- vrefp, which takes the Cp bottom plates, moves by 0.44 to 0.65 mV over the measured cycles at N = 16,
  and vref by under 0.1 µV. `doc/lock_tt.png` shows the tt run's phase error, vint and the held proportional voltage
  beside the model's trajectory.

The bench also has a second case, printed as project figures: the loop starts in lock with the first comparison
aligned and the reference 1% fast. The model runs it at every corner (`frequency_step_model_peak_ps`). On transistors
it costs about 12 minutes of CPU a corner, more than the sign-off run can spare on two cores, so `make
frequency-step` runs it beside the first case at tt. In its last run (commit c8b15b2, with the earlier pump codes)
the offset rose over 20 cycles to 212.7 ps on transistors against 207.6 ps in the model, largest difference 5.4% of
the peak, and it was still at its peak at the end, since the integral path needs about 14 mV of vint for the new
frequency (`doc/frequency_step_tt.png`). In the same run vrefp, which takes the Cp bottom plates, rose from 324 to
333 mV while the held vprop rose to 370 mV, since the held charge keeps one sign; the model holds vrefp fixed. That
run has not been repeated with the present codes.

The model bench (`benches/loop.py model`) runs the block benches at the corner, each a plain ngspice deck in
`benches/` (bias settle, both pumps, the detector's reset width, the divider delay, the transconductor's DC curves
with gmp at five vint points, the signal-path pole from vint to the starver gates at the same points, and three vint
points of every band in the core deck) and fills the edge-by-edge model in `model/` with them. The model gives the
closed-loop bandwidth and peaking of every band at both ends of its reach inside the 2.5 to 5.0 GHz output range,
with each band's stored pump codes, and runs the loop bench's 150 ps step for 44 cycles at every lock point that the
band search can choose (each N with each band that reaches N times fref inside the vint window), read over the last
16 cycles as the loop bench reads the transistors (`settle_n*_band*` lines). The logic in `rtl/` runs a cold start
against it at N = 8, 12 and 16. The pump codes were chosen with the model at all three corners for the two settling
rows with the bandwidth as wide as the 20 MHz limit allows. The narrowest band is 6.8 MHz (band 2, slow), under
the 8 MHz aimed at: the transconductor's gmp is 2.3 times larger at fast than at slow at the bottom of the window, so
one pair of codes moves a band's bandwidth by about 2.4 times over its reach and the corners (`doc/failures.rst`,
"Settling at the bottom of the range"). A 36- or 40-cycle run would read 330 or 184 ppm in the model at slow, so the
loop run stays 44 cycles.

CPU time of the sign-off run of 08a0042 on a clean clone, by bench, as each bench printed it (`bench_cpu_s`: its own
CPU and that of every ngspice run it made). A fault reruns its row's bench at every corner, and the ico bench runs at
both temperature ends of each corner and of each passive crossing. The loop transients alone took 16.3 (tt), 14.9
(slow) and 16.5 (fast) minutes at the 2 ps step.

| bench | runs | CPU minutes |
|---|---|---|
| loop | 3 | 67.8 |
| model (jitter estimate at slow, static charge decks) | 3 | 41.1 |
| spacing (16 seeds, each with both range ends) | 3 | 39.0 |
| ico (three corners and two passive crossings) | 10 | 28.0 |
| flow (the stock OpenROAD flow, two threads) | 1 | 6.7 |
| logic | 1 | 1.2 |
| faults (band DAC on ico, logic, Ci on model, two flow periods) | 13 | not summed here |

The whole run took 252.3 minutes of CPU as `.ci/run` prints it, against about 168 at 28df100: the spacing bench's
range ends and retries, the static charge decks and the crossing rows added it. That is over what a two-core machine
can run inside the 120-minute limit, so the CPU of the spacing and model benches must come down before the next
release.

The behavioural loop (`benches/behavioural/loop.sp`, every block behavioural, tt) settles a 150 ps start error below
20 ps in 35 ns (11 reference cycles), with 9.9 MHz bandwidth and 0.84 dB peaking read from its step response.

## Running it

Two commands set everything up on a fresh machine (a Python virtual environment in `build/venv`) and run:

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner, N = 16 (about 20 minutes), printing its figures |
| `make test` | the pytest tests, the pending list, and `signoff run signoff/nasrel.toml` at every corner |

`make flow` runs the logic through the stock OpenROAD flow for ASAP7 (bench `flow`, about 7 minutes of CPU). The
flow's output (`6_final.odb`, `6_final.def`, `6_final.gds`, `6_final.v`, `6_final.spef`, its logs and reports)
stays in the bench's run folder under `orfs/` (`build/flow/spec/flow/tt/orfs/` after `make flow`,
`build/signoff/nasrel/spec/flow/tt/orfs/` after a sign-off run) and is never committed; its make target `lvs`
fails as installed and is not used. `make layout-plot` draws `doc/routed_logic.png` from that GDS with the klayout
module of `$PYTHON_EXE`.

`make sim BENCH=ico CORNER=slow` runs one bench at one corner while designing, and `make plots` redraws the
plots in `doc/` from the last ico and loop runs (`doc/tuning_tt.png` comes from the ico bench at tt, 125 °C).
`make crossings` runs the ico and model benches at the four crossings of the specification's ranges (slow
transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and the passives crossed against the transistors)
and writes `doc/crossings.rst`; it is not part of CI, and neither are `make frequency-step` and `make loop-range`
(the loop at N = 8, 2.5 GHz, at every corner).

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog for the logic bench (`.ci/run`
installs Debian's `iverilog` where it is missing; cocotb comes from `requirements.txt`), and the OpenROAD flow for
ASAP7 with Yosys and OpenROAD in `$FLOW_HOME` for the flow bench.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `nasrel_pll.sp` that only wires them |
| `benches/` | the command benches (`ico.py`, `loop.py` as model and loop, `spacing.py`), the jitter estimate's runs (`noise.py` with `control_noise.sp` and `pump_noise.sp`), one plain ngspice deck a block bench (`*.sp`, run with their `.param` values set by `blocks.py` and `oscillator.py`), and the shared reference driver |
| `benches/logic/` | the cocotb testbench of the logic against the model |
| `rtl/` | the SystemVerilog logic: sequencer, band search, lock detector and registers |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow (`$FLOW_HOME`) |
| `model/` | the edge-by-edge loop model, its closed-loop response, its noise shaping and integration (`noise.py`) and the stored pump codes |
| `benches/behavioural/` | behavioural models of every block, used to close the loop before the transistor cells were swapped in |
| `nasrel/` | ngspice runner and the measurement code (edges, phase and frequency error, spur, power, phase spacing, impulse sensitivity and `.noise` tables, mismatch netlists) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, the crossings table (written by `doc/crossings.py`) and plots |
| `tests/` | pytest tests of the measurement code and the model; `tests/cases/model_tt.json` is the model's tt parameter set, written by `benches/model_parameters.py` from a model bench run; planted faults in `tests/faults/` |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow; `make test` and `.ci/run` call it as
`signoff run signoff/nasrel.toml`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, which holds every unmet row with its
best figure and every part of the specification not built yet.

The last sign-off run on a clean clone (`.ci/run` of commit 08a0042 with an empty HOME) printed
`SIGNOFF OPEN nasrel (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs,
reference, rebuilt, goals`: 317 pytest tests passed, 31 of 33 spec items were met (static_offset and
mismatch_range_low open, both pending), and 4 of 5 faults were caught (flow_period_in_ns, pending). It took about
46 minutes on eight cores, part of it beside another run, and 252.3 minutes of CPU. The figures of the results above
come from the run of 3ad51f7, whose code differs only in the flow faults, and this run repeated them.

`signoff run signoff/nasrel.toml --release` applies the release bars, under which the pending list excuses nothing.
It was started on commit 92f85ba (the code of the sign-off run below) but stopped before its end, so that the
clean-clone run could finish in the time there was, and it printed no verdict. With the rows of `signoff/pending`
still open it cannot pass. Its last complete run was on commit 4b3dd55, which printed
`SIGNOFF FAIL nasrel (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference,
rebuilt, goals`, with phase_spacing at slow as its one failing item.
