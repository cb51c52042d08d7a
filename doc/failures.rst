Design failures
===============

Each entry is a failure met while building Nasrel, with its cause and the fix that was kept.

Ring hold switches fought the starved inverters
   The hold switches fought the starvers, still on, and no DC solution was found. The enable now grounds the NMOS
   starver gates and pulls the PMOS ones to vdd.

Phase buffer delay spread too large
   A 12/24-fin buffer gave a delay sigma of 0.44 ps at slow against a 0.45 ps budget. It is now 16/32 fins (0.37 ps,
   one-device-at-a-time estimate).

Band DAC output moved with ictl
   A plain l=40n mirror with a drain switch moved 27% as ictl went from 0.2 to 0.5 V at slow. The drain switches are
   now a cascode regulated by a two-stage amplifier, with the mirror gate from a local replica.

Band DAC base too high with the transconductor's standing current
   With the transconductor's 0.3 mA at vint = vref, a 0.50 mA base put band 0 near 2.9 GHz at tt. The base is now
   44 fins (0.22 mA), which puts band 0 at 1.87 GHz with vint at 0.20 V.

Behavioural tap and divider outputs into transistor gates
   Ideal B-source outputs on transistor gates stopped ngspice ("timestep too small") and now have 200 Ohm of source
   resistance. The mixed loop still failed at the transistor PFD, so the swap stops after the phase buffers and the
   loop is closed with every cell at once (``benches/behavioural/swap.py``).

Divider dummy loads left the matrix singular
   Gate-only dummies with drain, source and body on one rail left BSIM-CMG's internal nodes singular. The dummy is now
   the same four devices as an inverter into a private node.

Operating point with the bias disabled
   With enable low at t = 0 the bias was off and every node read NaN. The benches hold enable high and the ring starts
   from its operating point.

Operating point of the whole loop
   The TSPC counter's dynamic nodes and the Cp plates behind open switches have no DC path. The loop bench solves with
   preset set and the counter output held, then pins every node (counter nodes low).

Switched-capacitor pump reference at the operating point
   With ref stopped the switched-capacitor reference has no DC path. The loop bench runs the bias through its 32-cycle
   settle with ref running and starts the loop from its end.

Time step of 2 ps
   The bias deck stopped with "timestep too small" at a reference edge, so every transient took a 1 ps step until the
   cause was found ("Cause of the time-step failures at 2 ps").

Operating point of the oscillator core at -40 C
   The ico bench's DC solution failed at some points at slow and fast, -40 C, even with nodesets. A 1 GOhm shunt on
   every node (``rshunt``, under 1 nA at 0.7 V) converges at every point.

PFD dynamic nodes at 125 C
   Leakage moved a floating TSPC node by about 0.1 V in under a nanosecond. The dynamic nodes now have weak keepers
   clocked by a delayed ref or div, so they do not fight an evaluation.

Integral pump steering switches
   With 12-fin switches, 2 ps of up/upb skew moved 66 aC a cycle (about 13 ps of offset). The switches are now 4 fins,
   and the idle current goes to a dump node held at vint by two followers.

Pump mirrors driven from vbpump directly
   Mirrors driven straight from the bias diode ran 12% low, since their drains sat far from the diode's. Each pump now
   makes its gate from a local cascoded diode fed from vbpump.

Whole-transistor loop run past the sign-off time
   With about 660 devices at a 1 ps step, the 48-cycle loop run at tt passed the bench's 60-minute limit in the
   sign-off run. The run was cut to the cycles it needs (next two entries).

Loop run started a whole cycle off
   With every counter node low at t = 0, div started high and the detector took it as an edge, so dn stayed high for
   3.1 ns and discharged vint, hidden behind a printed error of 132 ps. The counter now starts just after div falls
   with both flip-flops cleared.

First comparison 18 ps short of the set error
   The reference driver adds about 18 ps, so a 150 ps error set at the source reached the detector as 132 ps. The
   start run now measures the driver's delay under load, and the loop run subtracts it.

Lock point from a three-point fit
   A quadratic through the centre and ends of the band's window left the ring about 400 ppm slow at the start. Two
   8 ns core runs 10 mV either side of the estimate now pin the lock vint by interpolation.

Time step of 2 ps in the loop run
   The loop run stopped with "timestep too small" at the fifth reference edge (17.3 ns), so it kept the 1 ps step.

Model's first comparison late by the divider delay
   The model added the divider delay after setting the ring crossing at the step, so its first comparison was 215 ps
   against 150 ps and its step response missed by 43% of the step. The crossing now leads by the divider delay, for
   4.9 to 7.8% at the three corners (loop bench, sign-off run of commit 2759a3b).

Model parameters with silent defaults
   The signal-path pole, divider delay and source had defaults, so an incomplete file loaded silently. Every field is
   now required.

