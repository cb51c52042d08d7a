Design failures
===============

Each entry is a failure met while building Nasrel, with its cause and the fix that was kept.

Ring hold switches fought the starved inverters
   The first ICO held its taps with switches while the starving devices were still on, and no DC solution was found.
   The enable now grounds the NMOS starver gates, cut from ictl, and pulls the PMOS starver gates to vdd, so the hold
   switches set the start state without contention.

Phase buffer delay spread too large
   A 12/24-fin phase buffer gave a delay sigma of 0.44 ps at the slow corner, against 0.45 ps in the spacing
   budget with no margin. The buffer is now 16/32 fins (0.37 ps, one-device-at-a-time estimate).

Band DAC output moved with ictl
   A plain l=40n mirror with a drain switch changed its current by 27% as ictl went from 0.2 V to 0.5 V at slow. The
   drain switches now act as a cascode regulated by a two-stage amplifier, and the mirror gate comes from a local
   replica.

Band DAC base too high with the transconductor's standing current
   The transconductor adds about 0.3 mA at vint = vref, so a 0.50 mA base put the bottom of band 0 near 2.9 GHz at tt.
   The base branch was cut to 44 fins (0.22 mA), which puts band 0 at 1.87 GHz with vint at 0.20 V.

Behavioural tap and divider outputs into transistor gates
   The ideal B-source outputs of the behavioural ICO and divider drove transistor gates directly, and ngspice stopped
   with "timestep too small", so they now have 200 Ohm of source resistance. The mixed loop still failed to converge
   where the transistor PFD met the behavioural pumps, so the swap stopped after the phase buffers and the loop was
   closed with every cell at once (``benches/behavioural/swap.py``).

Divider dummy loads left the matrix singular
   Gate-only dummies with drain, source and body on one rail left BSIM-CMG's internal nodes singular. The dummy is
   now the same four devices wired as an inverter into a private node.

Operating point with the bias disabled
   With enable low at time zero, the bias was off and the operating point gave NaN on every node. The benches hold
   enable high and the ring starts from its operating point, which the ICO supports at every corner.

Operating point of the whole loop
   The DC solution of the whole PLL did not converge, because the TSPC counter's dynamic nodes and the Cp plates
   behind open switches have no DC path. The loop bench now solves the operating point with preset set and the
   counter's output held, then pins every node to it (the counter's own nodes low). ``uic`` gave wrong voltages on
   capacitors tied to vdd and was dropped.

Switched-capacitor pump reference at the operating point
   With the reference clock stopped the switched-capacitor pump reference has no DC path, and the operating point
   leaves it far from its running value. The loop bench runs the bias through its 32-cycle settle with ref running and
   starts the loop from where it ended.

Time step of 2 ps
   With a maximum step of 2 ps the bias deck stopped with "timestep too small" at a reference edge, so every
   transient took a 1 ps step until the cause was found (see "Cause of the time-step failures at 2 ps").

Operating point of the oscillator core at -40 C
   The ico bench's DC solution failed at some band and vint points at slow and fast, -40 C, even with the ring and
   ictl nodeset. A 1 GOhm shunt on every node (``rshunt``, under 1 nA at 0.7 V) lets it converge at every point.

PFD dynamic nodes at 125 C
   Leakage at 125 C moved a floating TSPC node by about 0.1 V in under a nanosecond. The PFD's dynamic nodes now
   have weak keepers clocked by a delayed ref or div, so they never fight an evaluation.

Integral pump steering switches
   With 12-fin steering switches, 2 ps of skew between up and upb moved 66 aC a cycle, about 13 ps of static phase
   offset. The switches are now 4 fins, and the idle current goes to a dump node held at vint by two followers.

Pump mirrors driven from vbpump directly
   The pump output mirrors driven straight from the bias diode ran 12% low, because their drains sat far from the
   diode's. Each pump now makes its gate from a local cascoded diode fed from vbpump.

Whole-transistor loop run past the sign-off time
   The first cut has about 660 devices in the loop and needed a 1 ps step, so the 48-cycle loop run at tt hit the
   bench's 60-minute limit in the sign-off run. The run was cut to the cycles that the loop needs (next two entries),
   and ``loop`` runs at every corner again.

Loop run started a whole cycle off
   With every counter node pinned low at t = 0, div started high and the detector took t = 0 as a divider edge, so dn
   stayed high for 3.1 ns and discharged vint, hidden behind a printed initial error of 132 ps. The counter now starts
   just after div fell with both detector flip-flops cleared, and the bench fails if div starts high.

First comparison 18 ps short of the set error
   The reference edge was placed 150 ps before the divider's first edge at the source, but the reference driver adds
   about 18 ps, so the detector saw 132 ps. The start run now ends with one reference edge after the divider's first
   edge, which gives the driver's delay under the loop's own load, and the loop run subtracts it.

Lock point from a three-point fit
   A quadratic through the window centre and ends of the chosen band left the ring about 400 ppm slow at the start of
   the loop run, hundreds of cycles of work for the integral path. Two 8 ns core runs 10 mV either side of the
   estimate now pin the lock vint by interpolation.

Time step of 2 ps in the loop run
   A loop run at a 2 ps maximum step stopped with "timestep too small" at the fifth reference edge (17.3 ns), so the
   loop run keeps the 1 ps step.

