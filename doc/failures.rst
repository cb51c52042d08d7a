Design failures
===============

Each entry is a failure met while building Nasrel, with its cause and the fix that was kept.

Ring hold switches fought the starved inverters
   The first ICO held its taps with switches while the starving devices were still on, and no DC solution was
   found. The enable now cuts the NMOS starver gates from ictl and grounds them, and pulls the PMOS starver gates to
   vdd, so the hold switches set the start state without contention.

Phase buffer delay spread too large
   A 12/24-fin phase buffer gave a delay sigma of 0.44 ps at the slow corner, against 0.45 ps in the spacing
   budget with no margin. The buffer is now 16/32 fins (0.37 ps, one-device-at-a-time estimate).

Band DAC output moved with ictl
   A plain l=40n mirror with a drain switch changed its current by 27% as ictl went from 0.2 V to 0.5 V at the slow
   corner. The drain switches now act as a cascode regulated by a two-stage amplifier, and the mirror gate comes
   from a local replica.

Band DAC base too high with the transconductor's standing current
   The transconductor adds about 0.3 mA at vint = vref, so a 0.50 mA base put the bottom of band 0 near 2.9 GHz at
   tt. The base branch was cut to 44 fins (0.22 mA), which puts band 0 at 1.87 GHz with vint at 0.20 V.

Behavioural tap and divider outputs into transistor gates
   When the behavioural loop got its first transistor cells, the ideal B-source outputs of the behavioural ICO and
   divider drove transistor gates directly and ngspice stopped with "timestep too small". The behavioural outputs
   now have 200 Ohm of source resistance. The mixed loop still failed to converge at the step where the transistor
   PFD met the behavioural pumps and switches, so the block-by-block swap stopped after the phase buffers and the
   transistor loop was closed with every cell at once (``benches/behavioural/swap.py`` keeps the sequence).

Divider dummy loads left the matrix singular
   Gate-only dummies with drain, source and body on one rail left BSIM-CMG's internal nodes singular. The dummy is
   now the same four devices wired as an inverter into a private node.

Operating point with the bias disabled
   With enable low at time zero, the bias was off and the operating point gave NaN on every node. The benches hold
   enable high and the ring starts from its operating point, which the ICO supports at every corner.

Operating point of the whole loop
   The DC solution of the whole PLL did not converge, because the TSPC counter's dynamic nodes and the Cp plates
   behind open switches have no DC path. The loop bench now solves the operating point with preset set and the
   counter's output held, then pins every node to it (the counter's own nodes low) for the transient's operating
   point. A first try with ``uic`` gave wrong voltages on capacitors tied to vdd and was dropped.

Switched-capacitor pump reference at the operating point
   The pump reference is a switched capacitor, so with the reference clock stopped it has no DC path and the
   operating point leaves it far from its running value. The loop bench runs the bias through its 32-cycle settle
   with ref running and starts the loop from where it ended.

Time step of 2 ps
   With a maximum step of 2 ps the bias deck stopped with "timestep too small" at a reference edge, with or without a
   series resistor at the reference source, so every transient took a 1 ps step until the cause was found (see
   "Cause of the time-step failures at 2 ps").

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
   The first cut has about 660 devices in the loop (the sample-reset cell alone has 114, each pump 65 to 77), twice
   the plan's estimate, and every transient needs a 1 ps step. The 48-cycle loop run at tt was stopped by the bench's
   60-minute limit in the sign-off run. The run was then cut to the cycles that the loop needs (see the next two
   entries), and the bench runs at every corner as ``loop`` again.

Loop run started a whole cycle off
   The loop bench pinned every counter node low at t = 0, which leaves the phase toggle low and div high. The
   detector took t = 0 as a divider edge, so dn rose at 26 ps and stayed high for 3.1 ns, nearly the whole integral
   current discharged vint, and the printed initial error of 132 ps hid it. The counter now starts in the state
   just after div fell (the y bit low, its clock to the phase toggle high, the toggle output high), both detector
   flip-flops start cleared, and the bench fails if div starts high. The first up and dn pulse widths are printed,
   so a wrong start shows in the table.

First comparison 18 ps short of the set error
   The reference edge was placed 150 ps before the divider's first edge at the source, but the reference driver adds
   about 18 ps, so the detector saw 132 ps. The start run now ends with one reference edge after the divider's
   first edge, which gives the driver's delay under the loop's own load, and the loop run subtracts it.

Lock point from a three-point fit
   The lock vint came from a quadratic through the window centre and ends of the chosen band, which left the ring
   about 400 ppm slow at the start of the loop run (counted from the ring edges before the first comparison). The
   integral path would take hundreds of cycles to remove that. Two 8 ns core runs 10 mV either side of the estimate
   now pin the lock vint by interpolation.

Time step of 2 ps in the loop run
   A loop run at a 2 ps maximum step stopped with "timestep too small" at the fifth reference edge (17.3 ns), as the
   bias deck had before, so the loop run keeps the 1 ps step.

Model's first comparison late by the divider delay
   The first comparison of the model was 215 ps at tt against the transistors' 150 ps, because the model set the
   ring's divider crossing at the step and then added the divider's delay (65 ps). Its step response then missed
   the transistors' by 43% of the step. The model now places the ring crossing the divider delay ahead, so the
   first comparison is the set step, and the difference fell to 4.9 to 7.8% at the three corners (loop bench in the
   sign-off run of commit 2759a3b).

Model parameters with silent defaults
   The parameter set gave the signal-path pole, the divider delay and the source defaults, so a file without them
   loaded without complaint. Every field is now required.

Bench figures with a malformed number
   The figure reader took ``1.2.3`` as a number and stopped with a Python traceback. The number pattern now accepts
   only well-formed numbers, so such a line reads as a missing figure and the bench fails with its own message.

Bandwidth of the low bands at one code
   With icode 5 and pcode 14 in every band, band 0 reached 27.7 MHz of bandwidth at tt in the model, because Kico is
   higher and the
   output frequency lower there. The pump codes are now stored per band and chosen with the model at tt.

Band overlap at slow, 125 C
   The fine range of a band is gmi times the vint window, while the band step is a PTAT plus CTAT current over one
   resistor, so at slow, 125 C (gmi 0.52 mA/V against 1.0 at tt) bands 0 and 1 leave a gap (-15.4%). Three ways of
   making gmi follow the band reference were tried on copies of the transconductor with the ico bench:

   * A gm servo with replicas at the window ends and a steering pair after the fold. The share it had to steer ran
     from 0.18 to 0.85 over the corners, a moderate-inversion pair then splits its current unevenly across the
     window, and gm linearity reached 37 to 43%. The transconductor's supply also doubled. Dropped.
   * Resistor feedback around the input stage (the vref replicas moved to a feedback node that the loop holds at
     vint, with a divider that follows rscale). Without cascodes the input and feedback devices sat at drain voltages
     up to 0.1 V apart and gm linearity was 65 to 108% at 125 C. Dropped.
   * The same feedback with cascoded inputs and loads and 120 fF of compensation. This one was kept: the ico bench
     gives an overlap of 34.5 to 51.5% at every corner and temperature end, gm linearity within 18.6%, and Kvco at
     5 GHz within 2.60 to 4.06 GHz/V (1.54 to 5.26 before). The cell no longer takes vref, since the divider sets
     its zero.

Band search refused a band that reached the target
   With the kept transconductor the model bench's cold start at slow, N = 8, ended in search_fail. 2.5 GHz lay
   between the counts of band 0 (about 58) and band 1 (about 73) with vint preset at the window centre, and both
   were more than 5 counts from 64, although both bands reach 2.5 GHz. The sequencer now takes the nearer band
   whenever the counts of the two adjacent bands lie either side of 64, and keeps the 5-count limit only for a
   target below band 0 or above band 7. The logic bench case ``wide_band_step`` puts the target midway between the
   centres of bands 0 and 1 (7.6 counts from the nearer) and fails with the old rule.