Bench figures with a malformed number
   The figure reader took ``1.2.3`` as a number and stopped with a traceback. Such a line now reads as a missing
   figure, and the bench fails with its own message.

Bandwidth of the low bands at one code
   With icode 5 and pcode 14 in every band, band 0 reached 27.7 MHz at tt in the model, where Kico is higher. The
   codes are now stored per band and chosen with the model at tt.

Band overlap at slow, 125 C
   The fine range is gmi times the vint window while the step is a PTAT plus CTAT current over one resistor, so at
   slow, 125 C bands 0 and 1 left a gap (-15.4%). Resistor feedback with cascoded inputs and loads and 120 fF of
   compensation was kept, and the ico bench gives 34.5 to 51.5% overlap and gm linearity within 18.6%.

Band search refused a band that reached the target
   The cold start at slow, N = 8, ended in search_fail, since 2.5 GHz lay between band 0 (about 58 counts) and band 1
   (about 73), both over 5 counts from 64. The sequencer now takes the nearer band, and the logic case
   ``wide_band_step`` fails with the old rule.

Signal-path pole taken at one vint
   At slow, 125 C the pole moves from 0.28 GHz at the window bottom to 0.84 GHz at the centre, where the model took
   it. The model bench now measures it at five vint points and the model reads it at the loop's vint.

Lock point off by a millivolt
   The loop runs ended about 1 mV of vint above the core runs' lock point, because the core runs' 1 GOhm shunt set vbp
   0.18 mV low. The refining runs now start their bias from the loop's own 32-cycle settle run.

Proportional gain taken at the window centre
   The slow step response missed the transistors' by 22.5% of the step, since gmp moves with vint (0.337 mS at the
   lock point, 0.261 mS at the centre). gmp is now measured at five vint points and read at the loop's vint, which
   gave 12%.

Loop still settling in the measured cycles at slow
   The slow loop was still recovering from a -14.4 ps undershoot, so the last 16 of 34 cycles read 117 ppm. The run is
   now 44 cycles, and at slow it gave 8.7 ps and 47 ppm.

Bandwidth across the window
   gmp at the window ends reaches 3.0 times its smallest value, so the model gave 52 MHz at tt and 72 MHz with 2.3 dB
   of peaking at fast. A centre trim on both sides of the feedback was kept, and with bands 3 to 5 recoded the model
   bench gives 6.1 to 16.0 MHz and at most 0.78 dB.

A 2 ps step for the loop run
   The closed-loop run at tt stopped at 17.3 ns ("timestep too small"), so it stayed at 1 ps until the cause was found
   (next entry). KLU only cut a 4 ns piece from 37.9 to 33.9 s.

Cause of the time-step failures at 2 ps
   With 15 ps edges and a 1585 ps flat the reference corners fell on whole 2 ps steps, rounding left the last point
   about 8e-22 s short of the breakpoint, and a step of that length broke Newton by round-off. Edges are now 16 ps in
   the loop bench and every block deck, and the bias settle and loop run at 2 ps, within 0.17 ps of a 1 ps run at tt.
   The lock point's refining runs take the loop's own step, since the ring runs 461 ppm slower at 2 ps.

Core deck's operating point at slow, 125 C
   With wire loads the core deck failed at slow, 125 °C, band 0, vint 0.415 V ("trouble with node xbias.enable_b"). A
   nodeset of the bias cell's control inverters let all 245 core decks of that sign-off run converge.

Settling at the bottom of the range
   The loop bench at N = 8 (slow, band 0, icode 1, pcode 3) read 20.65 ps and 181.7 ppm, as a proportional gain of
   about 0.1 a cycle left the integral path's slow doublet in the reading. With the 150 ps step run at every lock
   point the band search can choose and the codes chosen again (``model/codes.py``), it read 9.53 ps and 25.4 ppm. The
   8 MHz aim is missed, since gmp at the window bottom is 2.3 times larger at fast than at slow.

Offset drift at N = 8, fast (not mended)
   The run at N = 8, fast, band 0 (``make loop-range``, commit 3bad69b) locks with 11.85 ps and 69.4 ppm but drifts to
   -11.8 ps at cycle 44, where the model levels at -4.6 ps. About 34 aC a comparison beyond the nominal charge reaches
   vint. The source was not found.

Misses at the crossings
   ``make crossings`` at commit c8b15b2 meets every row at the transistor crossings. gm linearity at the passive
   crossings (45.4% and 31.1%) was mended by wider output devices and the divider deck by its ramped start. Not
   mended: the N = 8 cold start with slow transistors and low passives ends in search_fail (band 0 reaches 2.46 GHz),
   and with fast transistors and high passives band 7 tops out at 4.75 GHz.