Model's first comparison late by the divider delay
   The model's first comparison was 215 ps at tt against the transistors' 150 ps, because it set the ring's divider
   crossing at the step and then added the divider delay, and its step response missed the transistors' by 43% of the
   step. The model now places the ring crossing the divider delay ahead, and the difference fell to 4.9 to 7.8% at the
   three corners (loop bench, sign-off run of commit 2759a3b).

Model parameters with silent defaults
   The parameter set gave the signal-path pole, the divider delay and the source defaults, so a file without them
   loaded without complaint. Every field is now required.

Bench figures with a malformed number
   The figure reader took ``1.2.3`` as a number and stopped with a Python traceback. The number pattern now accepts
   only well-formed numbers, so such a line reads as a missing figure and the bench fails with its own message.

Bandwidth of the low bands at one code
   With icode 5 and pcode 14 in every band, band 0 reached 27.7 MHz of bandwidth at tt in the model, because Kico is
   higher and the output frequency lower there. The pump codes are now stored per band and chosen with the model at
   tt.

Band overlap at slow, 125 C
   The fine range of a band is gmi times the vint window, while the band step is a PTAT plus CTAT current over one
   resistor, so at slow, 125 C (gmi 0.52 mA/V against 1.0 at tt) bands 0 and 1 left a gap (-15.4%). A gm servo (gm
   linearity 37 to 43%, twice the supply) and resistor feedback without cascodes (65 to 108%) were dropped. Resistor
   feedback around the input stage with cascoded inputs and loads and 120 fF of compensation was kept, and the ico
   bench gives an overlap of 34.5 to 51.5% at every corner and gm linearity within 18.6%.

Band search refused a band that reached the target
   The model bench's cold start at slow, N = 8, ended in search_fail, because 2.5 GHz lay between the counts of band 0
   (about 58) and band 1 (about 73), both more than 5 counts from 64. The sequencer now takes the nearer band whenever
   the counts of two adjacent bands lie either side of 64, and the logic bench case ``wide_band_step`` fails with the
   old rule.

Signal-path pole taken at one vint
   The kept transconductor's feedback bandwidth follows the input devices' gm, so at slow, 125 C the pole from vint to
   the ICO input moves from 0.28 GHz at the window bottom to 0.84 GHz at its centre, and the model took one value at
   the centre. The model bench now measures the pole at the five vint points of the tuning tables, and the model reads
   it at the loop's vint.

Lock point off by a millivolt
   The loop runs ended about 1 mV of vint above the lock point from the core runs at every corner, because the core
   runs' 1 GOhm shunt drew current through the bias filters and set vbp 0.18 mV below the settled bias that the loop
   starts from. A 1 TOhm or 100 GOhm shunt broke other operating points. The two refining runs of the lock point now
   start their bias from the same 32-cycle settle run as the loop.

Proportional gain taken at the window centre
   The model's phase-step response at slow then missed the transistors' by 22.5% of the step, because gmp moves with
   vint (0.337 mS at the slow lock point against 0.261 mS at the window centre where it was measured). The model bench
   now measures gmp at the five vint points and the model reads it at the loop's vint, which gave 12%.

Loop still settling in the measured cycles at slow
   The slow loop undershot to -14.4 ps and was still recovering over cycles 18 to 34, so the last 16 cycles read
   117 ppm (34-cycle run). A fit to the recovery (time constant 18 cycles) gave 68 ppm for the last 16 of 44 cycles,
   so the run is now 44 cycles long, and at slow it gave 8.7 ps and 47 ppm.

Bandwidth across the window
   With gmp read at the loop's vint the model gave 52 MHz of bandwidth at tt, and 72 MHz with 2.3 dB of peaking at
   fast, since gmp at the window ends is up to 3.0 times its smallest value. A centre trim on both sides of the
   transconductor's feedback was kept, with Npa and Npo widened to 20 and 80 fins after ``make crossings`` found the
   overlap at slow with low passives at -2.2%. With the codes of bands 3 to 5 chosen again the model bench gives 6.1
   to 16.0 MHz over the corners with peaking within 0.78 dB, so the sequencer needs no gain calibration.

A 2 ps step for the loop run
   A 2 ps step would halve the loop run's CPU time, but the closed-loop run at tt stopped at 17.3 ns with "timestep
   too small". The loop stayed at 1 ps until the cause was found (next entry). KLU cut a 4 ns piece of the deck from
   37.9 s to 33.9 s only.

Cause of the time-step failures at 2 ps
   The failures fell on rising corners of the reference source, with nothing in the circuit switching. With 15 ps
   edges and a 1585 ps flat the corners fell on whole 2 ps steps, and rounding left the last point about 8e-22 s short
   of the corner, too far to count as the breakpoint, so ngspice tried a step of that length and round-off broke
   Newton. The reference edges are now 16 ps in the loop bench and every block deck, and the bias settle and loop
   transient run at 2 ps, with offsets within 0.17 ps of a 1 ps run's over 16 cycles at tt. The lock point's refining
   runs must take the loop's own step, because at a fixed vint the ring runs 461 ppm slower at 2 ps than at 1 ps.

Core deck's operating point at slow, 125 C
   With wire loads on every net, the core deck's operating point failed at slow, 125 °C, band 0, vint 0.415 V
   ("trouble with node xbias.enable_b"). A nodeset of the bias cell's two control inverters (enable_b low, settle_b
   high) found it, and all 245 core decks of the failed sign-off run then converged.