Signal-path pole taken at one vint
   The kept transconductor sets its gain with a feedback loop whose bandwidth follows the input devices' gm, so the
   pole from vint to the ICO input moves from 0.28 GHz at the bottom of the window to 0.84 GHz at its centre at
   slow, 125 C (AC runs of the model bench's pole deck at 0.20, 0.254, 0.3075 and 0.40 V). The model took one
   value at the window centre. The model bench now measures the pole at the five vint points of the tuning tables,
   and the model reads it at the loop's vint.

Lock point off by a millivolt
   The loop runs with the new transconductor ended about 1 mV of vint above the lock point found from the core runs
   at every corner, a start error of about 0.1% that the integral path was still removing in the measured cycles.
   The core runs carry a 1 GOhm shunt on every node so that their operating point converges at fast, -40 C, and its
   current through the bias filters set vbp 0.18 mV below the settled bias that the loop starts from. With a
   1 TOhm shunt the operating point of one core deck at tt failed, and with 100 GOhm the ico bench failed at fast,
   -40 C (band 2 at vint 0.2 V). The two
   refining runs of the lock point now start their bias from the same 32-cycle settle run that the loop starts
   from.

Proportional gain taken at the window centre
   With the lock point corrected, the model's phase-step response at slow missed the transistors' by 22.5% of the
   step. The transconductor's feedback divides the proportional input's gm by the integral input devices' gm, and
   that moves with vint: gmp was 0.337 mS at vint 0.254 V (the slow lock point) against 0.261 mS at the window
   centre where the model bench measured it. The model bench now measures gmp at the five vint points of the
   tuning tables and the model reads it at the loop's vint; with that table the same comparison gave 12%. In the
   hold periods of the first twelve cycles the model's ring frequency, from the transistors' own vint and held
   vprop, is within 0.06% of the transistors'.

Loop still settling in the measured cycles at slow
   Started at the corrected lock point, the slow loop undershot to -14.4 ps and was still recovering over cycles 18
   to 34, so the mean frequency over the last 16 cycles was 117 ppm off (loop bench with 34 cycles). Two things
   start it off lock by a few hundred ppm that the integral path must remove: the ring runs 0.4% fast for its first
   nanosecond, and the held vprop carries about 2 mV of charge from the pump and swap switches at every comparison
   beside the charge of the phase error. A fit to the recovery (time constant 18 cycles) gave 68 ppm for the last
   16 of 44 cycles, so the run is now 44 cycles long (28 to settle). The 44-cycle run at slow gave 8.7 ps and
   47 ppm.

Bandwidth across the window
   Once the model read gmp at the loop's vint, it gave 52 MHz of bandwidth at tt (model bench) and, built from the
   other corners' block benches, 72 MHz and 2.3 dB of peaking at fast with the stored codes. gmp is the proportional input's gm over the integral input devices' gm, and the
   complementary integral inputs have their largest gm at the window centre, so gmp at the window ends is 2.2 (tt),
   1.8 (slow) and 3.0 (fast) times its smallest value, and the bandwidth of a band at the end of its reach follows.
   The attempts:

   * One pair of codes for every band (model at tt, transconductor before the feedback divider): 38.3 MHz at fast,
     from the spread of Kico times gm over the corners.
   * Codes for bands 0 to 4 chosen with the model at all three corners for peaking under 1.2 dB and the narrowest
     bandwidth above 5 MHz, with bands 5 and 6 kept for the loop runs: peaking 1.23 dB, bandwidth 5.2 to 65.1 MHz
     (model bench, band 5 at the bottom of its reach at fast). No codes for band 5 bring it under 26 MHz.
   * A centre trim on both sides of the transconductor's feedback: a differential pair against vrefp on vint and
     one on the feedback node, which takes gm away near the window centre only, with 2-fin proportional inputs. This
     one was kept. In DC sweeps of the model bench's transconductor deck at each corner (27 and 125 °C), a 48-fin
     pair on a 12-fin tail held gmp within 1.24 (tt), 1.34 (slow) and 1.65 (fast) times across the window, and 40
     fins on 20 within 1.09, 1.20 and 1.40. The trim also lowers the first stage's gain, so feedback lags vint by more
     toward the window top: with 40 on 20 the ico bench gave gm linearity 26.2% at fast, 125 °C (18.6% before) and
     band overlap 22.8% at slow, 125 °C (34.5% before). 32 fins on 16 gave 20.6% and 25.8% in the ico bench, but
     `make crossings` then found the overlap at slow with low passives, 125 °C, at -2.2% (17.2% before the trim)
     and gm linearity there at 39.3%: the larger feedback current at low resistance pulled sum below the NMOS
     cascodes at the window top through the 15-fin Npa. With Npa and Npo widened to 20 and 80 fins, gmp stays
     within 1.25 (tt), 1.06 (slow, 125 °C) and 1.62 (fast, -40 °C) times, the ico bench gives gm linearity within
     26.9% (fast, 125 °C) and overlap of 29.2% or more, and that crossing gives 13.0% and 23.3%. With the codes of
     bands 3 to 5 chosen again (icode 1 with pcode 6, 2 with 7, and 2 with 9), the model bench gives 7.5 to
     10.8 MHz at tt, 6.1 to 10.5 MHz at slow and 7.9 to 16.0 MHz at fast, with peaking within 0.78 dB. Stored
     per-band codes hold ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at every corner, so the sequencer
     has no gain calibration.

A 2 ps step for the loop run
   A 2 ps step would halve the loop run's CPU time, so the loop bench at tt was run with the closed-loop transient
   at 2 ps (the start run kept at 1 ps, since at 2 ps it stopped at its own end, 6 ns, with "timestep too small").
   The closed-loop run stopped at 17.3 ns with "timestep too small", and the loop stayed at 1 ps until the cause was
   found (next entry). KLU in place of the default solver cut a 4 ns piece of the same deck from 37.9 s to 33.9 s,
   too little to change the budget.

Cause of the time-step failures at 2 ps
   Nothing in the circuit switched at the failures. The bias deck stopped at 16.8 ns ("trouble with node
   vsettle#branch") and a loop deck rebuilt by hand at 17.3204 ns ("vpcode3#branch"), both rising corners of the
   reference source, with every bias node flat to 2 uV. The named branches are only the quietest sources. After each
   source corner ngspice raises its step over 1.5 steps and then takes whole maximum steps. With 15 ps edges and a
   1585 ps flat the corners fell on whole 2 ps steps, and rounding of the summed time left the last point about
   8e-22 s short of the corner, too far to count as the breakpoint and too near to drop. ngspice then tried a step
   of that length, in which every capacitor's conductance is 1e5 S or more, so round-off alone broke Newton and the
   step was cut to its minimum. At 1 ps the same gaps are odd half steps, so the breakpoint cuts the last step and
   it lands on the corner. gear, rshunt, gmin and xmu changed nothing, and cshunt passed only by converging the
   tiny step. The reference edges are now 16 ps in the loop bench and in every block deck with a reference source,
   so every gap is a whole number of ps and the step before each corner is a true cut step. The bias settle and the
   loop transient now run at 2 ps. Over 16 cycles at tt the 2 ps loop run's offsets stayed within 0.17 ps of a
   1 ps run's, and the ph0 period over the last 8 cycles within 6 ppm, for 0.55 of the CPU time. This holds only
   because the lock point's refining runs take the loop's own step: at a fixed vint the ring runs 461 ppm slower at
   2 ps than at 1 ps (band 5, tt), so a lock point refined at 1 ps put the 2 ps loop 450 ppm off.

Core deck's operating point at slow, 125 C
   Once the core deck became a plain deck, with wire loads on every net it names, its operating point failed at
   slow, 125 °C, band 0 at the window top (vint 0.415 V) in the ico, model and loop benches, with "trouble with
   node xbias.enable_b" after gmin and source stepping. The capacitors are open at DC, so they changed only the
   order of the matrix, and the solution was already marginal there. A nodeset of the bias cell's two control
   inverters (enable_b low, settle_b high) found it, and at every one of the 245 core decks of the failed sign-off
   run and the N = 8 loop runs the operating point then converged (30 ps runs of each deck).

Settling at the bottom of the range
   The loop bench at N = 8 (2.5 GHz, slow, band 0, icode 1 with pcode 3) missed lock: the first up pulse moved the
   held vprop by 9.2 mV against 42.6 mV at N = 16, the error crossed zero at cycle 22, and over the last 16 of 44
   cycles it read 20.65 ps and 181.7 ppm. The codes had been chosen for the narrowest bandwidth above 5 MHz, so in
   band 0 at the bottom of the range the proportional gain per cycle was about 0.1 and the integral path's slow
   doublet set what the measured cycles read. The model bench now runs the loop bench's 150 ps step at every lock
   point that the band search can choose (each N with each band that reaches N times fref) and prints
   ``step_settling`` and ``step_frequency``. The codes were chosen again for those rows at all three corners
   (``model/codes.py``), which widened the narrowest bands, and the same run at N = 8, slow then gave 9.53 ps and
   25.4 ppm (1 ps step, before the block decks changed). The bandwidth aim of 8 MHz at the narrowest is missed:
   the transconductor's gmp is 2.3 times larger at fast than at slow at the bottom of the window, so one pair of
   codes moves a band's bandwidth by about 2.4 times over its reach and the corners, and band 2 reaches 6.8 MHz at
   slow with 16.0 MHz at fast. A 36- or 40-cycle loop run was considered and kept out: the model's rows over its
   last 16 cycles gave 330 and 184 ppm at slow.

Offset drift at N = 8, fast (not mended)
   The loop run at N = 8, fast, band 0 (``make loop-range`` command, commit 3bad69b) meets lock with 11.85 ps and
   69.4 ppm, but its offset still drifts by about 0.2 ps a cycle at the end, from -8.4 ps at cycle 28 to -11.8 ps at
   cycle 44. Over those cycles vint rises about 7 uV a cycle although dn is the wider pulse (55 ps against 43 ps),
   so about 34 aC a comparison reaches vint beyond the integral pump's nominal charge (icode 1, 0.85 uA, on
   3.2 pF). The loop then settles towards a static offset that a longer run would show larger, while the model,
   which has no such charge, levels off at -4.6 ps. The source was not found; the integral pump's steering and dump
   follower at fast, -40 °C are the first place to look.

Misses at the crossings
   `make crossings` runs the ico and model benches at the four crossings of the specification's ranges
   (``doc/crossings.rst``, made from commit c8b15b2). Slow transistors at -40 °C and fast transistors at 125 °C and
   0.665 V meet every row of both benches. Since the first run of the target, gm linearity at the passive crossings
   (45.4% and 31.1% then) was mended by the wider output devices of the transconductor (23.3% and 23.7%), and the
   divider deck at fast, 125 °C, 0.665 V by its start from ramped supplies. The detector deck, which did not converge
   at slow, -40 °C in the first run, converged in this one with the deck unchanged; the cause was not found, so it
   may come back. Not mended:

   * Slow transistors with low passives: the model's cold start at N = 8 ends in search_fail. Band 0 reaches
     2.46 GHz at 125 °C there, but its count with vint preset at the centre lies more than 5 from 64, and below
     band 0 the search has no lower neighbour to bracket the target with. The model bench stops at the failed cold
     start, so its peaking and bandwidth are not printed there.
   * Fast transistors with high passives: band 7 tops out at 4.75 GHz (range_high), so no band reaches 5 GHz and the
     cold start at N = 16 ends in search_fail, as it should; the model bench's other rows are not printed.

Divider deck with no operating point
   The model bench's divider deck solved an operating point with the 1 GOhm shunt before its transient. At fast,
   125 °C, 0.665 V none of ngspice's homotopies converged ("timestep too small" at the phase buffer), since a
   divider of latches has no single operating point. The deck now starts from zero with its supplies ramped over
   100 ps (uic), and the first two outputs are still left to settle. The delay at tt moved from 64.6 to 64.8 ps,
   and the deck ran at every corner and at both transistor crossings.

Band DAC and bias under mismatch (not mended)
   The spacing bench (commit 503aa79, schematic, all three corners) puts a threshold offset on every device and then
   brings each seed back to 5 GHz by band and vint. Seeds 1, 2, 3, 4, 8, 9, 11, 14 and 15 miss 5 GHz at every
   corner even at the top of band 7 (1.8 to 4.9 GHz there), so the bench gives no phase_spacing figure. At the
   nominal lock point their band DAC delivers 0 to 62% of its nominal current, against 67 to 172% for the seven
   seeds that lock. Runs of the core deck at tt with the offsets of one cell only separate the causes:

   * Band DAC alone: seeds 3, 8, 11 and 15 give under 0.07 mA of 0.99 mA, and seeds 1 and 14 about 0.2 mA. In
     seed 8 switch_gate sits at vdd and every output switch is off. With base_drain at vdd, shift is still only
     15 mV above mirror_gate, which the offset of the amplifier's two-fin input pair and of the one-fin level
     shifters (Nnshift, Nnshift2) can outweigh, and the regulation then holds the switches off.
   * Bias alone: vbp runs from 0.19 to 0.27 V and the DAC current from 0.64 to 1.36 mA.
   * Transconductor alone: its current at the lock vint runs from 0.12 to 0.30 mA against 0.24 mA.

   The seven seeds that reach 5 GHz read at most 2.25 ps of spacing error, so the ring and buffers themselves sit
   well inside the 5 ps row. The diagnostic runs of one cell's offsets are not part of any bench. With the
   bias's offsets alone, seed 7's operating point did not converge (node xref.mid), although the run with every
   offset did.

Bias outputs under mismatch (withdrawn)
   With the offsets of the bias cell alone (seeds 1 to 16 at tt), a 4-fin rvt copy of vbp carried a current with a
   sigma of 25% and a copy of vbn 29%. One-device offset runs showed that every branch contributed, the summing
   mirror (Nns3, Nns4) and the vbp diode most, then the 4-fin mirror diodes of both cores and the vbn diode. Every
   device that sets vbp and vbn was then widened at its own current density, 50 times in both cores and in the
   vbp diode stack, 40 times in the summing diode and 32 times in the vbn branch, with R1 and R2 divided to match.
   At the end of the bias settle deck every bias net moved by under 0.01 mV at tt, slow and fast. The sigmas of
   the copied currents fell to 3.8% (vbp) and 4.9% (vbn) at tt, 2.9% and 3.8% at slow, and 4.5% and 6.0% at fast,
   from operating points of the bias alone that are not part of any bench. The cell draws 3.6 mA more at tt
   (2.5 mW) and 3.2 mW more at fast. The spacing bench has not been run with the widened cell.

   The off switches grew with their branches, because a 1-fin switch no longer held a widened core off. With
   enable low, the CTAT follower still drives its floating drain into the smaller R2, so the disabled cell draws
   11 uA at tt and 70 uA at fast (0.4 and 0.6 uA before, start-up runs with the supply ramped). The core deck's
   operating point failed at 2 of 264 points over bands, vint, corners and temperature ends (in the ico bench at
   tt, -40 °C, band 1, vint 0.20 V), so the deck set the bias nodes near their running voltages. The widened
   cell was withdrawn with the redrawn band DAC (next entry), and the deck's nodesets with it.

Band DAC noise in the jitter estimate (mended by the redrawn band DAC below)
   The first jitter estimate (model bench, schematic, slow corner, band 6 at 5 GHz, before this fix) read 21.3 ps
   rms against the 4 ps row: the band DAC gave 19.4 ps and the bias through vbp 8.5 ps, the ring and its starvers
   under 1.2 ps each. The DAC's 254 output fins copy a 20 uA replica 56 times over, and their gate followed the
   replica and vbp with a corner above 10 MHz, so every noise of the reference chain and of the bias filter
   resistor reached ictl amplified. The drain regulation added its own: its two-fin input pair, its level shifters
   and its output stage set the switch gates at a bandwidth near 100 MHz, and with the mirrors at 85 mV of drain
   voltage the switches pass gate noise to the output. The steps were tried with the control-current run alone
   (the kicks and device decks held, scratch runs). At tt, where the first estimate read 25.0 ps, a 20 kHz filter
   on the output gates alone gave 20.9 ps, since the regulation still passed the replica's noise to the drains; the
   regulation slowed to about 1 MHz with a 10 pF Miller capacitor gave 10.8 ps, and 10 pF on switch_gate 5.6 ps.
   At slow, taking both sides of the regulation from filtered nodes, so that their common noise still cancels, and
   30 pF capacitors gave 3.6 ps. The redrawn
   design filtered the output gates and both follower biases at about 10 kHz (500 kOhm, 30 pF, bypassed while settle
   is high), ran the regulation at about 1 MHz (30 pF Miller, 30 pF on switch_gate, a 40 uA second stage), biased
   the amplifier from the filtered gate instead of vbp, and widened the bit inverters' NMOS, whose on resistance was
   a noise source on the switch gates. A first try with 4 MOhm filters moved the DAC current 10% at tt, because
   the gate leakage of the output fins and the 1 GOhm shunt of the benches dropped a millivolt across them. The
   control-current run then gave 2.8 ps at slow, and the DAC current at the lock point moved 0.01% at slow and 1.7%
   at tt. The filters and the regulation hold about 120 pF of capacitance, which the layout of the DAC must carry.

   With the bias widened for mismatch (previous entry), the sign-off run of commit cb58b41 gave 2.91 ps at slow, but
   the transistor loop then missed lock at every corner (30.7 ps and 109 ppm at tt, 40.0 ps at slow, 27.0 ps and
   134 ppm at fast, against 6.9, 4.8 and 5.5 ps before) and the model's agreement fell to 17 to 28%. The
   regulation's 1 MHz bandwidth and the filtered gates leave the DAC current with slow tails against ictl, which
   the model does not carry; the cause was not separated from the widened bias. Both cells went back to their
   earlier drawing, so the jitter row stays unmet at 21.3 ps with the band DAC as its dominant source. A next
   attempt should keep the regulation fast and filter only the output gates, or replace the triode mirrors.

Kick size for the impulse sensitivity
   A doubled kick of 2 fC into ictl moved the phase 8% less than twice the single kick, and one of 0.25 fC into the
   latch starvers' node latchbottom4 moved it 5% more at slow, against the 5% that the method allows. ictl now takes
   0.5 fC and the latch starvers' nodes 0.1 fC; every node then stays within 3% at tt and slow. These hand sizes
   were later replaced by kicks sized from each node's capacitance (below, "Kick linearity at latchbottom4").

Phase spacing under mismatch: four attempts (met at tt and fast, not at slow)
   The spacing bench needs every mismatch seed at 5 GHz, and some seeds cannot reach it at the top of band 7.
   Each attempt below is a spacing bench run at tt (schematic, seeds 1 to 16, each seed brought back to 5 GHz by
   band and vint).

   #. The design as first drawn (commit 503aa79): 7 seeds of 16 lock. The band DAC gives 0 to 62% of its current
      in the others, since its drain regulation has two-fin inputs and one-fin level shifters.
   #. The band DAC redrawn for noise, with its regulation's input pair, loads and level shifters four to eight
      times wider: 11 seeds lock; the band DAC's step still runs from 0.32 to 1.42 of its nominal value.
   #. The bias widened for mismatch (above) and the band DAC's reference chain four times wider: 13 seeds lock,
      reading at most 1.81 ps of spacing error (seed 8, ph2 to ph3), mean 0.48 ps and sigma 0.62 ps of the
      errors. Seeds 1, 9 and 14 reach 4.25, 4.62 and 4.38 GHz, with the band DAC at 0.37 to 0.59 of its step.

   #. The band DAC redrawn with saturated mirrors and no drain regulation (next entries, commit 013de20): all 16
      seeds reach 5 GHz at tt and fast, reading at most 1.72 and 1.73 ps (sigma of the errors 0.63 and 0.72 ps).
      At slow seed 4 reaches only 4.94 GHz at the top of band 7, with its band DAC at 0.71 of nominal, so the bench
      gives no figure there; the other 15 read at most 1.70 ps. The DAC's spread under mismatch (0.65 to 1.45 of
      nominal at tt) now comes from its reference copy, whose 16-fin copy of the vbp diode sees about 7 mV of
      threshold sigma.

   Before the fourth attempt, the cause left was the drain regulation: the output mirrors run at about 85 mV of drain voltage, partly in
   triode, so each millivolt of offset between the replica's drain and the output drains moves the band current by
   about 0.9%, and the shifters' and the input pair's offsets still add to some 20 mV. A fix is a mirror that
   saturates at that drain voltage, or offsets brought under 5 mV (64-fin shifters at their present density cost
   about 1 mW); neither was tried. The 13 seeds that lock show that the ring and buffers meet the 5 ps row with a
   wide margin. Attempts 2 and 3 went back with the redrawn band DAC and the widened bias, so the cells of the
   present design are those of attempt 1.

