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
corner, and the rows that are not met stand in `signoff/pending` with their best figure. Unless a row says
otherwise, the figures are those of the release run of commit d8d1fd9 (`signoff run signoff/nasrel.toml --release`,
its verdict under "Sign-off" below). The last column is from `make wires` at commit 56d6885, the same cells with the
loop bench's new start state (`doc/failures.rst`, "Loop start at slow with doubled wires").

| row | limit | figure | run | margin at doubled wires (0.3 fF) |
|---|---|---|---|---|
| range_low (lowest frequency of band 0) | ≤ 2.5 GHz | 1.51 GHz worst (slow, 125 °C) | ico bench, every corner at -40 and 125 °C, transistors | +1.00 GHz (1.50 GHz, slow, 125 °C) |
| range_high (highest frequency of band 7) | ≥ 5.0 GHz | 6.06 GHz worst (slow, 125 °C) | ico bench, transistors | +1.04 GHz (6.04 GHz, slow, 125 °C) |
| band_overlap | ≥ 10% | 29.7% worst (slow, 125 °C), up to 49.7% at fast | ico bench, transistors | +19.7% (29.7%, slow, 125 °C) |
| tap_swing (project row) | ≥ 80% of vdd | 103.3% worst (fast, -40 °C) | ico bench, transistors | +23.3% (103.3%, fast, -40 °C) |
| gm_linearity (project row) | ≤ 30% | 26.4% worst (fast, 125 °C) | ico bench, transistors | +3.6% (26.4%, fast, 125 °C) |
| range_high_passives_high (project row) | ≥ 5.0 GHz | 5.32 GHz (fast, high passives, 125 °C), 5.39 GHz at -40 °C | ico bench at the crossing of fast transistors with passives 20% high | +0.31 GHz (5.31 GHz) |
| range_low_passives_low (project row) | ≤ 2.5 GHz | 2.09 GHz (slow, low passives, 125 °C), 2.02 GHz at -40 °C | ico bench at the crossing of slow transistors with passives 20% low | +0.42 GHz (2.08 GHz) |
| lock_tt, lock (largest divider-to-reference offset, last 16 cycles) | ≤ 20 ps | N = 16: tt 3.65 ps, slow 6.63 ps, fast 0.52 ps | loop bench, transistors | +13.13 ps (6.87 ps, slow) |
| lock_frequency_tt, lock_frequency | ≤ 100 ppm | N = 16: tt 40.4 ppm, slow 0.93 ppm, fast 10.2 ppm | loop bench, transistors | +42.7 ppm (57.3 ppm, tt) |
| reference_spur | ≤ -35 dBc | -60.8 dBc tt, -62.2 dBc slow, -61.6 dBc fast | loop bench, transistors | +24.5 dB (-59.5 dBc, tt) |
| power | ≤ 20 mW | 3.79 mW tt, 3.14 mW slow, 4.96 mW fast | loop bench, transistors | +16.2 mW (3.81 mW, tt) |
| model_agreement | ≤ 20% | 3.5% tt, 3.7% slow, 3.3% fast | loop bench: model against transistors | +14.5% (5.5%, tt) |
| peaking | ≤ 1.5 dB | 0.80 dB tt, 1.09 dB slow, 0.55 dB fast | model bench, every band at both ends of its reach | +0.41 dB (1.09 dB, slow) |
| bandwidth_low | ≥ 4 MHz | 8.0 MHz tt, 6.4 MHz slow, 9.7 MHz fast | model bench | +2.38 MHz (6.38 MHz, slow) |
| bandwidth_high | ≤ 20 MHz | 13.4 MHz tt, 14.0 MHz slow, 19.1 MHz fast | model bench | +0.91 MHz (19.10 MHz, fast) |
| step_settling (project row) | ≤ 20 ps | 14.7 ps tt, 17.5 ps slow, 14.5 ps fast | model bench, worst lock point of every N and band | +2.22 ps (17.78 ps, slow) |
| step_frequency (project row) | ≤ 100 ppm | 46.4 ppm tt, 88.0 ppm slow, 51.5 ppm fast | model bench, worst lock point | +9.1 ppm (90.9 ppm, slow) |
| static_offset (project row, not met, out of reach after three recorded attempts) | ≤ 5 ps | 11.95 ps tt, 7.82 ps slow, 22.67 ps fast (model, worst lock point of every N and band) | model bench with the static charge deck | -10.99 ps (15.99 ps, fast): misses at both loads |
| cold_start | ≤ 4 µs | 2.08 µs at every corner and N = 8, 12, 16 | model bench: logic in Icarus against the model | +1.92 µs |
| jitter, 10 kHz to 100 MHz at 5 GHz (estimate) | ≤ 4 ps rms | 2.74 ps rms at slow (band 5): transconductor 1.99 ps, band DAC 1.10 ps, starvers 1.01 ps, bias filters 0.79 ps, proportional pump 0.71 ps, ring 0.34 ps | model bench at slow: an estimate from the ring's impulse sensitivity (charge kicks sized to each node's capacitance) and `.noise` at the bias points of its cycle, shaped by the loop; not a transient's jitter | +1.25 ps (2.748 ps, slow; the table lists it as not measured, since tt and fast print no estimate) |
| jitter_stretch (stretch row, gates nothing) | ≤ 3 ps rms | 2.74 ps rms at slow | model bench, as above | +0.25 ps (2.748 ps, slow) |
| phase_spacing | ≤ 5 ps | 1.71 ps tt, 1.71 ps slow, 1.74 ps fast over all 16 mismatch seeds | spacing bench, each seed brought back to 5 GHz by band and vint | +3.26 ps (1.744 ps, fast) |
| mismatch_range_high (project row) | ≥ 5.0 GHz | 5.95 GHz tt (seed 8), 5.39 GHz slow (seed 4), 6.11 GHz fast (seed 8): lowest top of band 7 over the 16 seeds | spacing bench | +0.38 GHz (5.38 GHz, slow) |
| mismatch_range_low (project row) | ≤ 2.5 GHz | 2.36 GHz tt, 2.35 GHz slow, 2.41 GHz fast: highest bottom of band 0 over the 16 seeds, seed 13 at every corner | spacing bench; band current sigma over the seeds 26.3%, 18.6% and 33.0% against the plan's 4% | +0.09 GHz (2.41 GHz, fast) |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown | 0 of 19 cases failed, 0 unknown outputs | logic bench (cocotb in Icarus against the model at the stored tt parameters of `tests/cases/model_tt.json`, from a model bench run at tt on the cells of commit 727be8c, the present ones) | no wires (RTL) |
| flow_routing | 0 violations | 0 | flow bench: the logic through the stock OpenROAD flow for ASAP7, run once | no wires (standard cells) |
| flow_setup_slow, flow_hold_slow | ≥ 0 ps, 5% derate | setup 485.5 ps, hold 51.7 ps | flow bench, slow Liberty, extracted parasitics | no wires (standard cells) |
| flow_setup_fast, flow_hold_fast | ≥ 0 ps, 5% derate | setup 700.4 ps, hold 23.6 ps | flow bench, fast Liberty, extracted parasitics | no wires (standard cells) |