Divider deck with no operating point
   A divider of latches has no single operating point, so no homotopy solved it at fast, 125 °C, 0.665 V. The deck now
   starts from zero with its supplies ramped over 100 ps (uic), and the tt delay moved from 64.6 to 64.8 ps.

Band DAC and bias under mismatch (not mended)
   In the spacing bench (commit 503aa79) seeds 1, 2, 3, 4, 8, 9, 11, 14 and 15 miss 5 GHz at the top of band 7, since
   their band DAC gives 0 to 62% of nominal. Its offsets alone can hold every output switch off through the
   regulation's two-fin input pair and one-fin level shifters (seed 8), and the bias alone moves it from 0.64 to
   1.36 mA.

Bias outputs under mismatch (withdrawn)
   The bias cell's offsets gave vbp and vbn copies current sigmas of 25% and 29%. Devices 32 to 50 times wider gave
   2.9 to 6.0% for 3.6 mA more, but the core deck then failed at 2 of 264 points without nodesets. The widened cell
   and the nodesets were withdrawn with the redrawn band DAC.

Band DAC noise in the jitter estimate (mended by the redrawn band DAC below)
   The first jitter estimate (model bench, slow, band 6) read 21.3 ps rms, 19.4 ps of it from the band DAC. Filtered
   gates and a 1 MHz regulation gave 2.91 ps (sign-off run of commit cb58b41), but the loop then missed lock at every
   corner (30.7 ps at tt), so both cells went back to their earlier drawing.

Kick size for the impulse sensitivity
   A doubled 2 fC kick into ictl moved the phase 8% less than twice a single one, and 0.25 fC into latchbottom4 5%
   more at slow. ictl took 0.5 fC and the latch starvers' nodes 0.1 fC, later replaced by kicks sized per node
   ("Kick linearity at latchbottom4").

Phase spacing under mismatch: four attempts (met at tt and fast, not at slow)
   Spacing bench at tt, 16 seeds brought back to 5 GHz by band and vint.

   1. As first drawn (commit 503aa79): 7 seeds locked.
   2. Band DAC redrawn for noise: 11 seeds.
   3. Widened bias with a four times wider reference chain: 13 seeds.
   4. Band DAC with saturated mirrors (commit 013de20): all 16 at tt and fast (1.72 and 1.73 ps at most), but seed 4
      reached only 4.94 GHz at slow.

Band DAC start-up slower than the start-up wait (withdrawn design)
   The drain regulation, cut to about 1 MHz for noise, slewed switch_gate at about 0.25 V/us at slow, so the DAC
   current was within 0.5% only about 1.5 us after enable, past the 256-cycle wait (820 ns, scratch deck). The redrawn
   DAC was withdrawn and the wait is 32 cycles again.

Model bench lost at doubled wires by the jitter estimate
   In ``make wires`` at commit 94e3944 the kick linearity check failed at slow, 0.3 fF, and the model bench printed
   nothing. A failed estimate now blanks only the jitter rows, and the rerun at 02c2e81 gave every other row.

Kick linearity at latchbottom4 with doubled wires
   At 0.3 fF the doubled kick into latchbottom4 read 7.1% over twice the single one (model bench, slow,
   commit 02c2e81), against 2.9% at 0.15 fF, so no estimate is given there (see "Kick linearity at latchbottom4").

Band DAC redrawn with saturated mirrors (jitter met)
   The triode mirrors gave way to rvt mirrors under saturated slvt cascodes, and an 80 uA replica feeds the output
   gates through a 330 kOhm, 6 pF filter. The model bench at slow gave 2.95 ps of jitter, and the ico bench met every
   row.

Loop start against the filtered band DAC gate
   The loop at tt read 21.1 ps and 69 ppm, because the filtered gate held its start from the held loop for
   microseconds. From the run's own operating point it read 44.5 ps, since the core runs' shunt drops 0.3 mV across
   the filter resistor. With the same shunt the loop reads 10.4, 6.1 and 10.3 ps at tt, slow and fast.

Spacing seeds with no DC solution
   The core runs of seed 5 at slow and seed 14 at fast stopped at the first time point. A nodeset of the DAC's gate
   line near vdd less 0.375 V in the core and loop decks lets both solve.

Spacing seed with no DC solution at doubled wires (not mended)
   In ``make wires`` at commit 4b3dd55 seed 6 at tt, 0.3 fF stopped at the first time point, so there is no spacing
   figure. A scratch rerun solved at 5.08 GHz, and the spacing bench has not been rerun at 0.3 fF.

Kick linearity at latchbottom4
   The doubled kick read +4.6% at 0.15 fF (sign-off run of 4b3dd55) and +6.6% at 0.3 fF against 5%, mostly from the
   reference run's other time points. Every kick now moves its node by 1% of vdd against its own zero-charge run, and
   at commit af24e74 (model bench, slow) all read within 1.97% at both loads, with 2.99 and 3.00 ps of jitter.