Band DAC start-up slower than the start-up wait (withdrawn design)
   A transient of the bias, band DAC, transconductor and the ICO's input diode from enable, at slow (band 6, a
   scratch deck read by hand, not a bench), shows the DAC's filtered gates settled about 300 ns after enable with
   settle high, but the drain regulation, cut to about 1 MHz for noise, slews switch_gate down from the rail at
   about 0.25 V/us: the DAC current is still within 60% of its value at the end of the 256-cycle wait (820 ns) and
   within 0.5% only after about 1.5 us. The slew is set by the first stage's 20 uA into the 30 pF Miller capacitor;
   a 160 uA second stage did not change it. The band search that follows the wait may therefore count a band whose
   current is still rising. The model bench's cold start does not carry the DAC's settling, so the cold_start row
   does not see it. A fix is a faster first stage while settle is high, or switch_gate preset near its running
   value during the wait; neither was tried. The redrawn band DAC was withdrawn, and the wait is back at 32
   cycles.

Model bench lost at doubled wires by the jitter estimate
   The first ``make wires`` run of the present cells (commit 94e3944) stopped the model bench at slow with 0.3 fF,
   because the jitter estimate's kick linearity check failed at latchbottom4 (+7.1% against 5%). The bench exited
   with the error before printing any figure, so signoff sim gave no value for any model row at that point and left
   every model row out of its table at all three corners. A failed estimate now prints why and leaves only the jitter
   rows without a figure; the rerun at commit 02c2e81 gave every other model row at both loads.

Kick linearity at latchbottom4 with doubled wires
   At 0.3 fF on every net the doubled 0.1 fC kick into the latch starvers' node latchbottom4 moved the phase 7.1%
   more than twice the single kick (model bench, slow, commit 02c2e81), against 2.9% at 0.15 fF, so the estimate is
   not given there. The cause and the fix are given in "Kick linearity at latchbottom4" below.