The band DAC's base current is 0.10 mA. The transconductor's offsets set where band 0 bottoms out under mismatch
(its first stage's loads give a sigma of 0.043 mA at the window bottom at slow), and the nominal range had far more
room at the bottom than at the top, so the base came down from 0.14 mA and every band moved down by the same current
(`doc/failures.rst`, "Band 0 bottom under mismatch: the transconductor's first-stage loads"). The pump codes of
bands 0, 2 and 4 were chosen again with it. The band current's sigma over the seeds stays far over the plan's 4%:
the wide reference chain and bias that met it were withdrawn for their operating point.

`make wires` reruns every bench with corners at every corner with the load of every local net doubled (0.3 fF
against 0.15 fF) and writes `doc/wire_loads.rst`, the source of the last column. The margin is the distance to the
limit at 0.3 fF, worst over the corners, with that figure beside it. Its last run (commit 56d6885, schematic) ran
every bench with corners, the loop bench included, whose slow run at 0.3 fF now starts since the start state pins
every detector net (`doc/failures.rst`, "Loop start at slow with doubled wires"). No row that is met at 0.15 fF fails
at 0.3 fF; static_offset misses at both loads. The loop runs of that sweep at 0.15 fF read 3.65 ps and 40.4 ppm at
tt, 6.49 ps and 1.60 ppm at slow and 0.52 ps and 10.2 ppm at fast (model within 3.4, 3.8 and 3.3%), and at 0.3 fF
2.89 ps and 57.3 ppm, 6.87 ps and 8.6 ppm, and 0.50 ps and 13.9 ppm (model within 5.5, 4.8 and 4.8%). Their last
ten comparisons still move at tt (about 0.1 ps a cycle at 0.3 fF) and at fast, 0.15 fF (0.05 ps a cycle), as the
integral path carries the static charge; the slow run at 0.3 fF, run once for 150 cycles (`NASREL_CYCLES=150`, same
commit), settles at -7.05 ps and 0.18 ppm, against 7.28 ps from the model's static offset at that load. The narrowest margins at 0.3 fF are
mismatch_range_low at fast (0.09 GHz), bandwidth_high at fast (0.91 MHz), step_settling at slow (2.2 ps) and
gm_linearity at fast (3.6%). The jitter figure is an estimate from simulated sensitivities and device noise (the
datasheet's noise section gives the method); the jitter of a noiseless transient is never quoted as random jitter.
`doc/phase_noise_slow.png` plots it by source.

The crossings of the specification's ranges (slow transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and
the passives crossed against the transistors) are run by `make crossings`, whose table is `doc/crossings.rst` (ico
and model benches, schematic, commit d8d1fd9, the present cells). Both range rows are met at the passive crossings,
which the project rows `range_high_passives_high` and `range_low_passives_low` hold in sign-off, and the cold start
locks at all four. These rows miss there, and no row of sign-off holds them:

- static_offset at every crossing (10.2 to 15.8 ps), as at the corners (pending row, out of reach).
- bandwidth_high with fast transistors and high passives: 56.3 MHz at the bottom of band 5's reach (bands 3, 4, 6
  and 7 also pass 20 MHz there). Band 5's codes (3, 15) were chosen for the slow corner, where it serves 5 GHz near
  the window top, and at this crossing the band serves the middle of the output range down to the window bottom,
  where gmp is largest.