Settling at the bottom of the range
   The loop bench at N = 8 (2.5 GHz, slow, band 0, icode 1 with pcode 3) read 20.65 ps and 181.7 ppm over the last 16
   of 44 cycles. With codes chosen for the narrowest bandwidth above 5 MHz, the proportional gain per cycle in band 0
   was about 0.1 and the integral path's slow doublet set the reading. The model bench now runs the 150 ps step at
   every lock point that the band search can choose, and the codes were chosen again for ``step_settling`` and
   ``step_frequency`` (``model/codes.py``). The same run then gave 9.53 ps and 25.4 ppm. The 8 MHz bandwidth aim is
   missed, because gmp at the window bottom is 2.3 times larger at fast than at slow.

Offset drift at N = 8, fast (not mended)
   The loop run at N = 8, fast, band 0 (``make loop-range``, commit 3bad69b) meets lock with 11.85 ps and 69.4 ppm,
   but its offset still drifts by about 0.2 ps a cycle at the end (-8.4 ps at cycle 28 to -11.8 ps at cycle 44), where
   the model levels off at -4.6 ps. vint rises about 7 uV a cycle although dn is the wider pulse, so about 34 aC a
   comparison reaches vint beyond the integral pump's nominal charge. The source was not found, and the integral
   pump's steering and dump follower at fast, -40 °C are the first place to look.

Misses at the crossings
   ``make crossings`` at commit c8b15b2 meets every row of both benches with slow transistors at -40 °C and fast
   transistors at 125 °C and 0.665 V. gm linearity at the passive crossings (45.4% and 31.1%) was mended by wider
   transconductor output devices, and the divider deck by its ramped start. The detector deck converged at slow,
   -40 °C with the deck unchanged, and the cause was not found. Two misses are not mended. With slow transistors and
   low passives the cold start at N = 8 ends in search_fail (band 0 reaches 2.46 GHz), and with fast transistors and
   high passives band 7 tops out at 4.75 GHz, so the cold start at N = 16 ends in search_fail as it should.

Divider deck with no operating point
   At fast, 125 °C, 0.665 V none of ngspice's homotopies solved the divider deck, since a divider of latches has no
   single operating point. The deck now starts from zero with its supplies ramped over 100 ps (uic), and ran at every
   corner and at both transistor crossings. The delay at tt moved from 64.6 to 64.8 ps.

Band DAC and bias under mismatch (not mended)
   In the spacing bench (commit 503aa79, all three corners) seeds 1, 2, 3, 4, 8, 9, 11, 14 and 15 miss 5 GHz even at
   the top of band 7, so the bench gives no phase_spacing figure. Their band DAC delivers 0 to 62% of its nominal
   current. With the DAC's offsets alone its drain regulation's two-fin input pair and one-fin level shifters can hold
   every output switch off (seed 8), and the bias alone moves the DAC current from 0.64 to 1.36 mA.

Bias outputs under mismatch (withdrawn)
   With the bias cell's offsets alone a copy of vbp had a current sigma of 25% and of vbn 29%. Widening every device
   that sets vbp and vbn 32 to 50 times at its own current density brought the sigmas to 2.9 to 6.0% for 3.6 mA more
   at tt. The core deck's operating point then failed at 2 of 264 points, so the deck set the bias nodes near their
   running voltages. The widened cell and the nodesets were withdrawn with the redrawn band DAC.

Band DAC noise in the jitter estimate (mended by the redrawn band DAC below)
   The first jitter estimate (model bench, slow, band 6) read 21.3 ps rms against 4 ps, 19.4 ps of it from the band
   DAC, whose output gates followed the replica and vbp above 10 MHz and whose drain regulation passed gate noise to
   the output. A design with filtered output gates and a 1 MHz regulation gave 2.91 ps at slow (sign-off run of
   commit cb58b41), but the transistor loop then missed lock at every corner (30.7 ps at tt), so both cells went back
   to their earlier drawing.

Kick size for the impulse sensitivity
   A doubled kick of 2 fC into ictl moved the phase 8% less than twice the single kick, and 0.25 fC into latchbottom4
   5% more at slow. ictl took 0.5 fC and the latch starvers' nodes 0.1 fC, later replaced by kicks sized from each
   node's capacitance ("Kick linearity at latchbottom4").

Phase spacing under mismatch: four attempts (met at tt and fast, not at slow)
   Spacing bench at tt, 16 seeds, each brought back to 5 GHz by band and vint. The design as first drawn
   (commit 503aa79) locked 7 seeds, the band DAC redrawn for noise 11, and the widened bias with a four times wider
   reference chain 13. The band DAC redrawn with saturated mirrors and no drain regulation (commit 013de20) brought
   all 16 seeds to 5 GHz at tt and fast (at most 1.72 and 1.73 ps), while at slow seed 4 reached only 4.94 GHz.

Band DAC start-up slower than the start-up wait (withdrawn design)
   In a scratch start-up deck at slow the drain regulation, cut to about 1 MHz for noise, slewed switch_gate at about
   0.25 V/us, so the DAC current was within 0.5% only about 1.5 us after enable, after the 256-cycle wait (820 ns).
   The redrawn band DAC was withdrawn, and the wait is back at 32 cycles.

Model bench lost at doubled wires by the jitter estimate
   In the first ``make wires`` run of the present cells (commit 94e3944) the kick linearity check failed at slow,
   0.3 fF, and the model bench exited before printing any figure. A failed estimate now leaves only the jitter rows
   without a figure, and the rerun at commit 02c2e81 gave every other model row at both loads.