Integral pump switched from the detector's own outputs
   Each steering pair saw a three-stage path on one side and a one-fin inverter on the other, for 23.7 aC a comparison
   at icode 1 (tt, vint 0.325 V), 24 ps of offset. Each switch now has its own inverter from the opposite output.

Balanced steering drivers
   Equal steering inverters left -13 aC a comparison at icode 1 (tt, vint 0.325 V), and fast-falling PMOS with
   fast-rising NMOS gates -20 aC. The opposite skew with a one-fin l=40n weak side gave -1.8 aC and was kept.

Dummy switches on vint
   Half-size shorted switches moved the charge under 1 aC at icode 1 and 8 aC the wrong way at icode 15 (tt, vint
   0.325 V). A dummy on vint returns the charge it took, so the dummies were left out.

Static charge that follows the dump follower's offset (not mended)
   At tt, icode 1 the charge goes from +10.4 aC at vint 0.20 V to -8.5 aC at 0.45 V, following dmp's offset from vint.
   Smaller switches and longer followers moved the offset under 1 mV, and the model reads 7.7 ps against 5 ps at
   N = 8, band 1.

Two-stage dump follower (static offset not met)
   A two-stage follower (commit a0fb065) holds dmp within 0.25 mV of vint, and static_offset read 10.49, 7.13 and
   11.45 ps at tt, slow and fast, against 11.35, 15.73 and 9.99 ps at 28df100. The rest is the 1 GOhm shunt's current
   from each node on vint, and at fast about 11 aC more through the dn switch.

Dump node at the loop bench's start
   Pinned from the held loop (vbpump 0.547 V against 0.344 V settled), the dump follower started out of balance. The
   integral pump's nodes now come from the run's own operating point (commit cc5c095), and fast reads 6.67 ps and
   2.05 ppm.

Static charge deck at a 10 ps maximum step
   ngspice stopped with "timestep too small" at vbpump. The deck keeps the 2 ps step, within 0.2 ps of a 1 ps run at
   every code.

Static charge deck at fast without a shunt
   The first run at fast found no operating point. The deck now carries the 1 GOhm shunt of the other benches.

Static charge deck with a weaker shunt (not mended)
   Deck copies at fast (pump cell of a0fb065) found no operating point with a 1e12 shunt and failed with 1e11 at
   0.200 V, icode 2, since nodes between devices off at -40 °C have almost no other DC path. At 1e12 the decks of
   92f85ba put the shunt at 4 to 10 aC a period. The rest is switch timing that grows with the code, and at fast a
   fixed charge of the steering pairs. The 1e9 shunt stays, and the row stays unmet.

Band current under mismatch
   With a 4-fin vbp diode the DAC ran from 0.65 to 1.45 of nominal at tt. The widened bias and a 25 times wider
   reference chain brought every seed to 5 GHz, with band current sigmas of 2.75% at slow (commit 627ecf7), 3.86% at
   tt (commit e3d3c90) and 4.76% at fast (627ecf7 with the nodeset of e3d3c90), above the 4% budget.

Operating point with the wide band DAC chain
   With the 25-times chain the core deck failed at fast, high passives, -40 °C, at 3 of 16 points
   ("trouble with node xref.mid"). Nodesets of the bias cores, interface diodes, chain and reference driver in the
   core and loop decks let every point solve.

Band span at the passive crossings (mended by the wider steps and gmi below)
   Base, steps and gmi all scale with 1/R, so the passive crossings part only if the span grows. At 627ecf7 and
   e3d3c90 the ico bench read band 7 up to 4.77 GHz (fast, high passives) and band 0 down to 2.519 GHz (slow, low
   passives, 125 °C), a ratio of 1.89 where a 3-sigma seed needs about 2.3.

Reference driver nodeset at slow (withdrawn)
   The start nodeset (mid at vdd, ref low) broke the slow operating point in the sign-off run of 1a07928
   ("trouble with node xbias.enable_b"), and mid alone (428f398) failed two other points. It was removed, so one fast,
   high-passive, -40 °C core point is unsolved again.

Band current under mismatch: wide chain withdrawn
   The wide chain failed to solve in three sign-off runs on a clean clone (1a07928 and 428f398 at slow, dcdd45c at
   tt), so the band DAC, bias and benches went back to 6f22e6a and phase_spacing at slow is pending again.

Operating point of the wide chain: start run from ramped sources
   A uic start from 0.2 ns ramps met every seed at tt and slow (commit 6f67408), but at fast (7977660) six start runs
   went to NaN and four core runs did not solve, and a 2 ns ramp (1e4854c) lost two band 0 points and one ico point.
   Not mended. Commits 67fcbfa to aeb46c2 were not merged, and the cells stay at 6f22e6a.