- With slow transistors and low passives: jitter 4.23 ps rms against 4 ps (band 3 keeps 5 GHz there, band DAC
  1.90 ps of it), step_frequency 165.7 ppm against 100 ppm (N = 14, band 2) and peaking 1.64 dB against 1.5 dB
  (band 2 at the top of its reach).
- With slow transistors at -40 °C: jitter 4.02 ps rms (band 4 keeps 5 GHz there) and step_frequency 110.6 ppm
  (N = 12, band 2).

The codes were chosen at the three corners only. Choosing them at the crossings as well, or pump currents that follow
the passives as the band current does, is the mend; neither was tried. With the earlier base and codes (commit
3ad51f7) the crossings missed bandwidth_high at 54.1 MHz, jitter at 4.45 ps and step_frequency at 270.8 ppm with
low passives, and only jitter_stretch (3.87 ps) at -40 °C. The lower base and the new codes of bands 0, 2 and 4 add
peaking with low passives and jitter and step_frequency at -40 °C, and ease step_frequency with low passives.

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
| 16 | tt | 4 | 1, 7 | 0.3315 V | 3.65 ps | 40.4 ppm | 3.5% | 19.2 min | release run of d8d1fd9 |
| 16 | slow | 5 | 3, 15 | 0.2819 V | 6.63 ps | 0.93 ppm | 3.7% | 17.5 min | release run of d8d1fd9 |
| 16 | fast | 4 | 1, 7 | 0.3231 V | 0.52 ps | 10.2 ppm | 3.3% | 19.5 min | release run of d8d1fd9 |
| 8 | tt | 0 | 1, 5 | 0.3648 V | 8.89 ps | 38.5 ppm | 2.6% | 13.0 min | `make loop-range` command, commit 3bad69b |
| 8 | slow | 0 | 1, 5 | 0.3631 V | 9.51 ps | 25.9 ppm | 7.7% | 11.1 min | `make loop-range` command, commit ff2447a |
| 8 | fast | 0 | 1, 5 | 0.3795 V | 11.85 ps | 69.4 ppm | 4.9% | 13.3 min | `make loop-range` command, commit 3bad69b |

The release run shared the machine with other runs, so its CPU times read a little high. The N = 8 rows of `make
loop-range` were made with earlier cells (the 0.14 mA band DAC base and earlier band span, pump codes, band DAC and
integral pump) and have not been repeated; the 200-cycle run at N = 8, fast below is on the present cells. Before
the pump codes were chosen again, the same run at N = 8, slow read 20.65 ps and 181.7 ppm (`doc/failures.rst`,
"Settling at the bottom of the range").