Band DAC redrawn with saturated mirrors (jitter met)
   The triode mirrors and their drain regulation were replaced by rvt mirrors at 1.25 uA a fin under slvt cascodes
   that share the replica's gate, so the mirrors keep about 0.15 V of drain voltage and saturate at every corner.
   An 80 uA replica diode (four times the old chain) feeds the output gates alone through a 330 kOhm, 6 pF filter,
   bypassed while settle is high. The cascode gates stay on the unfiltered node, so a band change draws no charge
   from the filter. The model bench at slow gave 2.95 ps of jitter (band DAC 1.56 ps, transconductor 1.76 ps, bias
   1.16 ps), and the ico bench met every row at tt, slow and fast (schematic, run folders of the redraw). In the
   control-current run alone (scratch, slow) the DAC, bias and transconductor read 2.6 ps with this filter, 5.0 ps
   with a 0.2 us filter and 9.8 ps with none, since the filter also takes the noise of the bias's vbp resistor. A scratch start-up deck from enable at slow showed the DAC current 0.49% low at the end of the
   32-cycle wait and a 0.4% tail of about 2.4 us after settle falls.

Loop start against the filtered band DAC gate
   With the redrawn band DAC the transistor loop at tt first read 21.1 ps and 69 ppm. The loop took the DAC's nodes
   from the held loop's operating point, while the core runs that pin the lock vint start from the settled bias,
   and the filtered gate holds its start for microseconds, so the loop ran with 0.14% more DAC current than at the
   pinned vint. Leaving the DAC's nodes to the run's own operating point on the settled bias moved the error the
   other way (44.5 ps): the core runs carry a 1 GOhm shunt on every node, whose current drops about 0.3 mV across
   the 330 kOhm filter resistor, and the loop run had none. The loop run now carries the same shunt as its operating
   point and every block deck, and the DAC's filtered gate then starts within 1 uV of the core runs' value. The loop
   reads 10.4 ps at tt, 6.1 ps at slow and 10.3 ps at fast, with the model within 2.1, 2.0 and 3.1%.

Spacing seeds with no DC solution
   With the redrawn band DAC, the core run of mismatch seed 5 at slow and seed 14 at fast stopped at the first time
   point. A nodeset of the DAC's gate line near vdd less 0.375 V, in the core deck and the loop deck, lets both
   solve.

Spacing seed with no DC solution at doubled wires (not mended)
   In the ``make wires`` run of commit 4b3dd55 the core run of seed 6 at tt with 0.3 fF stopped at the first time
   point (timestep too small at the reference driver's node), so the spacing bench failed there and the wire report
   has no spacing figure at tt, 0.3 fF. The other 15 seeds read at most 1.74 ps. With the band current sized for
   mismatch (below) and its nodesets, a scratch core run of seed 6 at tt and 0.3 fF (band 5, vint 0.2858 V) solved
   and ran at 5.08 GHz. The spacing bench has not been rerun at 0.3 fF.

Kick linearity at latchbottom4
   With the redrawn band DAC the doubled kick at latchbottom4 read +4.6% at 0.15 fF (sign-off run of 4b3dd55) and
   +6.6% at 0.3 fF, against the 5% that the method allows, so the jitter had no estimate at doubled wires.

   The departure came mostly from the check's reference, not from the ring. Each single and doubled kick was read
   against the unkicked run of the sensitivities, whose 32 source corners place ngspice's time points elsewhere. In
   a scratch run at slow with 0.3 fF (band 6, vint 0.32 V) a kick of no charge at latchbottom4 read a shift of
   2.5 fs against that run, while a 0.1 fC kick there moves the crossings by about 50 fs. Against a run with a kick
   of no charge at the same time, doubled kicks read +0.9%, +1.8% and +2.9% from 0.05, 0.1 and 0.2 fC, and +4.6%
   from 0.1 fC against the unkicked run. The rest of the departure grows with the node's voltage step, by 1% to 2%
   for each 1% of vdd at latchbottom4 and at vcp, and the hand-set kicks moved the nodes by 0.6% to 3.4% of vdd.

   Two changes were made:

   * Every node's kick moves its node by 1% of vdd. Its capacitance is read from four kicks of 0.2 fC spread over
     the cycle in one run, against a run with kicks of no charge at the same times, each kick's step being the
     node's rise over the 2 ps kick less the same rise without it. The capacitance varies over the cycle (7 to
     16.5 fF at latchbottom4), so the mean step sets the size.
   * Every single and doubled kick is read against its own run with a kick of no charge at the same time.

   The limit stays at 5%. Model bench at slow, commit af24e74 (schematic):

   .. list-table::
      :header-rows: 1

      * - node
        - capacitance, 0.15 fF
        - kick
        - doubled kick, 0.15 fF
        - doubled kick, 0.3 fF
      * - ring0
        - 34.0 fF
        - 0.226 fC
        - +0.10%
        - +0.28%
      * - top0
        - 22.2 fF
        - 0.148 fC
        - +0.35%
        - -0.78%
      * - bottom0
        - 28.8 fF
        - 0.191 fC
        - +0.14%
        - +0.28%
      * - latchtop4
        - 8.3 fF
        - 0.055 fC
        - -0.76%
        - -0.44%
      * - latchbottom4
        - 9.8 fF
        - 0.065 fC
        - +1.11%
        - +1.33%
      * - ictl
        - 40.3 fF
        - 0.268 fC
        - -1.74%
        - -1.55%
      * - vcp
        - 136.4 fF
        - 0.907 fC
        - +1.97%
        - +1.89%

   The capacitances and kicks at 0.3 fF are within 1.3% of those at 0.15 fF. The jitter reads 2.99 ps at 0.15 fF
   (2.95 ps before) and 3.00 ps at 0.3 fF. The rise comes from the sources seen through ictl: the band DAC,
   transconductor and bias read 1.3% to 1.7% more, because ictl's sensitivity rose by 1.5% (its mean is now 0.998
   of 2 pi Kico, against 0.983). A doubled kick on ictl falls short, so the former 0.5 fC kick read its sensitivity
   low, and the 0.27 fC kick reads it nearer the tuning curve.

Integral pump switched from the detector's own outputs
   With up and upb (dn and dnb) taken straight from the detector, the integral pump's steering pairs were gated by a
   three-stage path on one side and a one-fin inverter on the other, with 36 PMOS fins on up against 24 NMOS fins on
   dn. The static charge deck read 23.7 aC a comparison at icode 1 and -32.5 aC at icode 15 (tt, vint 0.325 V), which
   is 24 ps of static offset at the smallest integral current. Each switch of a pair now has its own inverter from
   the opposite detector output, so the two gates of a pair cross at the mean arrival of the two paths.

Balanced steering drivers
   Equal inverters on the four steering gates left -13 aC a comparison at icode 1 (tt, vint 0.325 V). Making the
   PMOS pair's gates fall fast and the NMOS pair's rise fast gave -20 aC. The opposite skew, with a one-fin l=40n
   weak side, gave -1.8 aC and was kept.

Dummy switches on vint
   Half-size shorted switches on vint, driven by the opposite gate of each pair, moved the charge at icode 1 by under
   1 aC and at icode 15 by 8 aC the wrong way (tt, vint 0.325 V). A dummy with both terminals on vint gives back over
   a whole pulse the charge it took, so it cannot cancel the net charge of a steering pair, which comes from the
   different split of channel charge at turn-on and turn-off. Only its gate load acted, through the drivers'
   timing. The dummies were left out.

Static charge that follows the dump follower's offset (not mended)
   At tt and icode 1 the static charge moves from +10.4 aC at vint 0.20 V to -8.5 aC at 0.45 V. dmp sits 5.1 mV
   above vint at 0.20 V and 2.5 mV below it at 0.45 V (DC, pump idle), and xu and xd step by that offset at every
   switch. Halving the steering switches to two fins, or lengthening the followers' loads and inputs to l=80n,
   changed it by under 1 mV. The model's static offset at N = 8, band 1 (vint 0.223 V, icode 1) reads 7.7 ps against
   5 ps. Either follower alone shows the same trend (about -25 mV/V of vint, DC), so the
   fight between them is not the cause. The followers need a smaller systematic offset across the window.

Two-stage dump follower (static offset not met)
   The complementary single-stage followers were replaced by one two-stage follower (commit a0fb065): an slvt
   NMOS pair with a PMOS mirror, then a PMOS common-source stage at the load diode's current density with a 100 fF
   Miller capacitor. Both sides of the pair and of the mirror then sit at equal drain voltages. In the static charge
   deck dmp stays within 0.25 mV of vint between comparisons across the window at tt, slow and fast (it was +5.0 mV
   at 0.20 V and -2.6 mV at 0.45 V at tt), and recovers from each comparison within about 200 ps without ringing.
   The pump currents did not move (3.0905 and 3.0898 uA at tt).

   The model bench at a0fb065 (schematic) reads these charges at icode 1, 2 and 3, at the low, reference and high
   vint of each corner:

   * tt (0.200, 0.324, 0.450 V): -2.5, -9.5, -13.9 / 1.2, -6.8, -11.8 / 4.7, -4.2, -9.6 aC
   * slow (0.200, 0.306, 0.415 V): -1.1, -6.3, -10.8 / 5.7, -1.5, -8.0 / 12.1, 3.6, -5.0 aC
   * fast (0.200, 0.342, 0.485 V): -12.3, -3.5, -20.8 / -10.7, -1.2, -19.6 / -8.9, 1.1, -18.6 aC

   static_offset reads 10.49 ps at tt (N = 10, band 1), 7.13 ps at slow (N = 10, band 1) and 11.45 ps at fast
   (N = 8, band 1), against 11.35, 15.73 and 9.99 ps in the sign-off run of 28df100 (the same figures
   again from the model bench at 0f66621). Fast got worse because its old follower offset had
   partly cancelled the rest.

   The loop bench at tt (commit a85f18f, same cell, N = 16, band 5, transistors) reads lock 8.31 ps (10.4 ps listed
   before this change), 1.84 ppm and model agreement 2.2%. The first comparison has the divider 149.96 ps late, with
   up 210.3 ps and dn 59.7 ps wide. Over the last ten comparisons the offset moves from -8.21 to -8.09 ps (dn about
   8.3 ps wider than up) and vint falls by 0.13 mV, so the run ends before the offset has settled. dmp starts
   38 mV above vint (the start state does not pin it), slews at about 20 mV/ns (the first stage's 2 uA into the
   Miller capacitor), overshoots to 92 mV below vint at 6.8 ns and is within 0.4 mV of vint from the 14th
   comparison on. The Cp plates alternate between 0.3225 and 0.3235 V at the end of the run.

   Two other parts remain, found in copies of the static charge deck (not the bench):

   * The deck's 1 GOhm shunt on every node, device internal nodes included, draws about vint/1 GOhm from each node
     held at vint. With the detector replaced by static levels the old cell read -3.8, -6.2 and -8.7 aC a period at
     tt (0.200, 0.324, 0.450 V), and the preset pair alone accounted for -1.3 aC at 0.20 V. With rshunt at 1e12 the
     new cell reads +1.6, -2.7, -4.6 aC at tt and +3.2, +0.3, -1.8 aC at slow (icode 1). Fast finds no operating
     point at 1e12 (xref.mid). At 1e11 it reads -8.0, +3.2 and -10.9 aC. The loop deck carries the same shunt.
   * At fast the dn switch passes about 11 aC more than the up switch during a comparison at both window ends
     (49.3 against 38.2 aC at 0.20 V, 34.5 against 23.3 aC at 0.485 V, icode 1), while the mean currents over a
     period agree within 0.2%. This is switch timing at fast, -40 C, not the follower.

   Steering at the cascodes was also drawn (two slvt cascodes a bit, to vint and to dmp, with their gates driven
   between vcp or vcn and the rail, and 1 pF on each bias). It read 1.6, -9.3 and -16.2 aC at tt, icode 1, because
   the eight cascodes on vint add their shunted internal nodes (-7.7, -12.5, -17.4 aC with the pump idle), and its
   slvt cascodes turned off at the rail would leak into vint at 125 C. It was run at tt only and not kept.