Band span at the passive crossings: steps and gmi a quarter larger
   The crossings spanned 4.764 to 2.519 GHz (ico bench, commit 0f66621), a ratio of 1.89 where a 3-sigma seed needs
   2.3. Steps and gmi scaled by k = 1.25 with a lower base gave 5.404 and 2.320 GHz (ratio 2.33, commit 8edfef3). With
   codes chosen again (ece0c6f) the model bench at 258cec0 gives 6.93 to 19.49 MHz and 2.81 ps of jitter at slow, but
   25.73 ps of static_offset at fast.

Detector deck at slow, -40 °C
   The crossing run of commit 7add49c stopped in the detector deck with a singular matrix at ``xbias.ref_nand``. It
   was the one block deck without the 1 GOhm shunt, which it now carries.

Spacing seeds at slow with the wider band span
   At commit 7add49c seed 4 at slow found no operating point from the nodesets and seed 11 alternated between bands 3
   and 4. Failed points now retry without nodesets and an alternating seed tries each band's window end, and the rerun
   at 2d9f58c read phase_spacing 1.705 ps and mismatch_range_low 2.532 GHz (seed 13), missing the 2.5 GHz row.

Spacing seed 15 at fast: no operating point from either start
   At commit 2965741 seed 15 at fast did not solve with or without nodesets, but solved with the ictl nodeset alone. A
   deck that fails both starts now gets a third try with the ictl guess alone.

Flow fault with the period in ns no longer caught
   In the sign-off run of commit 3ad51f7 the ns-period fault (3.2 for 3200.0) was not caught, because timing repair
   buffered the logic into routing congestion (GRT-0116) and signoff counted an error. A second fault uses 320.0.
   After commit e6e6b46 the first fault finishes the flow (06d2f6c, setup slack -1237.6 ps at slow) and fails
   flow_setup_slow.

Pump codes at the crossings (not mended)
   The pump codes were chosen at tt, slow and fast only. Band 5 reached 54.1 MHz with fast transistors and high
   passives at 3ad51f7, and at d8d1fd9 the low-passive crossing reads 56.3 MHz, 4.23 ps of jitter and 165.7 ppm. The
   mend is crossing codes or pump currents that follow the passives.

Loss of lock missed after a relock
   With the logic bench's tt parameters refreshed from the present cells (commit 3e4d0d4,
   ``tests/cases/model_tt.json``) three_separated_losses and two_close_losses failed, since after a relock three
   dropped edges took the difference from +1 to -2, inside the ±2 the test allowed. Loss of lock is now declared at ±2
   in ``rtl/lock_detector.sv``, and all 19 cases pass.

Band 0 bottom under mismatch: the transconductor's first-stage loads
   In the spacing bench at slow (commit 06d2f6c) the highest bottom of band 0 was 2.532 GHz (seed 13). The
   transconductor's sigma at the window bottom was 26.7%, led by the first stage's loads. The DAC base went from 0.14
   to 0.10 mA and the search's limit below band 0 from 21 to 24 counts. At 727be8c and in the release run of d8d1fd9
   mismatch_range_low reads 2.346, 2.412 and 2.361 GHz at slow, fast and tt.

Bandwidth at fast with the lower band DAC base
   The release run of commit 727be8c failed bandwidth_high at fast (band 2 21.39 MHz, band 4 20.38 MHz), since with
   the lower base each band works lower in the vint window, where gmp is largest. Codes chosen again give 6.4 to
   19.1 MHz and at most 1.09 dB.

Band DAC fault ended in an error with the lower base
   In the release run of commit 727be8c the fault that draws the DAC's largest step with 60 fins for 600 was not
   caught, because the faulted band 4 runs near 1 GHz and its 2.1 ns core run saw one edge. A core run with under
   three rising edges now reruns at twice the length, up to two times, and the fault fails range_high_passives_high.

Loop start at slow with doubled wires
   In ``make wires`` at commit 3e4d0d4 the loop bench at slow, 0.3 fF stopped at 0.115 ns ("timestep too small") with
   the detector's output inverters between the rails. The start now pins every detector net to its cleared level
   (commit 56d6885), and all six loop runs meet every row (slow, 0.3 fF: 6.87 ps, 8.6 ppm, 4.75%).

Loop gain under mismatch
   The mismatch bench at tt (commit 42484c9, cells of 306af28) missed every row (2.38 to 55.3 MHz, 7.33 dB, 76.8 ps)
   from pump current sigmas of 47 to 76%. After sizing for matching (commit 3cb8fff) the rows read 8.05 MHz, 0.69 dB,
   13.96 ps and 4.97 ps (met), and the widest bandwidth (37.65 MHz, seed 2) is pending until the codes are calibrated.
   The bench took 93 CPU minutes (aim 40).