What the waveforms of the release run show at N = 16 (up, dn, both Cp plates, vint, vprop, vrefp and the integral
pump's dump node dmp, read cycle by cycle):

- The first comparison has the reference 150 ps ahead, with the first up pulse 210, 234 and 195 ps wide against dn
  60, 82 and 45 ps at tt, slow and fast.
- tt: the error crosses zero at cycle 26 and levels off at -3.6 ps (-3.59 to -3.65 ps over the last seven cycles)
  while vint falls about 3 µV a cycle. The Cp plates alternate about 0.2 mV apart, 0.5 to 0.8 mV below vrefp, and
  dmp stays within 0.07 mV of vint from the start.
- slow: the error crosses zero at cycle 13 and levels off at -6.6 ps (-6.60 to -6.63 ps over the last ten cycles,
  alternating by 0.03 ps between the two Cp), with dn 6.6 ps wider than up and vint falling about 1.7 µV a cycle.
  dmp starts 25 mV above vint, rings to 15 mV below it and follows within 0.05 mV from cycle 17, because the start
  state does not hold the two-stage follower there. The Cp plates sit at 304.5 and 305.6 mV against vrefp at
  306.2 mV.
- fast: the error crosses zero at cycle 26, reaches -0.48 ps at cycle 30 and then moves back by about 0.07 ps a
  cycle to -0.05 ps at cycle 43, with vint falling 6 µV a cycle, so it has not settled in 44 cycles; the 150-cycle
  run below shows where it goes.
- vrefp, which takes the Cp bottom plates, moves by 0.36 to 0.62 mV over the measured cycles. `doc/lock_tt.png`
  shows the tt run's phase error, vint and the held proportional voltage beside the model's trajectory.

`make loop-long` runs the loop bench for 150 cycles (`NASREL_CYCLES`, 44 in sign-off) at fast at N = 12 in band 1
and at N = 8 in band 0 (`NASREL_BAND` holds the band), where the integral current is smallest and the static charge
of the integral pump shows as a settled offset. It is not part of CI. At N = 12, band 1 (commit 67496f0, schematic,
2 ps step) it reads 4.90 ps, 17.9 ppm and a model error of 5.1%, still rising about 0.014 ps a cycle at the end with
vint falling 2.9 µV a cycle, so it has not settled; the model reads 22.7 ps there. `doc/failures.rst` ("Static
charge deck against the long loop run") gives the cause found so far, which is mostly the 2 ps step. On the present cells (commit d8d1fd9, schematic) it was run once longer, for 200 cycles at N = 8 and
12, and the release run's N = 16 at fast, which had not settled in 44 cycles, for 150 cycles. Over the last 16 cycles:

| N | band | codes | phase error | frequency error | model error | end of the run | CPU time of the transient |
|---|---|---|---|---|---|---|---|
| 8 | 0 | 1, 3 | 6.96 ps | 2.35 ppm | 7.1% | 6.85 to 6.95 ps over the last ten cycles, alternating by 0.05 ps between the two Cp and still rising about 0.004 ps a cycle (0.19 ps from cycle 150 to 199); up 51.4 ps against dn 44.4 ps; vint falling 0.4 µV a cycle | 69 min |
| 12 | 2 | 2, 4 | 0.88 ps | 1.95 ppm | 4.6% | 0.82 to 0.88 ps over the last ten cycles, rising about 0.004 ps a cycle; up 44.9 ps against dn 44.1 ps; vint falling 1 µV a cycle | 77 min |
| 16 (150 cycles) | 4 | 1, 7 | 0.73 ps | 0.60 ppm | 3.3% | 0.66 to 0.73 ps over the last ten cycles, still rising about 0.0035 ps a cycle (0.41 ps at cycle 50); up 44.8 ps against dn 44.2 ps; vint falling 2.2 µV a cycle | 59 min |

N = 8 (band 0) rises from -2.7 ps at cycle 30 through zero at cycle 55 to 6.7 ps at cycle 150 and 6.9 ps at 199,
its rise slowing from about 0.03 ps a cycle to 0.004, so it settles near 7 ps, under the 20 ps row and above the
plan's 5 ps. N = 12 (band 2) undershoots to -12.9 ps at cycle 35 and comes back over about 100 cycles, crossing zero
at cycle 140; it settles near 0.9 ps. At the end of both the two Cp plates sit up to 0.3 mV above and 1.2 to 1.3 mV
below vrefp, and dmp stays within 0.05 mV of vint after the first cycles. The model's static offset at these lock points (12.1 ps at N = 8, band 0 and 1.7 ps at
N = 12, band 2, release run) reads larger at N = 8 than the transistors settle to.
N = 16 (band 4) crosses zero at cycle 45 and then rises at a steady 0.0035 ps a cycle while vint falls a steady
2.2 µV a cycle, so it has not settled in 150 cycles either; at that rate it would take over a thousand cycles to reach
the model's settled 5.5 ps (N = 16, band 4, fast, release run), which no transistor run here has covered.

The bench also has a second case, printed as project figures: the loop starts in lock with the first comparison
aligned and the reference 1% fast. The model runs it at every corner (`frequency_step_model_peak_ps`: 220.7 ps tt,
149.0 ps slow, 190.0 ps fast in the release run). On transistors it costs about 12 minutes of CPU a corner, more
than the sign-off run can spare on two cores, so `make frequency-step` runs it beside the first case at tt. In its
last run (commit c8b15b2, with earlier pump codes and cells) the offset rose over 20 cycles to 212.7 ps on
transistors against 207.6 ps in the model, largest difference 5.4% of the peak, and it was still at its peak at the
end, since the integral path needs about 14 mV of vint for the new frequency (`doc/frequency_step_tt.png`). In the
same run vrefp rose from 324 to 333 mV while the held vprop rose to 370 mV, since the held charge keeps one sign; the
model holds vrefp fixed. That run has not been repeated with the present cells.

The model bench (`benches/loop.py model`) runs the block benches at the corner, each a plain ngspice deck in
`benches/` (bias settle, both pumps, the detector's reset width, the divider delay, the static charge deck at the
band table's integral codes, the transconductor's DC curves with gmp at five vint points, the signal-path pole from
vint to the starver gates at the same points, and three vint points of every band in the core deck) and fills the
edge-by-edge model in `model/` with them. The model gives the closed-loop bandwidth and peaking of every band at both
ends of its reach inside the 2.5 to 5.0 GHz output range, with each band's stored pump codes, and runs the loop
bench's 150 ps step for 44 cycles at every lock point that the band search can choose (each N with each band that
reaches N times fref inside the vint window), read over the last 16 cycles as the loop bench reads the transistors
(`settle_n*_band*` lines). The logic in `rtl/` runs a cold start against it at N = 8, 12 and 16. The pump codes
were chosen with the model at all three corners for the two settling rows with the widest bandwidth under 19.5 MHz
(`model/codes.py`). The narrowest band is 6.4 MHz (band 4, slow): the transconductor's gmp is 2.3 times larger at
fast than at slow at the bottom of the window, so one pair of codes moves a band's bandwidth by about 2.4 times over
its reach and the corners (`doc/failures.rst`, "Settling at the bottom of the range"). A 36- or 40-cycle run would
read 330 or 184 ppm in the model at slow (earlier codes), so the loop run stays 44 cycles.