Kick linearity at latchbottom4 with doubled wires
   At 0.3 fF the doubled 0.1 fC kick into latchbottom4 moved the phase 7.1% more than twice the single kick (model
   bench, slow, commit 02c2e81), against 2.9% at 0.15 fF, so the estimate is not given there. The cause and fix are in
   "Kick linearity at latchbottom4" below.

Band DAC redrawn with saturated mirrors (jitter met)
   The triode mirrors and their drain regulation were replaced by rvt mirrors under slvt cascodes that saturate at
   every corner, and an 80 uA replica feeds the output gates alone through a 330 kOhm, 6 pF filter. The model bench at
   slow gave 2.95 ps of jitter, and the ico bench met every row at tt, slow and fast. The DAC current is 0.49% low at
   the end of the 32-cycle wait (scratch start-up deck).

Loop start against the filtered band DAC gate
   With the redrawn band DAC the transistor loop at tt first read 21.1 ps and 69 ppm, because the loop took the DAC's
   nodes from the held loop's operating point and the filtered gate holds its start for microseconds. Left to the
   run's own operating point the error moved to 44.5 ps, since the core runs' 1 GOhm shunt drops about 0.3 mV across
   the filter resistor. The loop run now carries the same shunt and reads 10.4 ps at tt, 6.1 ps at slow and 10.3 ps at
   fast.

Spacing seeds with no DC solution
   With the redrawn band DAC, the core run of mismatch seed 5 at slow and seed 14 at fast stopped at the first time
   point. A nodeset of the DAC's gate line near vdd less 0.375 V, in the core deck and the loop deck, lets both
   solve.

Spacing seed with no DC solution at doubled wires (not mended)
   In the ``make wires`` run of commit 4b3dd55 the core run of seed 6 at tt, 0.3 fF stopped at the first time point,
   so the wire report has no spacing figure there. A later scratch core run of seed 6 solved at 5.08 GHz, and the
   spacing bench has not been rerun at 0.3 fF.

Kick linearity at latchbottom4
   With the redrawn band DAC the doubled kick at latchbottom4 read +4.6% at 0.15 fF (sign-off run of 4b3dd55) and
   +6.6% at 0.3 fF, against the 5% limit. Most of it came from the unkicked reference run, whose time points fall
   elsewhere, and the rest grows with the node's voltage step. Every node's kick now moves its node by 1% of vdd and
   is read against its own run with a kick of no charge at the same time. At commit af24e74 (model bench, slow) every
   doubled kick read within 1.97% at both loads, with jitter of 2.99 ps at 0.15 fF and 3.00 ps at 0.3 fF.

Integral pump switched from the detector's own outputs
   With up and upb (dn and dnb) taken straight from the detector, the steering pairs were gated by a three-stage path
   on one side and a one-fin inverter on the other. The static charge deck read 23.7 aC a comparison at icode 1 (tt,
   vint 0.325 V), 24 ps of static offset. Each switch of a pair now has its own inverter from the opposite detector
   output, so the two gates cross at the mean arrival.

Balanced steering drivers
   Equal inverters on the four steering gates left -13 aC a comparison at icode 1 (tt, vint 0.325 V). Making the
   PMOS pair's gates fall fast and the NMOS pair's rise fast gave -20 aC. The opposite skew, with a one-fin l=40n
   weak side, gave -1.8 aC and was kept.

Dummy switches on vint
   Half-size shorted switches on vint moved the charge at icode 1 by under 1 aC and at icode 15 by 8 aC the wrong way
   (tt, vint 0.325 V). A dummy with both terminals on vint gives back the charge it took, so it cannot cancel the net
   charge of a steering pair. The dummies were left out.

Static charge that follows the dump follower's offset (not mended)
   At tt and icode 1 the static charge moves from +10.4 aC at vint 0.20 V to -8.5 aC at 0.45 V, following dmp's offset
   from vint (5.1 mV above at 0.20 V, 2.5 mV below at 0.45 V). Smaller switches and longer follower devices changed it
   by under 1 mV. The model's static offset at N = 8, band 1 reads 7.7 ps against 5 ps. The followers need a smaller
   systematic offset across the window.

Two-stage dump follower (static offset not met)
   One two-stage follower replaced the single-stage followers (commit a0fb065) and holds dmp within 0.25 mV of vint
   across the window at every corner. static_offset then read 10.49 ps at tt, 7.13 ps at slow and 11.45 ps at fast,
   against 11.35, 15.73 and 9.99 ps at 28df100. Two parts remain. The 1 GOhm shunt draws about vint/1 GOhm from each
   node on vint, and at fast the dn switch passes about 11 aC more than the up switch during a comparison.

Dump node at the loop bench's start
   The loop run pinned the integral pump's nodes where the held loop's operating point left them, with vbpump at
   0.547 V against 0.344 V after the bias settle, so the dump follower started out of balance. The loop bench now
   leaves every integral pump node to the run's own operating point (commit cc5c095), and dmp starts within 0.02 mV of
   vint. At fast that run reads lock 6.67 ps and 2.05 ppm.

Static charge deck at a 10 ps maximum step
   At a 10 ps maximum step ngspice stopped with "timestep too small" at vbpump. The deck keeps the 2 ps step, which
   is within 0.2 ps of offset of a 1 ps run at every code.

Static charge deck at fast without a shunt
   The first static charge run at fast found no operating point. The deck now carries the same 1 GOhm shunt as the
   oscillator and block benches.