Dump node at the loop bench's start
   The loop run pinned every node of the integral pump where the held loop's operating point left it. That operating
   point has preset holding vint at vref, and no switched-capacitor reference running, so vbpump sits at 0.547 V
   against 0.344 V from the bias settle at tt and the pump is nearly off. The run then starts vint at the lock vint
   on the settled bias, and the dump follower starts out of balance (dmp 38 mV above vint, then 92 mV below).

   Shifting dmp, xu, xd and the follower's tail by the step from vref to the lock vint (commit 976cf38) made it
   worse: dmp started on vint and fell to 112 mV below it at 4.8 ns. The loop bench now leaves every integral pump
   node to the run's own operating point on the settled bias, as it already did for the band DAC (commit cc5c095).
   In a 13.5 ns copy of the tt loop deck of the run at a85f18f (schematic, band 5, the integral pump's start values
   removed, otherwise unchanged) dmp starts within 0.02 mV of vint. Its largest excursion is 4.8 mV during the
   first comparison, where up is on 150 ps longer than dn, and it sits at -0.4, +1.7 and +2.5 mV from vint just
   before the second, third and fourth comparisons. The first comparison's up and dn edges did not move.

   The loop bench at fast (commit cc5c095, N = 16, band 5, transistors, 44 cycles) starts dmp within 0.02 mV of
   vint. Its largest excursion is 5.1 mV in the first comparison (up 195.3 ps and dn 44.8 ps wide), it is within
   0.4 mV of vint before every comparison from the ninth on, and it ends 0.07 mV below vint. That run reads lock
   6.67 ps, 2.05 ppm, reference spur -62.8 dBc and model agreement 3.3%.

   Neither a preset switch on dmp nor more follower slew was added. The excursion came from the bench's start, a
   preset switch on dmp would be open for the whole run, and while preset is asserted the follower already holds
   dmp on vint, which is then at vref.

Static charge deck at a 10 ps maximum step
   To save CPU the static charge deck was tried with a 10 ps maximum step, and ngspice stopped with "timestep too
   small" at vbpump. The deck keeps the 2 ps step, which is within 0.2 ps of offset of a 1 ps run at every code.

Static charge deck at fast without a shunt
   The first static charge run at fast found no operating point (timestep too small at the reference driver's
   node). The deck now carries the same 1 GOhm shunt as the oscillator and block benches.