CPU time of the release run of d8d1fd9, by bench, as each bench printed it (`bench_cpu_s`: its own CPU and that of
every ngspice run it made). The ico bench runs at both temperature ends of each corner and of each passive crossing,
and a fault reruns its row's bench at that row's corners.

| bench | runs | CPU minutes |
|---|---|---|
| loop | 3 | 75.5 |
| model (jitter estimate at slow, static charge decks) | 3 | 48.3 |
| spacing (16 seeds, each with both range ends) | 3 | 40.8 |
| ico (three corners and two passive crossings) | 10 | 30.0 |
| flow (the stock OpenROAD flow, two threads) | 1 | 10.4 |
| logic | 1 | 1.4 |
| faults (band DAC on ico at the high-passive crossing, lock window on logic, Ci on model at every corner, two flow periods) | 5 faults | not printed by bench |

In the clean-clone run of b49eaba the faults' benches printed, in CPU minutes: Ci on the model bench at every corner
39.6, the two flow periods 11.1 and 10.6, the band DAC on ico 7.5 and the lock window on logic 1.5.

The clean-clone run of `.ci/run` at b49eaba (below) took 267.9 minutes of CPU as it prints them, against 241.1 at a29443b
(on a machine shared with other runs).
Even spread perfectly over two cores that is about 134 minutes, so the run does not fit the 120-minute limit
of a two-core machine; the loop transients (about 19 minutes each), the jitter estimate at slow (about 18 minutes,
again in the Ci fault's rerun of the model bench) and the spacing bench's range ends are its largest parts. A
two-core run was not made.

The behavioural loop (`benches/behavioural/loop.sp`, every block behavioural, tt) settles a 150 ps start error below
20 ps in 35 ns (11 reference cycles), with 9.9 MHz bandwidth and 0.84 dB peaking read from its step response.

## Running it

Two commands set everything up on a fresh machine (a Python virtual environment in `build/venv`) and run:

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner, N = 16 (about 20 minutes), printing its figures |
| `make test` | the pytest tests, the pending list, and `signoff run signoff/nasrel.toml` at every corner |

`make flow` runs the logic through the stock OpenROAD flow for ASAP7 (bench `flow`, about 10 minutes of CPU). The
flow's output (`6_final.odb`, `6_final.def`, `6_final.gds`, `6_final.v`, `6_final.spef`, its logs and reports)
stays in the bench's run folder under `orfs/` (`build/flow/spec/flow/tt/orfs/` after `make flow`,
`build/signoff/nasrel/spec/flow/tt/orfs/` after a sign-off run) and is never committed; its make target `lvs`
fails as installed and is not used. `make layout-plot` draws `doc/routed_logic.png` from that GDS with the klayout
module of `$PYTHON_EXE`.