Static charge deck with a weaker shunt (not mended)
   Copies of the static charge deck at fast (pump cell of a0fb065) found no operating point with a 1e12 shunt, and
   with 1e11 failed at 0.200 V, icode 2, because nodes between devices that are off at -40 °C have almost no DC path
   but the shunt. At 1e12 the sign-off cells' decks (commit 92f85ba) solved at tt and slow and show the shunt is worth
   4 to 10 aC a period. The rest is a timing difference between the switches that grows with the code, and at fast a
   fixed charge of the steering pairs. The decks keep the 1e9 shunt, and the row stays unmet.

Band current under mismatch
   With a 4-fin vbp diode and a 16-fin copy the band DAC ran from 0.65 to 1.45 of its nominal current at tt, and
   seed 4 reached only 4.94 GHz at slow. The bias went back to its widened drawing and the DAC's reference chain was
   made 25 times wider. Every seed then reached 5 GHz at every corner, with band current sigmas of 2.75% at slow
   (commit 627ecf7), 3.86% at tt (commit e3d3c90) and 4.76% at fast (627ecf7 with the nodeset of e3d3c90), above the
   4% budget. A bias about 1.4 times wider again would meet it at fast, and was not tried for its power.

Operating point with the wide band DAC chain
   With the 25-times reference chain the core deck's operating point failed at fast with high passives, -40 °C, at 3
   of 16 points ("trouble with node xref.mid"). Nodesets of the bias cores, interface diodes, the chain and the
   starting reference driver, in the core and loop decks, let every failed point solve.

Band span at the passive crossings (mended by the wider steps and gmi below)
   Base, steps and gmi all scale with 1/R, so the two passive crossings move apart only if the span itself grows. At
   commits 627ecf7 and e3d3c90 the ico bench read band 7 up to 4.77 GHz at fast with high passives and band 0 down to
   2.519 GHz at slow with low passives, 125 °C, a ratio of 1.89 where a 3-sigma seed needs about 2.3. Larger steps
   alone lift band 7 by about 0.18 GHz before the narrowest overlap reaches 10%, and a lower base moves both ends.

Reference driver nodeset at slow (withdrawn)
   The reference driver's start nodeset (mid at vdd, ref low), added for fast with high passives at -40 °C, broke the
   operating point at slow in the sign-off run of 1a07928 ("trouble with node xbias.enable_b"), and with mid alone
   (428f398) two other slow points failed. It was removed, so all five slow decks solve and one core point of fast
   with high passives at -40 °C has no operating point again.

Band current under mismatch: wide chain withdrawn
   The wide band DAC reference chain and the widened bias brought every seed to 5 GHz, but their operating point
   failed in three sign-off runs on a clean clone (1a07928 and 428f398 at slow, dcdd45c at tt, "xbias.enable_b" and
   "xref.mid"), and no nodeset choice served every point. The band DAC, bias and benches went back to the drawing
   of 6f22e6a, and phase_spacing at slow is pending again.

Operating point of the wide chain: start run from ramped sources
   The wide chain and widened bias were brought back (drawing of 627ecf7) with a core deck that first runs with uic
   from ramped sources and seeds the operating point with its end voltages. With a 0.2 ns ramp the spacing bench met
   every seed at tt and slow (commit 6f67408), but at fast (7977660) six start runs went to NaN and four core runs
   found no operating point. A 2 ns ramp (1e4854c) fixed those start runs but lost two band 0 points at fast and one
   ico point with high passives. Not mended. The commits (67fcbfa to aeb46c2) were not merged, so the cells stay as
   drawn at 6f22e6a, and only the spacing bench's range ends and band current sigma came over.

Band span at the passive crossings: steps and gmi a quarter larger
   The ico bench (commit 0f66621) read 4.764 GHz at fast with high passives and 2.519 GHz at slow with low passives,
   125 °C, a ratio of 1.89 where a 3-sigma seed needs 2.3. Scaling steps and gmi by k with a lower base keeps the
   overlap and needs k of 1.21 or more for a 5.3 GHz top, and we took k = 1.25, with the band DAC's steps at 150, 300
   and 600 fins, its base at 112 fins and the transconductor's divider at 65 and 3.28 kOhm. The ico bench
   (commit 8edfef3) then gives 5.404 GHz and 2.320 GHz at those crossings (ratio 2.33) and an overlap of 14.8% or
   more. With the pump codes chosen again (commit ece0c6f) the model bench at commit 258cec0 gives 6.93 to 19.49 MHz
   and 2.81 ps of jitter at slow, and static_offset at fast rose to 25.73 ps.

Detector deck at slow, -40 °C
   The crossing run of commit 7add49c stopped in the model bench's detector deck with a singular matrix at
   ``xbias.ref_nand``. The detector deck was the one block deck without the 1 GOhm shunt, and with it a copy of the
   failing deck ran to its end. The shunt is now in the deck.

Spacing seeds at slow with the wider band span
   In the first spacing run at slow with the wider span (commit 7add49c) seed 4 found no operating point from the
   deck's nodesets, and seed 11 alternated between bands 3 and 4 near a gap. A failed operating point is now run once
   more without nodesets, and such a seed also tries the window end of each band on the target's side. The rerun
   at 2d9f58c read phase_spacing 1.705 ps at slow and mismatch_range_low 2.532 GHz (seed 13), which misses the 2.5 GHz
   row.