Static charge deck with a weaker shunt (not mended)
   The 1 GOhm shunt loads vint and each BSIM-CMG instance's two internal nodes on it. By their voltages in the
   operating point, #t sits at the drain and #di at the source. Such internal nodes between two devices that are
   off at -40 °C have almost no path to DC but the shunt, and the singular-matrix note of a failed run names one
   in the detector (npu3#t). These trials used copies of the static charge deck at fast with the pump cell of
   a0fb065 (schematic):

   * At 1e12 the operating point gives NaN on every node, and gmin stepping, source stepping and the transient
     operating point all fail. These steps fail again with gmin at 1e-14, with itl1 at 1000 and 50 gmin steps, without
     the bias and detector start values, and with a nodeset of every net from the operating point at 1e9.
   * At 1e11 the deck solved at icode 1 at all three vints, but not at 0.200 V, icode 2 ("trouble with node
     xref.mid"), so 1e11 does not hold at every code.
   * A start with uic from the 1e9 operating point's net voltages (internal nodes cannot take a start value and
     begin at zero) draws 600 nA through the holding source at t = 0 and leaves dmp 6 mV below vint. It
     recovers with a time constant near 40 ns, from -5.9 to -3.4 mV over 25 ns at 1e12. From that same start the comparisons read
     -16.4 to -14.8 aC at 1e12 and -21.3 to -20.1 aC at 1e9 (0.200 V, icode 1), so the shunt is worth 4.5 to
     5.6 aC a period there, in line with 6.5 nA/V at 0.2 V over 3.2 ns.

   A start with uic would need the follower's 40 ns tail to pass before the first read comparison. The static
   charge deck and the loop deck keep the 1e9 shunt, so the charges listed above still carry this part.

   Copies of the static charge decks of the sign-off cells (commit 92f85ba's model bench folders, schematic) were
   rerun with the shunt at 1e12. At tt and slow all nine decks solved; at fast four of nine found no operating
   point (all three at 0.200 V, and 0.342 V at icode 2), as before. Against the 1e9 runs, at icode 1, 2 and 3:

   * tt, 0.324 V: -4.0, -1.5, 1.1 aC against -10.8, -8.1, -5.4; at 0.200 V: 2.3, 6.0, 9.6 against -1.7, 2.1, 5.9;
     at 0.450 V: -4.5, -2.2, 0.1 against -13.9, -11.4, -8.9
   * slow, 0.306 V: 0.1, 5.0, 10.1 against -6.5, -1.4, 4.1
   * fast, 0.485 V: -10.0, -8.9, -8.0 against -19.9, -18.7, -17.6

   So the shunt is worth 4 to 10 aC a period, in line with 6.5 nA/V, and what remains at tt and slow is a charge
   that grows with the code by 2.5 to 6.7 aC a step, the mark of a timing difference between the up and dn
   switches rather than a fixed charge. At fast, 0.485 V, the remainder hardly depends on the code: it arrives
   while both switches conduct, so it is a fixed charge of the steering pairs at the window top. Neither was
   mended here; the row stays unmet with these three attempts and this analysis.

Band current under mismatch
   The band current passes through the bias cell's vbp diode, the band DAC's reference copy, its sink and cascode,
   the replica and the output mirrors. With a 4-fin vbp diode and a 16-fin copy the DAC ran from 0.65 to 1.45 of its
   nominal current at tt, and seed 4 reached only 4.94 GHz at slow. The bias went back to its widened drawing (see
   "Bias outputs under mismatch"), and the DAC's reference chain was made 25 times wider at the same densities: a
   400-fin copy at 2 mA, a 1600-fin sink, cascode and replica, and a 25-fin cascode bias. Every seed then reached
   5 GHz at every corner. The spacing bench (schematic, 16 seeds) read these band current sigmas:

   * slow, commit 627ecf7: 2.75% (0.964 to 1.051 of nominal)
   * tt, commit e3d3c90: 3.86% (0.945 to 1.074)
   * fast, commit 627ecf7 with the nodeset of e3d3c90: 4.76% (0.936 to 1.090), above the 4% budget

   The same seeds lead at every corner, and the spread grows towards fast, -40 °C, where the bias cell's own
   offsets alone gave 4.5% in the widened drawing. Meeting 4% at fast therefore needs a still wider bias, about
   1.4 times again, which was not tried because of its power. A scratch core run at tt, band 5, 5 GHz drew 12.8 mA
   against 5.2 mA with the earlier cells, about 5.3 mW more.

   The bottom of band 0 still spreads widely under mismatch (1.63 to 2.47 GHz over the seeds at slow against
   1.84 GHz without offsets), because at the window bottom the transconductor's current is a large share of band 0
   and moves with its own offsets. Seed 13 sets the highest bottom at every corner, 2.465 GHz at slow, 2.463 GHz at
   tt and 2.494 GHz at fast, close to the 2.5 GHz row.

Operating point with the wide band DAC chain
   With the 25-times reference chain the core deck's operating point failed at fast with high passives, -40 °C, at 3
   of 16 points ("trouble with node xref.mid"), and at a fourth once nodesets of the chain were added. Nodesets of the
   bias cores and interface diodes, of the chain's nodes and of the reference driver as it starts (mid at vdd, ref
   low) let every failed point solve. The chain and bias nodesets are also in the loop deck's start guess.

Band span at the passive crossings (mended by the wider steps and gmi below)
   Base, steps and gmi all scale with 1/R, so band 7 at fast with high passives and band 0 at slow with low passives
   move apart only if the span itself grows. At commits 627ecf7 and e3d3c90 the ico bench reads band 7 up to
   4.77 GHz at fast with high passives (4.7694 GHz at -40 °C and 4.7691 GHz at 125 °C, about 2.95 GHz/mA near
   1.46 mA), and band 0 down to 2.519 GHz at slow with low passives at 125 °C (2.446 GHz at -40 °C). The crossing
   run of c8b15b2 read 2.48 GHz there, and a scratch core run of the cells before this change reads the same
   2.519 GHz, so that drift came earlier. Both crossings with a 3-sigma seed need a ratio near 2.3 against 1.89
   here, about 1.3 times the present current span.

   Larger steps cannot give that. At slow with low passives the narrowest overlap is already 16.3% (bands 6 and 7),
   since the transconductor's swing falls to 0.19 mA at the top bands against 0.22 mA in band 0, with steps near
   0.16 mA. Steps may grow about 7% before that overlap reaches 10%, which lifts band 7 at the other crossing by
   about 0.18 GHz, still short of 5 GHz. A lower base moves band 0 down but takes band 7 with it. The steps were
   therefore left as drawn. What remains is a fourth band bit (logic, registers, model and codes) or a share of the
   band current that follows the transistors rather than 1/R. Neither was tried.


Reference driver nodeset at slow (withdrawn)
   The nodeset of the reference driver as it starts (mid at vdd and ref low), added for fast with high passives at
   -40 °C, broke the operating point at slow in the sign-off run of 1a07928: one ico point (125 °C, band 4, vint
   0.20 V), one model bench core point (band 1, vint 0.3075 V) and spacing seed 9 stopped with "trouble with node
   xbias.enable_b". Rerun outside the bench with mid alone, those three and the sixteen core points of fast with
   high passives at -40 °C all solved, but the sign-off run of 428f398 with mid alone failed at two other slow
   points (band 2, vint 0.20 V, in the ico and model benches), again at xbias.enable_b. Without any nodeset on
   the driver all five slow decks solve, with or without a raised DC iteration limit, so the nodeset was removed.
   One core point of fast with high passives at -40 °C then has no operating point again, which the crossings
   row of the pending list carries. The operating point of the wide bias and band DAC chain at slow is fragile and
   needs a start that does not hang on nodesets.

Band current under mismatch: wide chain withdrawn
   The 25-times band DAC reference chain and the widened bias (entry "Band current under mismatch" above) brought
   every mismatch seed to 5 GHz, but their operating point proved fragile in three sign-off runs on a clean clone.
   At 1a07928 and 428f398 core points at slow stopped with "trouble with node xbias.enable_b", and at dcdd45c,
   without the reference driver's nodeset, a model bench point and spacing seed 12 at tt stopped with "trouble with
   node xref.mid". Each failing deck solved with one of the three nodeset choices when rerun alone, but none served
   every point. The band DAC, bias and benches went back to the drawing of 6f22e6a, and phase_spacing at slow is
   pending again. The wide chain stays the design to take up once its operating point has a robust start (for
   example a ramped supply with uic, as the divider deck already uses).

Operating point of the wide chain: start run from ramped sources
   We brought the wide band DAC reference chain and the widened bias back (drawing of 627ecf7) and looked at
   why their operating point failed. In every failing deck the direct Newton step, gmin stepping and source
   stepping failed, and then ngspice's own transient fallback (every source at full value from zero) stopped
   with every node at NaN. The node that ngspice named ("xref.mid" or "xbias.enable_b") is only where it gave
   up, not a cause. A uic transient of the same deck with the sources ramped over 0.1 ns went to NaN at 50 ps
   with a 100 ps maximum step, and ran clean with a 5 ps maximum step. In the core decks that solve, the
   direct Newton step fails too, and dynamic gmin stepping finds the point. The hand nodesets of the
   withdrawn attempt put the bias and chain nets where their values differ by corner (vbp_raw is 0.23 V in the
   nodeset against 0.291 V at fast with high passives, -40 °C), and the failing decks of fast with high
   passives at -40 °C (band 0, vint 0.20 V) and spacing seed 12 at tt both solved from no nodeset at all.

   The core deck therefore carries no hand nodeset. The bench first runs the deck with uic and every source
   ramped from zero, the ring held, the reference stopped and the filters bypassed, and writes every net at
   its end as a nodeset, with each filtered net at the voltage of the net that drives it. The deck's own
   operating point starts from these. Where it still fails, the deck is run again without them, which
   ngspice's gmin or source stepping then solves. Every figure comes from the solved operating point, so the
   start changes no figure: the ico bench at slow read the same range ends with and without it.

   The first start run ramped the sources over 0.2 ns and ran for 2 ns (5 ps maximum step). At fast, -40 °C,
   six mismatch seeds' start runs went to NaN 150 to 170 ps into the ramp, and four seeds' core runs found no
   operating point from either start. Seed 5's start run ran clean with a 1 ps step or with a 2 ns ramp, and
   seed 2's failed core point solved from a start run with a 2 ns ramp, whether it ran for 3 ns or 8 ns. The
   2 ns run also leaves the chain unsettled (seed 12 at tt: the band DAC's mirror_gate at 0.608 V against
   0.322 V at the operating point, since the chain's wide gates load vbp), so the start run now ramps over
   2 ns and runs for 8 ns (seed 2 at fast: mirror_gate 0.337 V).

   Runs, schematic:

   * spacing bench at tt (6f67408, 0.2 ns ramp): every operating point solved, all 16 seeds at 5 GHz, error
     1.699 ps, band current sigma 3.86%, band 7 top 6.043 GHz at least (seed 8), band 0 bottom 2.463 GHz at
     most (seed 13)
   * spacing bench at slow (6f67408): every operating point solved, error 1.708 ps, sigma 2.75%, band 7 top
     5.428 GHz at least (seed 8), band 0 bottom 2.465 GHz at most (seed 13)
   * spacing bench at fast (6f67408): the nominal point (band 5, vint 0.3425 V) found no operating point from
     the start run and solved from none, hence the second try of 7977660
   * spacing bench at fast (7977660): start runs of seeds 5, 6, 7, 8, 12 and 16 went to NaN, and core runs of
     seeds 2, 4, 10 and 15 found no operating point from either start; no figure
   * ico bench at fast with high passives (6f67408): all 32 operating points; band 7 reaches 4.769 GHz (see
     "Band span at the passive crossings")
   * ico bench at fast (7977660): all 32 points, one (-40 °C, band 1, vint 0.20 V) on the second try
   * ico bench at slow (7977660): all 32 points, range 1.760 to 6.124 GHz at -40 °C and 1.842 to 5.668 GHz at
     125 °C, as from the hand nodesets of 627ecf7
   * ico bench at slow with low passives (7977660): all 32 points; band 0 bottoms out at 2.519 GHz at 125 °C
   * ico bench at tt (1e4854c, 2 ns ramp): all 32 points, two (-40 °C, bands 0 and 6, vint 0.45 V) on the second
     try
   * ico bench at fast with high passives (1e4854c): the point at -40 °C, band 1, vint 0.485 V found no
     operating point from either start, nor with gmin at 1e-10 or with the direct step skipped; it solved at
     6f67408 from the 0.2 ns ramp

   * spacing bench at fast (1e4854c): every start run ran clean, but the band 0 bottom points of seeds 8 and 10
     found no operating point from either start, so the bench gives no figure. Over the other 14 seeds the band
     current sigma reads 4.65% (0.943 to 1.090 of nominal, over the 4% budget), the lowest band 7 top 6.581 GHz
     (seed 3), the highest band 0 bottom 2.494 GHz (seed 13) and the largest spacing error 1.738 ps (seed 15)

   So the start run does not make the operating point robust. Each start serves points that the other misses,
   as the hand nodesets did. What we saw is that the Newton iteration goes to NaN on every node, in the
   operating point and in a transient whose step is long against the ramp, and that the direct Newton step
   fails at every core point even from a start run's voltages. The BSIM-CMG model limits no terminal voltage
   between iterations, which we take to be why, but the device that first goes to NaN was not found. Not mended.

   The commits of this attempt (67fcbfa to aeb46c2) were not merged, so the bias, band DAC reference chain and
   core deck stay as drawn at 6f22e6a, with the hand nodesets. Only the spacing bench's range ends and band
   current sigma came over, without the cells.


Band span at the passive crossings: steps and gmi a quarter larger
   Both passive crossings with a 3-sigma seed need a ratio near 2.3 between band 7's top at fast with high passives
   and band 0's bottom at slow with low passives. Before this change the ico bench (schematic, commit 0f66621) read
   4.764 GHz at fast with high passives, 125 °C (1.484 mA, about 2.7 GHz/mA there), and 2.519 GHz at slow with low
   passives, 125 °C (0.469 mA, about 4.5 GHz/mA in band 0), a ratio of 1.89. At -40 °C the fast crossing gave no
   figure, because band 0 runs near 1.1 GHz there and the 3 ns core run saw only two edges.

   The tables of that run set what each way out can give:

   * Steps alone: the narrowest overlap is 16.7% at slow with low passives, 125 °C (bands 6 and 7, steps of
     0.159 to 0.166 mA against a fine swing of 0.187 to 0.193 mA), so steps can grow about 7%, which lifts band 7
     by about 0.2 GHz.
   * A lower base alone moves both ends by the same current, so band 7 falls about 0.1 GHz for the 0.04 mA that
     band 0 needs.
   * Steps and gmi by a factor k with a lower base: the overlap stays where it is, and in nominal-resistance units
     the top rises by about 1.36 mA times (k - 1) less the cut in band 0's bottom current (0.036 mA for 2.3 GHz).
     A top of 5.3 GHz needs k of 1.21 or more.
   * A share of the band current that follows the transistors: the regular corners leave 0.67 GHz at each end
     (1.83 GHz at fast, 125 °C, and 5.67 GHz at slow, 125 °C), but the share needs a reference whose process
     spread is known, in the chain that the mismatch work is redrawing. Not tried.

   We took k = 1.25. The band DAC's steps went from 120, 240 and 480 fins to 150, 300 and 600 (0.19, 0.38 and
   0.75 mA) and the base from 176 to 112 fins (0.14 mA), since the transconductor's current at the window bottom
   rises by about 0.04 mA with gmi. The transconductor's divider went to 65 and 3.28 kOhm (3.12 kOhm, gmi
   1.28 mA/V at tt, zero still at 0.048 vdd) and Npa and Npo to 25 and 100 fins, so they keep their current
   density and the feedback loop its gain. Band 0 core points now run 4 ns, and the core deck's ictl nodeset
   follows the band (0.3 V plus 12 mV a band), because fast, band 6 at vint 0.3425 V found no operating point
   ("xref.mid") with the fixed 0.3 V once the steps grew. The ico bench (schematic, commit 8edfef3, the worst of
   -40 and 125 °C unless a temperature is named) gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - range_low (GHz)
        - range_high (GHz)
        - band_overlap (%)
        - gm_linearity (%)
        - band 0, band 7 reach (counts)
      * - fast, rscale and cscale 1.2
        - 1.107 (125 °C), 1.001 (-40 °C)
        - 5.404 (125 °C), 5.477 (-40 °C)
        - 52.0
        - 23.4
        - 30.6, 5.7
      * - slow, rscale and cscale 0.8
        - 2.320 (125 °C), 2.248 (-40 °C)
        - 6.902
        - 14.8 (125 °C)
        - 23.8
        - 18.4, 1.25
      * - tt
        - 1.674
        - 6.773
        - 39.6
        - 22.1
        - 25.2, 3.26
      * - slow
        - 1.684
        - 6.125
        - 29.5
        - 20.4
        - 21.5, 2.39
      * - fast
        - 1.651
        - 7.284
        - 46.8
        - 26.3
        - 28.9, 4.07

   The ratio of the crossings' ends is now 2.33 (5.404 over 2.320 GHz), with 8.1% and 7.8% to the two limits. Tap
   swing stays at 102.9% or more. The gain rises by a quarter at every corner (gmi 1.096 to 1.368 mA/V and gmp
   0.347 to 0.433 mA/V at the window centre, tt, -40 °C), so the loop gain does too. Band 7 at fast, -40 °C now
   tops out at 7.68 GHz, where the divide-by-2 in the core deck still toggles at 3.84 GHz (a scratch rerun of that
   point saving its output). Its margin of 1.25 times the highest band 7 frequency was not checked.

   With the earlier pump codes the model bench (schematic, commit ece0c6f, fast) gave 25.05 MHz of bandwidth in
   band 0 (bandwidth_high), so the codes were chosen again with the model at tt, slow and fast, the same way as
   before, from the parameters those benches measured: band 0 and 1 (1, 4), band 2 (1, 5), band 3 (2, 6), band 4
   (1, 8) and band 5 (3, 15), which only the slow corner uses. The model bench at commit 258cec0 (schematic) gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - bandwidth (MHz)
        - peaking (dB)
        - cold start (us)
        - step settling (ps, ppm)
        - static offset (ps)
      * - tt
        - 8.94 to 14.04
        - 0.53
        - 2.08
        - 9.42, 45.6
        - 17.18
      * - slow
        - 6.93 to 13.21
        - 0.71
        - 2.08
        - 11.99, 70.4
        - 16.52
      * - fast
        - 9.65 to 19.49
        - 0.51
        - 2.08
        - 8.21, 52.0
        - 25.73

   Band 2 at fast keeps only 0.5 MHz to the bandwidth limit. The jitter estimate at slow (band 5, model bench, as
   the row describes) is 2.81 ps, with the transconductor at 2.01 ps. With the earlier codes and the new cells it
   was 3.38 ps (transconductor 2.41 ps, commit 8edfef3), since the transconductor's noise current grows with gmi.
   The wider band 5 loop recovers that. The static offset is worse at fast (25.73 ps at N = 10, band 0, against
   9.99 ps in the sign-off run of 28df100), because band 0 now serves N = 10 there with icode 1, near the window
   top where the static charge is largest. That row was already missed. The end limits of the search follow the
   ico bench: the smallest band 0 reach is now 21.52 counts (slow, 125 °C) against 15.59 before, and the smallest
   band 7 reach 2.39 counts (slow, 125 °C). The sequencer's limits were left as they were.