`make sim BENCH=ico CORNER=slow` runs one bench at one corner while designing, and `make plots` redraws the
plots in `doc/` from the last ico and loop runs (`doc/tuning_tt.png` comes from the ico bench at tt, 125 °C).
`make crossings` runs the ico and model benches at the four crossings of the specification's ranges (slow
transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and the passives crossed against the transistors)
and writes `doc/crossings.rst`, and `make wires` reruns every bench with corners with the wire loads doubled and
writes `doc/wire_loads.rst`. Neither is part of CI, and neither are `make frequency-step`, `make loop-range` (the
loop at N = 8, 2.5 GHz, at every corner) and `make loop-long` (the loop at fast for 150 cycles at N = 12, band 1 and N = 8, band 0;
`NASREL_CYCLES` sets another count).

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
| `doc/` | datasheet, design review table, design failures, the records of the static_offset row's three attempts (`doc/attempts/`), the crossings and doubled-wire tables (written by `doc/crossings.py` and `doc/wire_loads.py`) and plots (drawn by `doc/plots.py` and `doc/routed_logic.py`) |
| `tests/` | pytest tests of the measurement code and the model; `tests/cases/model_tt.json` is the model's tt parameter set, written by `benches/model_parameters.py` from a model bench run; planted faults in `tests/faults/` |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow; `make test` and `.ci/run` call it as
`signoff run signoff/nasrel.toml`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, which holds every unmet row with its
best figure and every part of the specification not built yet.

`signoff run signoff/nasrel.toml --release` applies the release bars, under which the pending list excuses only a
row whose three recorded attempts show it out of reach. Its last run, on commit d8d1fd9, printed

    SIGNOFF OPEN nasrel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

with the lock comparison passed, 32 of 33 spec items met, static_offset open as out of reach (its records are in
`doc/attempts/`), and all 5 faults caught. Nasrel is therefore not signed off: the settled static offset of the
integral pump misses the 5 ps row at every corner. Commits 56d6885 and c68b798 then changed the loop bench's start
state (every detector net pinned) and how the benches pass their operating-point retries to the ngspice runner; the
release run has not been repeated on them. The clean-clone run below ran the same sign-off on the present code.

The last run of `.ci/run` on a clean clone (commit b49eaba, with an empty HOME and `CI=true`; the only later
commit adds this paragraph) passed: 319 pytest tests passed, the pending list was printed, and `signoff run
signoff/nasrel.toml` printed `SIGNOFF OPEN nasrel (not signed off): 2 passed; open: spec; not applicable: logic,
liberty, arcs, reference, rebuilt, goals`, with 32 of 33 spec items met (static_offset open as out of reach: 11.95 ps
tt, 7.82 ps slow, 22.67 ps fast) and all 5 faults caught. Its loop runs read 3.65 ps and 40.4 ppm at tt, 6.49 ps and
1.60 ppm at slow, and 0.52 ps and 10.2 ppm at fast, with the model within 3.4, 3.8 and 3.3%. It took 48 minutes on
eight cores with nothing else running (spec 2056 s, faults 865 s) and 267.9 minutes of CPU, so it misses both the
30-minute aim on eight cores and the 120-minute limit of a two-core machine. The critical path is a loop transient
of about 16 minutes on one thread, and then the Ci fault's rerun of the model bench, whose slow run repeats the
jitter estimate.