Pump reference from the flat current (replaced)
   sc_ref came from the bias core's flat current times Rx, and the bias core's mismatch alone put the integral current
   at 0.70 to 1.34 times nominal (pump deck, tt, cells of commit 306af28). sc_ref is now a fixed share of vdd from a
   resistor divider, so the pump currents follow vdd (±5%).

Four-fin steering switches at 4 uA a code
   With 4-fin switches, icode 15 read 45.8 uA up at the window top and 48.6 uA dn at the bottom against 58.7 uA at the
   centre with wider switches (pump deck, slow, 0.665 V, 125 C, cells of commit 1c3f07b). Switches and drivers were
   doubled (commit 02c40eb), which keeps icode 15 within 5.3% of its centre value.

Preset on the scaled Ci (mended by a stiffer vref divider)
   With Ci at 16 pF, vint preset at slow took 249 ns to settle within 1 mV, against about 45 ns before (scratch run,
   commit 02c40eb), since Ci pulled vref down to 0.235 V. The vref divider is now a quarter of the resistance (1.335
   and 1.165 kOhm), and vint is within 2.9 mV at 100 ns and 1 mV at 131 ns.

Integral up/dn difference at slow, icode 1
   At slow, icode 1 the pump reads 4.139 uA up and 4.015 uA dn (3.0% apart), against 1.3% at icode 3 and 0.6% at tt
   (pump deck, commit 02c40eb). This points at leakage of the disabled units at 125 C, not yet confirmed with an
   icode 0 run.

Proportional gain under mismatch
   The sigma of gmp/gmi was 19.7%, 8.9% and 20.0% at vint 0.20 V, the centre and vdd - 0.25 V against 4% (16 seeds,
   ``benches/transconductor.sp``, tt, commit 306af28). A sum side six times the reference side, trim tails on vrefp
   and long cascode bias diodes give 3.75%, 2.50% and 3.48% at commit ffbb457.

Signal-path peaking with long inputs on both sides
   Inputs and feedback copies four times wider and longer put about 57 fF on the feedback node, so the path
   (``benches/pole.sp``, tt, netlist from 306af28) peaked 7.3 dB at 1.2 GHz. Only the sum side is scaled now, and at
   commit ffbb457 the response stays at or below its DC gain at every corner.

Long cascodes cost gm linearity
   Cascodes four times longer and wider took gmi's largest departure from 20% to 25% at tt (transconductor sweeps,
   netlist from 306af28). The cascodes keep l=40n and scale in fins only.

Unit resistors sized with nominal passives
   Sized for 80 mV with nominal passives, the unit resistors follow rscale while the current follows cscale, so they
   drop about 115 mV at slow and 51 mV at fast, and the sinks at vint 0.20 V lose 3.0 to 5.6% (pump deck, slow,
   commit 02c40eb). A smaller drop has not been tried.

Static charge deck against the long loop run at N = 12, band 1, fast
   The model put N = 12, band 1, fast at 22.7 ps from the deck's -19.9 aC (cells of 306af28), while ``make loop-long``
   (commit 67496f0, 2 ps step) read 4.90 ps. The 2 ps step is the cause, and at 1 ps with the loop's shunt leak the
   deck reads -13.5 aC, within 1.5 aC of a 1 ps loop copy. The deck now runs at 1 ps.

Static charge deck without the shunt
   Without ``.option rshunt`` (cells of 306af28) the deck solved at tt, where the shunt is worth 4 to 9 aC, but not at
   fast, 0.200 V ("trouble with node xref.mid"). With every shunted charge moved by +4.4 aC the model's static offset
   reads 4.67, 1.28 and 2.71 ps at slow, tt and fast, against 4.22, 2.33 and 3.98 ps with the shunt (commits d47582b
   and ddd050e). The deck keeps the shunt, as the loop bench does.

Loop operating point without the shunt
   Without the 1 GOhm shunt the loop bench's operating-point deck at fast (N = 12, band 1, commit d47582b) did not
   solve, so the loop bench keeps the shunt.

Loop start at slow: the reference driver
   At slow the loop bench stopped at 80 fs ("trouble with node xref.mid"), with the free reference driver's mid at
   0.05 V and ref high. The driver now starts with mid at vdd and ref low (commit 7206fa8), and the start runs pass at
   slow, tt and fast.

Proportional pump static charge after the unit-element rework
   At tt and fast (commit c6c8bb0, N = 16, band 4) the loop read 29.5 and 29.9 ps against 3.65 ps at d8d1fd9. The
   proportional pump gave +0.96 fC a comparison (deck copy, tt), as xu and xd now carry the drains of 15 units and
   their switching steps reach the pump node. At N = 8, band 0, fast the 150-cycle run swings from -84.8 to +19.3 ps
   (commit d47582b). Mended by the servoed followers below.