Detector deck at slow, -40 °C
   The crossing run of commit 7add49c (``make crossings``, slow transistors at -40 °C) stopped in the model bench's
   detector deck with a singular matrix at the bias cell's reference gate (``xbias.ref_nand`` and the internal node
   of ``Npd1``), the failure that an earlier crossing run had seen once and not again. The detector deck was the one
   block deck without the 1 GOhm shunt that every other deck carries. With the shunt a copy of the failing deck ran
   to its end. The shunt is now in the deck.

Spacing seeds at slow with the wider band span
   The first spacing run at slow with the wider band span (commit 7add49c, schematic) gave no figure for two reasons.
   Seed 4's core run found no operating point from the deck's nodesets ("xref.mid"); a copy run without them
   solved by ngspice's gmin stepping, so every deck whose operating point fails from its nodesets is now run once
   more without them, with the first log kept beside the second. Seed 11 (band current 1.32 of nominal) alternated
   between band 4 near the window bottom (5.051 GHz at 0.2143 V) and band 3 near the top (4.947 GHz at 0.403 V)
   until its runs ran out: its DAC steps outgrow its transconductor's swing, so 5 GHz falls near a gap between the
   two bands. Such a seed now also tries the window end of each band on the target's side. The rerun at commit
   2d9f58c then read phase_spacing 1.705 ps at slow over all 16 seeds (seed 4 in band 7 at 0.901 ps, seed 11 in
   band 4 at 1.308 ps), mismatch_range_high 5.452 GHz (seed 4) and mismatch_range_low 2.532 GHz (seed 13), which
   misses the 2.5 GHz row. The band current's sigma over the seeds is 18.6% against the plan's 4%.