Spacing seed 15 at fast: no operating point from either start
   In the spacing run at fast of commit 2965741, seed 15 at the top of band 7 found no operating point with or without
   the nodesets, while copies solved with the ictl nodeset alone or with a 100 MOhm shunt. A deck that fails both
   starts now gets a third try with the ictl guess alone, and the shunt stays at 1 GOhm for the static charge deck.

Flow fault with the period in ns no longer caught
   In the sign-off run of commit 3ad51f7 the fault that types the reference period in ns (3.2 for 3200.0) was not
   caught, because timing repair buffered the logic until global routing stopped with congestion (GRT-0116) and
   signoff counted an error. A second fault types the period as 320.0. After the lock detector's change of
   commit e6e6b46 the first fault finishes the flow again (commit 06d2f6c, setup slack -1237.6 ps at slow) and fails
   flow_setup_slow, so its row left ``signoff/pending``.

Pump codes at the crossings (not mended)
   The pump codes of the wider band span were chosen at tt, slow and fast only. In ``make crossings`` at
   commit 3ad51f7 band 5 reached 54.1 MHz with fast transistors and high passives. At commit d8d1fd9 ``make
   crossings`` reads bandwidth_high 56.3 MHz, jitter 4.23 ps and step_frequency 165.7 ppm at the low-passive crossing.
   The mend is to choose the codes at the crossings too, or pump currents that follow the passives.

Loss of lock missed after a relock
   With the logic bench's tt parameters refreshed from a model bench run on the present cells (commit 3e4d0d4,
   ``tests/cases/model_tt.json``), three_separated_losses and two_close_losses failed. After a relock the difference
   sits on two neighbouring values, and three dropped edges took it from +1 to -2, inside the ±2 that the loss test
   allowed. Loss of lock is now declared at ±2 in ``rtl/lock_detector.sv``, and all 19 cases pass.

Band 0 bottom under mismatch: the transconductor's first-stage loads
   In the spacing bench at slow (commit 06d2f6c) the highest bottom of band 0 was 2.532 GHz (seed 13). The
   transconductor's sigma at the window bottom was 26.7%, led by the first stage's loads, and longer loads were not
   kept. The band DAC's base went from 0.14 to 0.10 mA, moving every band down, and the search's limit below band 0
   went from 21 to 24 counts. The spacing bench at commit 727be8c and in the release run of d8d1fd9 reads
   mismatch_range_low 2.346 GHz at slow, 2.412 GHz at fast and 2.361 GHz at tt.

Bandwidth at fast with the lower band DAC base
   The release run of commit 727be8c failed bandwidth_high at fast (band 2 21.39 MHz, band 4 20.38 MHz), since with
   the lower base every band serves a frequency lower in the vint window, where gmp is largest. The codes were chosen
   again with the model on that run's parameters, which gives 6.4 to 19.1 MHz and peaking of at most 1.09 dB.

Band DAC fault ended in an error with the lower base
   In the release run of commit 727be8c the fault that draws the band DAC's largest step with 60 fins for 600 was not
   caught, because the faulted band 4 runs near 1 GHz and its 2.1 ns core run saw one rising edge, so signoff counted
   an error. A core run with fewer than three rising edges is now run again at twice its length, up to two times, and
   the fault fails range_high_passives_high.

Loop start at slow with doubled wires
   In ``make wires`` at commit 3e4d0d4 the loop bench at slow, 0.3 fF stopped in its start run at 0.115 ns with
   "timestep too small", because the held operating point left the detector's output inverters between the rails. The
   start state now pins every detector net to the level that two cleared flip-flops give it, and the bench refuses a
   detector whose nets differ from the list (commit 56d6885). In ``make wires`` at that commit all six loop runs meet
   every loop row, and the slow run at 0.3 fF reads 6.87 ps, 8.6 ppm and 4.75%.

Loop gain under mismatch
   The mismatch bench at tt (commit 42484c9, cells of 306af28) missed every row over the 16 seeds, with bandwidth from
   2.38 to 55.3 MHz, peaking 7.33 dB and 76.8 ps after the phase step, from pump currents at 47 to 76% sigma and an
   integral up/dn difference at 34 to 61% sigma (reference chain and 2-fin code mirrors in weak inversion). After the
   sizing for matching (commit 3cb8fff) the pump currents read 2.6 to 3.3% sigma, the integral up/dn difference 2.1 to
   2.3% and gmp/gmi 3.3%, and the rows read 8.05 MHz, 0.69 dB, 13.96 ps and 4.97 ps (met). The widest bandwidth,
   37.65 MHz (seed 2), is band 5 on its stored codes, brought into the range at tt by a low band current; it stays
   pending until the codes are calibrated at the lock band. The bench took 93 CPU minutes (aim 40).