Long loop runs past the bench's time-out
   Run beside seven other runs on 8 cores, ``make loop-long`` at commit d47582b hit the loop bench's 120-minute
   time-out at 81 CPU minutes, before either 150-cycle run wrote its table. Their decks were then run alone with
   ngspice.

Band 4 step frequency at slow on the scaled path
   With band 4 at (1, 7) the model bench at slow (commit d47582b) read 138.7 ppm after the step at the window top,
   where its bandwidth is 5.99 MHz. Band 4 now takes (1, 8), for 86 ppm there (commit ddd050e).

Bias settle of mismatch seed 4
   At commit c6c8bb0 seed 4 stopped in its bias settle ("trouble with node xref.mid"). The settle deck now starts the
   reference driver with mid at its supply and ref low, and all 16 seeds ran (commit 3cb8fff).

Proportional pump: one follower on a shared dump node (withdrawn)
   A shared node for both idle switches, held by a copy of the dump follower, cut the fixed charge to -86 to +169 aC,
   but the loop at tt read 26.4% from the model, since the node fell 75 mV after the first pulse and the follower had
   not recovered by the next comparison. Replaced by the servoed followers.

Proportional pump: servoed source followers
   Each idle switch runs into a source follower whose gate a slow servo sets so that its source sits at the pump node.
   Servoed triode diodes, tried first, left the servo at its swing limits. A deck copy (vint 0.300 V) reads -79 to
   +63 aC over pcode 3 to 15 at every corner.

Proportional pump servos pinned from the held loop
   Pinned from the held loop (vbpump 0.58 V against 0.32 V settled), the servos started 66 and 83 mV off the pump node
   at slow. The proportional pump's nodes now come from the run's own operating point (commit 1066728).

Widest bandwidth under mismatch: three attempts (not met)
   1. Sizing for matching (commit 3cb8fff): 37.65 MHz, band 5 on its codes (3, 15), and 37.17 MHz on the servoed pump.
   2. Band 5 at (1, 11): 22.6 MHz, but band 2 (1, 5) becomes the widest at 23.05 MHz, seed 16 (mismatch bench, cells
      of commit 1066728). (1, 9) took the slow jitter to 3.51 ps.
   3. Band 2's codes: no pair over icode 1 to 3 and pcode 3 to 6 keeps the seeds under 20 MHz at tt and meets the slow
      phase-step rows (model, scratch grid). Calibrated codes are the mend.

Model static offset against the long loop runs (not mended)
   The 150-cycle runs at fast at a 2 ps step end near +0.48 ps (N = 8, band 0) and +0.59 ps (N = 12, band 1), where
   the model puts +2.89 and +3.02 ps (cells of commit 1066728), about 10 aC a comparison apart. The edge shape is
   not the cause: in the N = 8 run ref and div reach up and dn 23.92 and 23.89 ps after their mid-rail crossings.
   The loop's 2 ps step is most of it. Copies of that run from its final vint (30 cycles, scratch cells with the
   integral switch current recorded) carry a switch charge that jumps by up to 14 aC between cycles at 2 ps as the
   error moves 0.2 ps, and moves smoothly at 1 ps (-11.7 aC at -2.97 ps, -2.45 aC at 0, +1.67 aC at +0.66 ps),
   within about 3 aC of the deck's -5.1 aC at zero error. The transconductor's inputs draw 1.1 aC a comparison from
   vint, which the deck leaves out. ``make loop-long`` now runs at 1 ps and reads 0.90 and 1.33 ps at cycle 150
   (1.99 and 1.69 ps from the model), both still falling 0.01 to 0.02 ps a cycle. vbpump fell 1.5 mV over the
   30-cycle copies and still moved 0.04 mV a cycle, where the bias alone settles 0.49 mV down within 100 cycles, so
   the loop moves the pump reference further than the bias settle shows. Datasheet, "Longer loop runs".

Static charge at slow with doubled wire loads (not mended)
   ``make wires`` at 0947f16 read static_offset 6.46 ps at slow with 0.3 fF on every local net, against 4.32 ps at
   0.15 fF. Copies of the static charge deck (slow, 0.2 V, icode 1, scratch) with the load doubled on one group of
   nets at a time read 17.7 aC with none and 29.7 aC with all: +16.8 aC from the detector's flip-flop nets, +6.8 aC
   from its reset chain, none from its clock delays, -6.9 aC from its output stage, -5.1 aC from the integral pump's
   own nets and -1.3 aC from the deck's wires. These nets set the detector's edges into the steering pairs (up from
   qu through two stages, upb from qbu through a one-fin inverter); which edge moves the charge was not isolated.