Spacing seed 15 at fast: no operating point from either start
   In the spacing run at fast of commit 2965741, seed 15's run at the top of band 7 (vint 0.485 V) found no operating
   point from the core deck's nodesets nor from none. Copies of the deck solved with the ICO input's nodeset alone
   (ictl at 0.35 or 0.45 V), or with a 100 MOhm shunt, and failed with every nodeset, with gmin at 1e-11, or with
   more gmin and source steps. A deck whose operating point fails from its nodesets and from none now gets a third
   try with the ictl guess alone, and every failed try's log is kept beside the run. The shunt was left at 1 GOhm,
   since the static charge deck reads charge that the shunt draws. Which nodeset misleads the solver at this seed
   was not found, and the operating point of the core under mismatch stays fragile (see "Operating point of the
   wide chain: start run from ramped sources").

Flow fault with the period in ns no longer caught
   In the sign-off run of commit 3ad51f7 the planted fault that types the reference period in ns (3.2 for 3200.0)
   was not caught: under a 3.2 ps clock the flow's timing repair buffered the logic until global routing stopped
   with congestion (GRT-0116), so the flow bench printed no setup slack and signoff counted an error, not a failed
   row. The same fault was caught at 28df100, when the flow still finished with a negative slack; the logic has
   changed since only in the band search's end limit. The fault stays, listed in ``signoff/pending`` as not caught.
   A second fault beside it types the period with a dropped zero (320.0), which the flow finishes: a scratch flow
   run of the same logic gave setup slacks of -947.8 ps at slow and -263.9 ps at fast with no routing violation.
   After the lock detector's change of commit e6e6b46 the faulted copy finishes the flow again: a scratch run of
   the flow bench on it (commit 06d2f6c with the fault's patch, two threads as in sign-off) routed with no
   violation and gave setup slacks of -1237.6 ps at slow and -575.4 ps at fast, so the fault fails
   flow_setup_slow once more and its row left ``signoff/pending``. Whether the flow stops in global routing
   depends on how the repaired logic happens to fit, so a later change of the logic can hide this fault again.

Pump codes at the crossings (not mended)
   The pump codes of the wider band span were chosen with the model at tt, slow and fast only. In ``make crossings``
   at commit 3ad51f7 (schematic) band 5, whose codes (3, 15) take the widest bandwidth the pump allows at slow,
   serves 3.6 to 4.6 GHz down to the window bottom with fast transistors and passives 20% high, and reaches 54.1 MHz
   against the 20 MHz of bandwidth_high. With slow transistors and passives 20% low the jitter estimate reads
   4.45 ps against 4 ps and step_frequency 270.8 ppm against 100 ppm. The same codes put icode 1 on bands 0, 1, 2
   and 4, so the model's static offset at fast rose to 21.86 ps (sign-off run of 3ad51f7), against 11.45 ps with
   the earlier codes and the same integral pump. Choosing the codes at the crossings too, with the static offset
   among the criteria, or pump currents that follow the passives, is the mend; neither was tried. At commit d8d1fd9
   (0.10 mA base, bands 0, 2 and 4 chosen again) ``make crossings`` reads bandwidth_high 56.3 MHz (band 5, fast,
   high passives), jitter 4.23 ps, step_frequency 165.7 ppm and peaking 1.64 dB with slow transistors and low
   passives, and jitter 4.02 ps and step_frequency 110.6 ppm with slow transistors at -40 °C.

Loss of lock missed after a relock
   With the logic bench's tt model parameters refreshed from a model bench run on the present cells (commit 3e4d0d4,
   schematic, ``tests/cases/model_tt.json``), two cases failed: three_separated_losses ("loss of lock not flagged
   after three dropped reference edges") and two_close_losses ("search_fail not set, state locked"). A scratch
   copy of the bench that logged the lock detector each cycle showed why. The first loss after the cold start
   was flagged (the difference went from 0 to -3), but after the relock the three dropped edges read 0, 1 and 4
   divider edges and took the difference from +1 to -2, inside the plan's ±2. In lock the reference domain
   samples the divider count a few ps from its edge, so the difference sits on two neighbouring values, which
   acquisition leaves inside ±1; a loss test beyond ±2 then misses three dropped edges whenever it sits at +1.
   Loss of lock is now declared at ±2 in ``rtl/lock_detector.sv``. All 19 cases passed with the refreshed
   parameters, and the planted fault that widens the acquisition window to ±2 still failed
   manual_band_beyond_reach. The stale parameters had hidden this, since with them the divider edges fell so that
   every drop started from 0.

Band 0 bottom under mismatch: the transconductor's first-stage loads
   In the spacing bench at slow (commit 06d2f6c, schematic) the highest bottom of band 0 over the 16 seeds was
   2.532 GHz (seed 13) against the 2.5 GHz of ``mismatch_range_low``. Its runs record the band DAC's and the
   transconductor's currents into ictl: at band 0, vint 0.20 V, the DAC gave 0.111 to 0.183 mA over the seeds and
   the transconductor 0.113 to 0.287 mA, seed 13 the most, against 0.146 and 0.160 mA without offsets. Operating
   points of seed 13's core deck at that point (scratch decks, not a bench) with each device's offset alone, at
   plus and minus half its sigma, put the transconductor's sigma at the window bottom at 0.043 mA (26.7%). The
   first stage's loads lead (Npy 0.020, Nss 0.019, Npx 0.017 and Nsr 0.017 mA a sigma), then their cascodes and
   the output mirror (0.007 to 0.009 mA), and each input device gives 0.006 mA or less. The loads carry as much
   current as the inverter inputs at the window end, where only the PMOS input conducts, so their offsets come
   through at about the input's own gain. Longer loads lower their share slowly: Npx, Npy, Nsr and Nss at 80 nm
   gave 22.1% and at 120 nm 19.6%, with less headroom on the tails (0.15 V against 0.11 V) and a larger mirror pole.
   Neither was kept.

   The nominal range had far more room at the bottom than at the top: band 0 bottomed out at 1.68 GHz at worst
   against 2.5 GHz, band 7 topped out at 5.40 GHz with fast transistors and high passives against 5.0 GHz. The band
   DAC's base went from 0.14 to 0.10 mA (112 to 80 mirror fins), which moves every band down by the same current,
   so the steps, the overlaps and the fine range keep their values. Spacing bench, schematic, commit 727be8c and again
   in the release run of d8d1fd9: mismatch_range_low 2.346 GHz at slow, 2.412 GHz at fast and 2.361 GHz at tt (seed 13 at each);
   mismatch_range_high 5.395 GHz at slow (seed 4), 6.106 GHz at fast and 5.946 GHz at tt. The ico bench gives
   range_high_passives_high 5.32 GHz and range_low_passives_low 2.09 GHz. The band 0 reach grew, so the band
   search's limit below band 0 went from 21 to 24 counts. The band current's sigma over the seeds is unchanged
   (18.6% at slow, 33.0% at fast), still far over the plan's 4%.

Bandwidth at fast with the lower band DAC base
   The release run of commit 727be8c (schematic), the first with the band DAC's base at 0.10 mA, failed
   bandwidth_high at fast: band 2 reached 21.39 MHz at the bottom of its reach, band 4 20.38 MHz and band 0 19.79 MHz
   at the top of its reach, against 20 MHz. With the lower base every band serves a given frequency lower in the vint
   window, where the transconductor's gmp is largest. The codes were chosen again with the model on that run's
   parameters at tt, slow and fast (the model bench's own rows, evaluated outside the bench):

   * band 2 at (1, 4) and band 4 at (1, 7): step_frequency 120.6 ppm at slow (N = 12, band 2), so band 2 needs more
     integral gain
   * band 2 at (2, 5): 21.85 MHz at fast
   * band 2 at (3, 4): peaking 1.51 dB and step_settling 24.4 ps at slow
   * band 0 at (1, 3), band 2 at (2, 4), band 4 at (1, 7): bandwidth 6.4 to 19.1 MHz over the corners, peaking at
     most 1.09 dB, step_settling at most 17.5 ps and step_frequency at most 88 ppm (both at slow, N = 12, band 2);
     kept

   Band 0 went to pcode 3 so that its top stays under the 19.5 MHz that the codes aim at, for the doubled wire
   loads. Band 2's icode 2 also lowers its static offset.

Band DAC fault ended in an error with the lower base
   In the release run of commit 727be8c the planted fault that draws the band DAC's largest step with 60 fins for 600
   was not caught: the ico bench at fast with high passives stopped at band 4, vint 0.20 V, where phase 0 gave one
   rising edge after start-up in the band's 2.1 ns run, and signoff counted an error rather than the failed range
   row. With the 0.10 mA base the faulted band 4 runs near 1 GHz there, which no fixed length for its band allows
   for without the CPU of every unfaulted run. A core run with fewer than three rising edges after start-up is now
   run again at twice its length, up to two times, in a folder beside the first. The faulted copy then fails
   range_high_passives_high (3.75 GHz at -40 °C, ``signoff sim`` of the ico bench at that crossing, schematic), with
   the runs of bands 4 to 6 at 0.20 V taken at the doubled length. The band lengths were also set again from the
   same release run's slowest points (band 0 0.88 GHz and band 1 1.43 GHz at fast, high passives, -40 °C): 4.5 ns
   for band 0 and 3.3 ns for band 1, against 4.0 and 3.0 ns.

Loop start at slow with doubled wires
   In ``make wires`` at commit 3e4d0d4 (schematic, the present cells) the loop bench at slow, 0.3 fF stopped in its
   start run at 0.115 ns with "timestep too small" at the reference driver's node, after a singular-matrix note at
   an internal node of a counter device. Copies of the start deck at a 1 ps step and with gear stopped the same
   way, at 0.059 and 0.104 ns. The start state comes from the operating point with the counter held, in which the
   detector's output inverters sit between the rails (up 0.065 V, upb 0.367 V and their first inverters near
   0.35 V, against 0.665 V), so the run begins off any state the detector can hold. At 0.15 fF the same start runs
   at every corner. Since signoff sim lists no value for a row with a failed run, ``doc/wire_loads.rst`` has no
   loop row at either load; its causes give the five other runs' figures. A start state that sets the detector's
   outputs with its flip-flops is the mend.

   Mended at commit 56d6885: the start state pins every detector net to the level that two cleared flip-flops give
   it with ref and div low, and the bench refuses a detector whose nets differ from the list. In ``make wires`` at
   that commit all six loop runs finish and meet every loop row; the slow run at 0.3 fF reads 6.87 ps, 8.6 ppm and
   4.75% (its first comparison at 149.99 ps, up leading dn, the Cp plates taking turns, vint settling), and at 150
   cycles it settles at -7.05 ps. At 0.15 fF the figures moved only at slow (6.49 ps and 1.60 ppm, against 6.63 ps
   and 0.93 ppm in the release run of d8d1fd9).

Static charge deck against the long loop run at N = 12, band 1, fast (not mended)
   The model bench at fast puts N = 12, band 1 (vint 0.484 V, icode 1) at a static offset of 22.7 ps, from the
   static charge deck's -19.9 aC a comparison. The loop bench held at that band (``make loop-long``, commit
   67496f0, schematic, 150 cycles at a 2 ps step, 71 CPU-minutes for the transient) reads 4.90 ps over its last 16
   cycles, with 17.9 ppm and a model error of 5.1%. Its offset still rises about 0.014 ps a cycle over the last ten
   cycles (4.75 to 4.86 ps from cycle 140 to 148 on one Cp), alternating by 0.07 ps between the two Cp, and vint
   falls 2.9 µV a cycle, so it has not settled. It climbs in two bursts of 1.3 ps (cycles 104 to 110 and 131 to
   138). The model's own run from the same start reads 12.43 ps at cycle 149. dmp stays 0.09 to 0.11 mV below
   vint from the 15th cycle on, and the Cp plates step between 340.45 and 342.06 mV against vrefp at 341.7 mV.

   The loop's net charge into Ci a comparison was taken from its own waveforms, Ci (3.2 pF) times the step of vint
   over each period less 0.848 µA times the excess of up over dn (crossings interpolated, not read on the step
   grid). We split it into the slope of vint between comparisons and the step across each comparison, and read
   copies of the static charge deck the same way (scratch copies of the deck on the same cells, not the bench):

   * Between comparisons the loop leaks 2.42 nA from Ci (7.7 aC a period), all of it the benches' 1 GOhm shunt on
     vint and on the internal nodes of the devices there. The deck with the shunt draws 2.93 nA between
     comparisons, the same plus its holding node's own shunt (0.48 nA, 1.6 aC a period), which the loop does not
     have. Without the shunt the deck draws 0.02 nA.
   * The deck's charge depends on its time step. At vint 0.4838 V, icode 1, pcode 4, without the shunt, it reads
     -10.22 aC at the 2 ps step, -5.79 aC at 1 ps and -4.40 aC at 0.5 ps, so it has not converged at 0.5 ps either.
     The deck at 2 ps was once checked against 1 ps at tt only. pcode 4 against the deck's pcode 15 moved it by
     0.7 aC. With the shunt, as the bench runs it, icode 1 reads -9.84, -12.58 and -15.45 aC at 1 ps at fast
     (0.200, 0.342 and 0.485 V) against -13.30, -3.56 and -19.91 aC at 2 ps, and -4.50, -9.70 and -14.55 aC at tt
     (0.200, 0.324 and 0.450 V) against -1.74, -10.75 and -13.83 aC, so the step's error has no fixed sign.
   * The deck's charge is not linear in the phase error. With the divider input 5 ps and 10 ps late (up wider by
     4.1 and 9.1 ps, against dn 1.3 ps wider at zero error) the deck without the shunt reads +2.51 and +4.05 aC at
     2 ps, so 12.7 aC for the first 5 ps and 1.5 aC for the next, against 4.2 aC each from the pump current. At
     1 ps the first 5 ps move it 6.6 aC (-5.79 to +0.78 aC). The model adds the pump current times the width
     difference to a charge read at zero error, and so misses this.
   * In a 1 ps copy of the same loop run (its first 90 cycles so far) the net charge a comparison holds at
     -12.0 to -13.5 aC from the 15th cycle on, while the 2 ps run wanders from -10 aC (cycles 20 to 40) to -5.4 aC
     (cycles 50 to 70) and back to -13.8 aC (cycle 90). The two runs' offsets part by 3.1 ps at cycle 13 and by
     0.4 ps at cycle 80. Over cycles 96 to 108 the 1 ps run's offset rises smoothly, 0.07 to 0.08 ps a cycle
     (1.64 to 2.64 ps), where the 2 ps run climbs 1.1 ps in a burst (1.25 ps at cycle 100, 2.36 ps at 108, 2.83 ps
     at 110). So the bursts come from the 2 ps step, not from the circuit.
     With the loop's leak added to the 1 ps deck (-5.79 - 7.74 aC), the deck reads -13.5 aC, within about 1.5 aC
     of the 1 ps loop.

   So the 2 to 3 times was mostly the 2 ps step in both runs, together with the deck's holding node leak and a
   charge that changes sharply within a few ps of zero phase error. The steps that remain are a deck at a step
   where its charge has converged (0.5 ps is not enough at fast), read at several phase errors so that the model
   carries the charge as a function of the width difference rather than a constant, and a loop run at the same
   step. None of these were made here, and the model's static_offset row still reads the 2 ps deck.

Static charge deck without the shunt (not mended)
   Copies of the static charge deck without ``.option rshunt`` (same cells, schematic, icode 1, six comparisons each)
   solve at tt and read level charges within 0.05 aC from the first comparison on: 2.33, -3.98 and -4.44 aC at 0.200,
   0.324 and 0.450 V, against -1.74, -10.75 and -13.83 aC with the shunt (model bench at 306af28, tt), so the shunt
   is worth 4.1, 6.8 and 9.4 aC there. At fast 0.485 V solves without help and reads -10.02 aC against -19.91 aC.
   0.342 V solves once the three reference drivers start at their input's low level (``.ic`` of mid and out), and
   reads 3.29 aC against -3.56 aC. 0.200 V finds no operating point ("trouble with node xref.mid", singular matrix
   at the detector's npu3 and npd3) even with every detector net and driver pinned to the cleared state. The deck
   keeps the shunt, since the model bench at fast needs all three points. The loop bench was not run without the
   shunt.