Pump reference from the flat current (replaced)
   sc_ref was the flat current of the bias core times Rx, through the vbp_raw diode and its 4-fin copy Npx. A pump
   deck at tt with the specification's mismatch on the bias core alone (cells of commit 306af28, 12 of the 16 seeds)
   put the integral current between 0.70 and 1.34 times nominal, so no sizing downstream could reach 5%. sc_ref is now
   a fixed share of vdd from a resistor divider with a 1 kOhm source, whose ratio carries no offset. The pump currents
   then follow vdd (±5% over the specification's supply).

Four-fin steering switches at 4 uA a code
   With the integral unit at 4 uA and the steering switches left at 4 fins, the pump deck with slow transistors,
   0.665 V and 125 C but nominal passives (cells of commit 1c3f07b) read 45.8 uA up at icode 15 at the window top and
   48.6 uA dn at its bottom, against 58.7 uA at the window centre with the wider switches. The switches and their
   drivers were doubled (commit 02c40eb), which keeps icode 15 within 5.3% of its centre value at both window ends
   there.

Preset on the scaled Ci (mended by a stiffer vref divider)
   With Ci at 16 pF, vint preset from 0.20 V at slow reached 1 mV of its final value after 249 ns, against about 45 ns
   before the scaling (scratch preset run, schematic, commit 02c40eb). The charge that Ci takes pulled vref down to
   0.235 V through its divider (about 2.5 kOhm with 4 pF). The vref divider is now a quarter of its former resistance
   (1.335 and 1.165 kOhm) with its enable switches at 64 fins. The same run then reads vint within 2.9 mV of its final
   value at 100 ns, the end of the 32-cycle start-up wait, and within 1 mV after 131 ns.

Integral up/dn difference at slow, icode 1
   At slow the nominal integral pump reads 4.139 uA up and 4.015 uA dn at icode 1 (3.0% apart), against 1.3% at
   icode 3 and 0.6% at tt (pump deck, schematic, commit 02c40eb). Both currents at icode 1 are above a third of
   icode 3's, which points at leakage of the disabled units at 125 C. Not yet confirmed with an icode 0 run.

Proportional gain under mismatch
   With the specification's mismatch (16 seeds, ``benches/transconductor.sp`` at tt, 25 °C, commit 306af28), gmp/gmi
   had a sigma of 19.7% at vint = 0.20 V, 8.9% at the window centre and 20.0% at vdd - 0.25 V, against a budget of 4%.
   The largest shares came from the 4-fin vbn sink, the 2-fin cascode bias diodes, the inputs and the trim pair, and
   then from the vbn current that set the trim tails. The sum side is now six times the reference side, the trim tails
   take their gate from vrefp and both cascode biases are a long 32-fin diode on a resistor. The same sweeps at
   commit ffbb457 give 3.75%, 2.50% and 3.48%.

Signal-path peaking with long inputs on both sides
   Inputs and their feedback copies at four times the fins and four times the length put about 57 fF on the feedback
   node, and the signal path (``benches/pole.sp``, tt, 25 °C, scratch netlist from 306af28) peaked by 7.3 dB at
   1.2 GHz. Four times the fins at the same length on both sides left the reference diode without current at the
   window ends. Only the sum side is scaled now, and at commit ffbb457 the path's response stays at or below its DC
   gain at the window ends and centre at every corner and both temperature ends.

Long cascodes cost gm linearity
   Cascodes four times longer and four times wider took the largest departure of gmi from its value at vref from 20%
   to 25% at tt, 25 °C (transconductor sweeps, schematic, scratch netlist from 306af28). The cascodes keep l=40n and
   are scaled in fins only.

Unit resistors sized with nominal passives
   The units' resistors were sized for an 80 mV drop with nominal passives, but the unit current follows cscale and
   the resistor rscale, so the slow corner (both 1.2) drops about 115 mV and the fast corner (both 0.8) about 51 mV.
   In the pump deck at slow with its passives (schematic, commit 02c40eb) the sinks at vint 0.20 V lose 3.0 to 5.6%
   against the window centre, while the sources stay within 2.7% at 0.415 V. A smaller drop would buy headroom at the
   cost of matching and has not been tried.

Static charge deck against the long loop run at N = 12, band 1, fast
   On the cells of 306af28 the model bench put N = 12, band 1 at fast at 22.7 ps of static offset from the deck's
   -19.9 aC, while ``make loop-long`` (commit 67496f0, 150 cycles at a 2 ps step) read 4.90 ps with two bursts of
   1.3 ps. The 2 ps step is the cause. A 1 ps copy of the loop run holds -12.0 to -13.5 aC a comparison and rises
   smoothly where the 2 ps run bursts, and the 1 ps deck plus the loop's shunt leak reads -13.5 aC, within 1.5 aC of
   it. The deck now runs at a 1 ps step. Its charge is not linear within a few ps of zero error, and this is not yet
   in the model.

Static charge deck without the shunt
   Copies of the deck without ``.option rshunt`` (cells of 306af28, schematic, icode 1) solved at tt, where the shunt
   is worth 4 to 9 aC, but not at fast, 0.200 V ("trouble with node xref.mid"). The model bench with the deck
   without it, its reference drivers started pinned (commit ddd050e, schematic), moves the charge by +4.3 to +4.5 aC a
   comparison (slow: +20.7 against +16.3 aC at 0.200 V, icode 1; fast: -10.4 against -14.8 aC there), but found no
   operating point at fast, 0.200 V, icode 2 ("xref.mid" again), and at slow, 0.3065 V, icode 3 the charge still
   moved 0.6 aC between the read comparisons. With every shunted charge moved by +4.4 aC, the model's static offset
   reads 4.67 ps at slow, 1.28 ps at tt and 2.71 ps at fast, against 4.22, 2.33 and 3.98 ps with the shunt
   (parameters of the model bench at commit d47582b, band table of commit ddd050e). The deck keeps the shunt, which
   the loop bench carries as well.

Loop operating point without the shunt
   A copy of the loop bench's operating-point deck at fast (N = 12, band 1, commit d47582b, reference driver pinned)
   found no operating point without the 1 GOhm shunt: gmin and source stepping both failed. The loop bench keeps the
   shunt, so its long runs carry the shunt's charge that the static charge deck no longer does, and they are set
   against the model with the deck's charge run with the shunt as well.

Loop start at slow: the reference driver
   On the scaled integral path the loop bench at slow stopped at 80 fs ("trouble with node xref.mid"): left free
   beside the pinned loop, the operating point came out of gmin stepping with the reference driver's mid at 0.05 V,
   ref high and megaamperes in its supply. The source is low at t = 0, so the driver now starts with mid at vdd and
   ref low (commit 7206fa8), and the start runs pass at slow, tt and fast.

Proportional pump static charge after the unit-element rework
   The loop bench at tt and fast (commit c6c8bb0, N = 16, band 4, schematic) reads 29.5 and 29.9 ps and 152 and
   112 ppm, against 3.65 ps and 40 ppm at d8d1fd9. After the 150 ps step the offset runs past zero to about -29 ps and
   is still moving at cycle 44, where the model puts -4 ps. Held vprop sits about 3 mV above vrefp at zero error,
   and a copy of the static charge deck at tt reading i(Vpump) (pcode 8, vint 0.3316 V) gives +0.96 fC a comparison
   from the proportional pump, against -3.6 aC from the integral pump. The idle steering diodes sit near vrefp only at
   50 uA, and xu and xd now carry the drains of 15 units of 125 fins, so their steps at each switching reach the pump
   node. The bench's lock vint assumes vprop at vrefp, so the loop starts off lock, and the integral path absorbs it
   at about 8 uV of vint a cycle. At N = 8, band 0, fast (pcode 3) the 150-cycle run undershoots to -84.8 ps and
   swings back to +19.3 ps (``make loop-long`` deck, commit d47582b). Mended by the servoed source followers below.

Long loop runs past the bench's time-out
   ``make loop-long`` at commit d47582b, run beside seven other runs on 8 cores, reached the loop bench's 120 minutes
   at 81 minutes of CPU, and the time-out stopped both 150-cycle runs before they wrote their tables. Their decks
   were then run on their own with ngspice from the same folders, and the 150-cycle run at slow was left to end
   after its sign-off command had been stopped.

Band 4 step frequency at slow on the scaled path
   With band 4 at codes (1, 7), the model bench at slow (commit d47582b, schematic) read 138.7 ppm after the phase
   step at N = 16, vint 0.4145 V at the window top, where band 4's bandwidth is 5.99 MHz. Band 4 now takes (1, 8):
   86 ppm there and 18.6 MHz at its widest at fast, from the same run's parameters (commit ddd050e).

Bias settle of mismatch seed 4
   The mismatch bench at tt (commit c6c8bb0) stopped in seed 4's bias settle with no operating point ("trouble with
   node xref.mid") after gmin and source stepping. The bias settle deck now starts the reference driver with mid at
   its supply and ref low, as the loop bench does, and all 16 seeds ran (commit 3cb8fff).

Proportional pump: one follower on a shared dump node (withdrawn)
   Both idle switches on one node held by a copy of the integral pump's dump follower cut the fixed charge to -86 to
   +169 aC, but the loop bench at tt (scratch cells) read 26.4% from the model: after the 210 ps first pulse the node
   fell 75 mV and the 20 mV/ns follower had not recovered by the next comparison. Replaced by the servoed followers.

Proportional pump: servoed source followers
   Each idle switch runs into a source follower whose gate a slow servo sets so that its source sits at the pump
   node. Diodes with servoed triode sources, tried first, left the servo at its swing limits at pcode 3 and 15. The
   static charge deck copy (scratch, vint 0.300 V) reads -79 to +63 aC over pcode 3 to 15 at every corner.

Proportional pump servos pinned from the held loop
   Pinned from the held loop, whose vbpump is 0.58 V against 0.32 V settled, the servos started du and dd 66 and
   83 mV off the pump node at slow and slewed back over 40 comparisons (scratch run). The loop bench now leaves the
   proportional pump's nodes to the run's own operating point, as it does the integral pump's (commit 1066728).

Widest bandwidth under mismatch: three attempts (not met)
   1. Sizing for matching (commit 3cb8fff): 37.65 MHz, band 5 on its codes (3, 15), which a low band current brings
      into the range at tt (37.17 MHz on the servoed pump, whose added devices redraw the later cells' offsets).
   2. Band 5's codes: (1, 11) holds it to 22.6 MHz over the seeds, and band 2 (1, 5) becomes the widest: 23.05 MHz,
      seed 16 (mismatch bench, cells of commit 1066728). (1, 9) took the jitter at slow to 3.51 ps for nothing.
   3. Band 2's codes: over icode 1 to 3 and pcode 3 to 6 no pair keeps the seeds at tt under 20 MHz and meets the
      phase-step rows at slow (model, scratch grid). Stored per-band codes cannot; the calibrated codes are the mend.

Model static offset against the long loop runs (not mended)
   The 150-cycle loop runs at fast settle near +0.48 ps (N = 8, band 0) and +0.59 ps (N = 12, band 1), where the
   model puts +2.89 and +3.02 ps (cells of commit 1066728): about 10 aC a comparison apart. A 2 ps-step copy of the
   deck moves the charge the wrong way; the edge shape of div against ref (4.9 against 2.5 ps, 20 to 80%) is an
   untested candidate. Datasheet, "Longer loop runs".