gm_linearity with fast transistors, high passives and 125 °C (not mended)
   ``make crossings`` at 0947f16 read 30.56% against 30% (gmi 0.86 mA/V at the window bottom, 1.53 mA/V at the top),
   where d8d1fd9 read 23.39% before the transconductor's inputs were sized for matching. The corners themselves read
   at most 25.05% (fast, 125 °C). It stands in ``signoff/pending``.

Static charge under mismatch: the dump follower's offset on every unit drain
   The mismatch bench's static offset added only each seed's up/dn current difference to the nominal charge, and
   read 4.76 ps. The seeds' own static charge decks (tt, window centre, icode 1, cells of c0d41ba) read -724 to
   +510 aC, sigma 317 aC: the follower's offset (8-fin pair, 4-fin mirror, about 21 mV sigma) times the drains of
   all fifteen units and the switches on xu and xd, about 26 fF, moved onto vint at each comparison. The bench now
   runs every seed's own decks, and the pump was redrawn in the three attempts below.

Static charge under mismatch, attempt 1: a chopped dump follower (withdrawn)
   The follower's pair and mirror swapped roles on ref's falling edge through eight transmission gates and a toggle
   (scratch cells, static charge deck over eight comparisons, tt, window centre, icode 1). The pair means of seeds
   13, 6 and 5 fell from -724, 510 and 216 aC to -154, -50 and +20 aC, and the nominal went from -3.3 to -18 aC. The
   second stage's offset over the first stage's gain is not chopped and left dmp 2 to 7 mV off on average, and the
   chopped follower needs about six comparisons to settle in the deck, four times the deck's CPU over 16 seeds.

Static charge under mismatch, attempt 2: each bit steered on its own nodes
   Each code bit got its own xu and xd nodes and steering pair, with drivers gated by the code, so only the enabled
   units' drains reach vint. With the small follower the sigma fell to 51 aC (16 seeds, tt, centre, icode 1); with
   4-fin PMOS switches a unit and a 64-fin follower to 28.5 aC. A copy with dmp held at vint by an ideal source still
   read 24.4 aC: the detector's up and dn widths differed by 4.9 ps sigma. A disabled bit's node left floating
   charged to vdd and leaked through its off switch onto vint, +130 aC a comparison at slow.

Static charge under mismatch, attempt 3: a larger follower and detector
   The detector's devices got three times their fins (width difference 2.4 ps sigma), the follower's pair and
   mirror 192 fins at four times the current, and a disabled bit now holds its dump switches on. The seeds read
   |Q_nominal| + 3 sigma of 47.2, 54.3 and 64.7 aC at the window bottom, centre and top (tt, icode 1, scratch run of
   the cells of d1b52fd), against 66 aC. On the cells of this attempt before the drivers were scaled, the deck's
   shunt carried -7.7 and -17.5 aC at the bottom and top at tt (the same decks without it), since every node on
   vint, the internal nodes of the eight switches included, leaks to ground through it.

static_offset at fast after the per-bit steering: three attempts (not met)
   With the bit drivers the nominal charge at the window bottom moved with the corner, most at icode 2, where the
   sink units run near the edge of saturation (model bench, schematic). The drivers' skew was tried three ways:

   1. Both pairs break before make, as the single drivers were (cells of d1b52fd): static_offset 1.96 ps at tt,
      5.35 ps at fast (N = 12, band 1) and 5.67 ps at slow (N = 12, band 3), with the deck's 1 GOhm shunt. At
      10 GOhm the deck read +67 aC at slow, icode 2, 0.20 V (7.0 ps).
   2. The NMOS pair's slow edges turning it off, make before break (scratch cells, nominal decks): slow fell to
      +1 aC at icode 2, 0.20 V, but fast reached -75 aC there, and -44 to -36 aC at icode 1.
   3. The NMOS gates at one strength both ways (cells of e0c254c): 0.88 ps at tt, 4.34 ps at slow and 5.89 ps
      at fast, the one miss at N = 12, band 3, where icode 2 locks at 0.211 V and the deck reads -41 aC. A drive
      halfway between 1 and 3 read -51 aC there.

   The row stands in ``signoff/pending`` at 5.89 ps. The charge at icode 2 is not twice that at icode 1 (-41
   against -11.6 aC at 0.20 V, fast), which is not yet explained.

Static charge deck without the shunt after the per-bit steering
   With the reference drivers pinned at their start the deck solves without the shunt at tt, but not at fast
   (0.20 V, icode 1), nor with a 1e11 or 1e12 shunt (0.485 V, icode 2). At 1e10 it solves at every corner, both
   codes and the three window points, and the 1e9 shunt had drawn 7 to 16 aC a comparison from vint at tt (cells
   of d1b52fd), so the deck now runs at 1e10. The mismatch bench runs the nominal decks at tt without a shunt and
   prints the share that remains. The loop bench keeps its 1e9 shunt.
