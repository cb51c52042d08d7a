Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the requirements and the plan. The first
review gave eleven findings (R1 to R11), all fixed in the plan before the first cells were drawn. The second review
gave three cases (S1 to S3), taken into the design as stated below. A review of the first transistor loop gave four
more (F1 to F4), and later runs F5 to F12. After the loop locked at three corners, a run at the bottom of the range
missed lock and the sign-off run reached 237 CPU minutes; the plan for both was reviewed by reading, which gave T1
to T5. Runs of the loop bench at lock points that CI does not run then showed a static offset that the 44-cycle run
hides, and the plan for it, for the range under mismatch and for the passive crossings was reviewed by reading,
which gave H1, H2 and P1 to P3. A review of the loop gain under the specification's mismatch gave M1, M2 and Q3, and
the runs with doubled wire loads on the final cells gave W1. A review of the offsets between the parts, run on the
seeds' own decks, gave O1 to O8, of which O1, O4, O7 and O8 concern the integral pump and are below. Each row names
the run or the pending row that covers it. Where the part is not built yet, the rule is kept in the datasheet and
the case stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - A ring fed through one current-fed supply node swings only to that node, so at the bottom of band 0 the taps
       sit at the threshold of the vdd-powered phase buffers and N = 8 neither divides nor locks.
     - breaks range_low and lock at N = 8
     - Every ring inverter in ``ico`` has its own NMOS and PMOS starving devices, mirrored from the diode at
       ``ictl``, so the taps swing close to both rails.
     - ico bench: project row ``tap_swing`` (taps at least 80% of vdd at the bottom of band 0 and the top of band 7,
       both temperature ends of every corner), and the printed ``buffer_swing_pct``
   * - R2
     - The band search keeps the highest band whose count is below 64, never counts band 0, and a failed acquisition
       never ends.
     - breaks cold_start, logic_bench
     - ``rtl/sequencer.sv``: preset at the window centre, binary search, then the chosen band and its upper
       neighbour counted and the nearer kept, search_fail only on a counted band and only when the two counts do
       not lie either side of 64, acquisition timed out after 512 cycles.
     - logic bench: cold start at N = 8, 12 and 16, a target between two band centres, a target midway between
       bands 0 and 1 (``wide_band_step``, 7.6 counts from the nearer), targets 1% and 10% beyond band 7
   * - R3
     - A 32 plus or minus 1 count window accepts a steady 3% frequency error, so a railed loop reads locked.
     - breaks logic_bench
     - ``rtl/lock_detector.sv``: signed running difference, lock within plus or minus 1 for 256 cycles, loss at
       plus or minus 2 (the plan's "beyond plus or minus 2" missed three dropped reference edges from +1; see
       ``doc/failures.rst``, "Loss of lock missed after a relock"), two failed attempts or two close losses set
       search_fail.
     - logic bench: target 1% beyond band 7 (search_fail, fail state), loss and relock; the fault
       ``tests/faults/logic_lock_window.patch`` (restart window widened to plus or minus 2) must fail it
   * - R4
     - Resetting Cp into the transconductor's reference dumps charge into it every cycle and raises peaking.
     - breaks peaking, model_agreement
     - In ``sample_reset`` each Cp sits between the pump node and ``vrefp`` and is reset by a switch across it, so a
       reset moves no charge into any reference.
     - loop bench at every corner (``lock``, ``lock_frequency``, ``model_agreement``, and the printed
       ``vref_ripple_mv`` and ``vrefp_ripple_mv``)
   * - R5
     - A filter in the transconductor's output mirror puts a pole in the loop, and a band DAC switched behind a slow
       filter settles too slowly for the band search.
     - breaks peaking, cold_start
     - Only bias gates are filtered in ``bias``; ``band_dac`` switches each branch at its drain.
     - model bench: the signal-path pole from vint through the transconductor and the ICO's gate lines to the
       starver gates is measured by AC analysis at the five vint points of the tuning tables, and the model reads
       it at the loop's vint (``path_pole_v*_mhz`` in the bench output)
   * - R6
     - A constant-gm bias moves the bands with 1/R and temperature, so the range misses at fast-hot and slow-cold.
     - breaks range_low, range_high
     - ``bias`` feeds the band DAC from a PTAT plus CTAT current through one resistor.
     - ico bench at both temperature ends of every corner: ``range_low``, ``range_high``, ``band_overlap``
   * - R7
     - With gm following 1/R and the capacitors following cscale, the loop gain moves 2.25 times over corners.
     - breaks bandwidth_high, peaking
     - The pump unit current in ``bias`` comes from a switched capacitor clocked by ref, so Ip/Cp and Ii/Ci hold
       over the capacitor spread.
     - model bench: ``peaking``, ``bandwidth_low`` and ``bandwidth_high`` over every band at both ends of its reach
       inside the output range, every corner (row F4)
   * - R8
     - A bias filter with a 100 kHz corner takes microseconds to settle, longer than the cold-start budget.
     - breaks cold_start
     - Each bias filter resistor has a fast-settle switch closed by ``settle``.
     - model bench: ``cold_start`` through the logic at every corner. The model does not carry the bias settling
       yet, so the settle step's residue is not covered
   * - R9
     - Starving and band DAC noise (close to 2qI) alone uses most of the jitter budget at a low ring current.
     - erodes jitter, loses the stretch row
     - The ring is built of 192 to 216-fin devices at 40 nm, so each node carries a large charge, and the estimate
       gives the ring and its starvers under 1.2 ps. The band DAC was the dominant source (19.4 ps of 21.3 ps) while
       a drain regulation near 100 MHz set its triode mirrors. It was redrawn with saturated mirrors, no regulation,
       and its output gates filtered near 80 kHz, which also takes the bias's vbp noise.
     - model bench at slow: ``jitter`` and ``jitter_stretch``, with the share of every source printed
       (``jitter_share_*_pct``) and plotted in ``doc/phase_noise_slow.png``
   * - R10
     - At 0.665 V the window 0.25 V to vdd minus 0.2 V leaves the up pump too little headroom, and an rvt pair
       cannot reach a mid-rail reference.
     - breaks band_overlap or peaking
     - The window is 0.20 V to vdd minus 0.25 V with vref at its centre, and the transconductor uses slvt inputs.
     - ico bench: project row ``gm_linearity`` (gmi within 30% of its value at vref over the window)
   * - R11
     - The spacing sigma has the buffer term twice, so the margin to 5 ps is about 0.5 ps, not 1 ps.
     - erodes phase_spacing
     - Buffer first stage of 16 fins and ring inverters of 192 fins.
     - spacing bench at every corner, 16 mismatch seeds, each brought back to 5 GHz by band and vint: at most
       1.93 ps at tt, 1.80 ps at slow and 2.09 ps at fast, every seed reaching 5 GHz (``signoff sim`` of the spacing
       bench at 9967806, schematic)
   * - S1
     - Pump charge pushed through Cp into a shared vref with a source resistance of a few hundred ohms works against
       the proportional correction (they cancel near 2.3 kOhm).
     - breaks peaking, lock
     - ``bias`` gives two separate references. ``vrefp`` takes the Cp bottom plates and the gmp input's reference,
       and ``vref`` takes only the preset. The transconductor's gmi input is set against its own feedback divider,
       so no pump charge reaches its reference. The gmp input sees only the charge on Cp.
     - loop bench at every corner (the printed ``vref_ripple_mv`` and ``vrefp_ripple_mv``). The figures that follow
       come from a hand deck, since deleted because no bench ran it, at tt with the transconductor as built (pfd, both pumps, sample_reset,
       transconductor, band DAC and the real bias, div 100 ps behind ref for six cycles): vref moved 0.76 uV peak
       to peak, while vrefp jumped 2.4 mV at each up pulse. The held vprop stepped 19.8 mV (20.0 mV from the pump
       charge over Cp), and the proportional share of the output current step was 5.91 uA, which is gmp (0.30 mS)
       times that step. The loop bench prints the vref and vrefp ripple at every corner
   * - S2
     - A cycle slip during acquisition stays in a running difference that is never cleared, so lock is never
       declared and search_fail is set on a locked loop.
     - breaks cold_start, logic_bench
     - ``rtl/lock_detector.sv``: until lock is declared, the difference is zeroed and the window restarts whenever it
       leaves plus or minus 1. The window is 256 cycles and the time-out 512 cycles.
     - logic bench: every cold start and the relock case pass through acquisition with these rules; the model pulls
       in within a few cycles, so a slip during acquisition is not exercised yet
   * - S3
     - Two unrelated losses of lock, days apart, stop the PLL for good because the loss count is never cleared.
     - breaks relock in the field
     - ``rtl/sequencer.sv``: the failed-attempt and loss counts clear after lock has held 4096 cycles.
     - logic bench: three losses more than 4096 cycles apart all recover, and two losses closer than that set
       search_fail
   * - F1
     - The loop run started with div high, so the detector took t = 0 as a divider edge, dn stayed high for most of
       the first cycles and the printed start error hid it.
     - breaks lock, model_agreement
     - The counter starts just after div fell and both detector flip-flops start cleared. A short run with one late
       reference edge gives the divider's first edge and the reference driver's delay, so the first comparison is
       the set 150 ps.
     - loop bench at every corner: ``initial_phase_error_ps``, ``first_up_ps`` and ``first_dn_ps`` are printed, and
       the bench fails when the first comparison departs from the set error by more than 5 ps
   * - F2
     - The transistor loop ran too slowly to sit in sign-off at every corner.
     - leaves lock unjudged at slow and fast
     - The loop runs at a 2 ps step (1 ps before F9) from a lock point refined by two 8 ns core runs that start from the settled bias,
       for 44 cycles, and its CPU time is printed.
     - loop bench at every corner (``loop_cpu_s``); CPU times in the datasheet ("Verification runs")
   * - F3
     - The fine range (gmi times the window) and the band step (PTAT plus CTAT current over one resistor) came from
       different references, so bands 0 and 1 left a gap at slow, 125 °C.
     - breaks band_overlap
     - ``transconductor`` sets its gain with a feedback divider of resistors that follow rscale like the band DAC's
       resistor, with cascoded inputs so input and feedback devices see the same drain voltages.
     - ico bench: ``band_overlap`` at both temperature ends of every corner
   * - F4
     - Kvco at 5 GHz spread 3.4 times over the corners, more than stored pump codes could hold, and the proportional
       gain moved 1.8 to 3.0 times across the window.
     - breaks bandwidth_high, peaking
     - The transconductor of F3 narrows the corner spread (Kvco at 5 GHz 2.60 to 4.06 GHz/V in the ico bench before
       the trim). A centre trim (a differential pair against vrefp on each side of the feedback) holds gmp within
       1.06 to 1.58 times across the window (model bench), and the codes of bands 0 to 5 were chosen with the model at all three
       corners, so no gain calibration is needed.
     - model bench: ``peaking``, ``bandwidth_low`` and ``bandwidth_high`` at every corner; ico bench:
       ``gm_linearity`` and ``band_overlap``, which the trim costs
   * - F5
     - With low passives at slow, 125 °C the larger feedback current pulled the transconductor's sum node below
       its NMOS cascodes at the window top, so gmi fell there (gm linearity 45.4%, and 39.3% with the trim, whose
       overlap there fell to -2.2%).
     - breaks band_overlap, gm_linearity at a crossing of the passives
     - Npa and Npo widened from 15 and 60 fins to 20 and 80.
     - ``make crossings`` (``doc/crossings.rst``): 13.0% overlap and 23.3% gm linearity there; ico bench at every
       corner
   * - F6
     - A divider of latches has no single operating point, and at fast, 125 °C, 0.665 V the model bench's divider
       deck found none.
     - breaks every model row at that crossing
     - The divider deck starts from zero with its supplies ramped (uic) and leaves two outputs to settle.
     - ``make crossings``: the model bench at fast, 125 °C, 0.665 V; model bench at every corner
   * - F7
     - At N = 8, slow, band 0, the first up pulse moved the held vprop by 9.2 mV against 42.6 mV at N = 16, and the
       loop read 20.65 ps and 181.7 ppm over its last 16 cycles: codes chosen for the narrowest bandwidth above
       5 MHz left the integral path's slow doublet in the measured cycles.
     - breaks lock and lock_frequency at the bottom of the range
     - The model bench runs the loop bench's phase step at every lock point the band search can choose and prints
       ``step_settling`` and ``step_frequency``; the codes were chosen again for them at all three corners.
     - model bench: project rows ``step_settling`` and ``step_frequency`` at every corner; ``make loop-range``
       (N = 8 on transistors at tt, slow and fast). Waveforms read at slow after the change: at N = 8 the first
       sample moves the held vprop by 15.0 mV, the error crosses zero at cycle 17, undershoots to -9.2 ps and stays
       within 0.2 ps of that over the last ten cycles while vint creeps up 0.3 mV (9.51 ps, 25.9 ppm); at N = 16 it
       crosses zero at cycle 11, undershoots to -7.6 ps at cycle 17 and decays to -3.4 ps at cycle 44
       (4.8 ps, 21.7 ppm). Not mended: at N = 8, fast the error still drifts by about 0.2 ps a cycle at
       the end (-8.4 ps at cycle 28, -11.8 ps at cycle 44) while vint rises although dn is the wider pulse, so about
       34 aC a comparison reaches vint beyond the pump's nominal charge; its source was not found, and the model,
       which lacks it, levels off at -4.6 ps
   * - F8
     - The sign-off run took 237 CPU minutes, about 120 minutes on two cores, with the jitter, spacing and flow
       benches still to come.
     - CI past its time limit on two cores
     - 2 ps loop transient and block decks once the cause of the 2 ps failures was found (F9); core runs at 2 ps for
       3.0 ns, checked against 1 ps runs at every corner; the loop bench starts from its stored band's table and two
       refining runs instead of an eight-band sweep; the loop stays 44 cycles, since 36 or 40 cycles fail the
       model's settling rows at slow.
     - ``.ci/run`` prints the CPU minutes of the whole run (118.9 in the sign-off run of commit 4716092, against
       237 for 03b18bc); each bench prints ``bench_cpu_s``, and the datasheet lists them ("Verification runs")
   * - F9
     - A 2 ps transient stopped with "timestep too small" at a reference source corner: with 15 ps edges the
       corners fell on whole steps, and rounding left a step of about 1e-21 s that Newton could not converge.
     - forces a 1 ps step everywhere
     - Reference edges of 16 ps in the loop bench and every block deck with a reference source.
     - loop and model benches at every corner at 2 ps (``doc/failures.rst``, "Cause of the time-step failures at
       2 ps")
   * - F10
     - The model bench's block benches were Python strings with three copies of the reference driver, while the
       plain decks in ``benches/`` were run by no bench.
     - a hand-run deck differs from the one sign-off runs
     - One plain deck a block bench in ``benches/`` (bias settle, pumps, detector, divider, transconductor, pole,
       core), run with its ``.param`` values set by the bench, and one ``reference_driver`` subcircuit; the unused
       decks were deleted.
     - model, ico and loop benches at every corner; ``tests/test_plain_decks.py``
   * - F11
     - The first doubled-wire run lost every model row at all three corners: the jitter estimate's own check
       failed at slow with 0.3 fF and stopped the model bench before it printed anything.
     - a wire-load margin goes unreported
     - A failed estimate prints why and leaves only the jitter rows without a figure; likewise a mismatch seed
       that cannot reach 5 GHz leaves only phase_spacing without one, while a failed run still fails the bench.
     - ``make wires`` (``doc/wire_loads.rst``, run at commit 56d6885 with every bench with corners: every
       model row at both loads, and the jitter estimate's two slow runs, 2.738 and 2.748 ps, in the row's cause,
       since signoff sim lists no value when the tt and fast runs print none).
   * - F12
     - The divider output clocks the Gray edge counter, which a flow timed only on the reference would leave
       unconstrained, and the Gray bits cross into the reference domain.
     - a divider-domain path goes untimed
     - The divider output is its own 880 ps clock, above band 7's 850 MHz at N = 8; the crossing has a max delay of
       one divider period without clock latency and no hold check.
     - flow bench: ``flow_setup_slow`` (its worst path is the Gray counter at 880 ps) and the corner report
   * - T1
     - Settling rows read over cycles 13 to 28 would allow about 5 ps of drift and could not be met without
       breaking bandwidth_high.
     - settling rows unmeetable or bandwidth_high broken
     - The model's settling rows read the last 16 of the loop bench's 44 cycles, as ``lock`` does.
     - model bench: ``step_settling``, ``step_frequency``
   * - T2
     - The ends of a band's reach are not lock points where the vint window ends the band.
     - row reads better than the circuit
     - The step runs at every lock point (each N with each band that reaches N times fref); bandwidth and peaking
       keep the reach ends.
     - model bench: ``settle_n*_band*`` lines in its output
   * - T3
     - Shortening the transistor run on the model's word alone could fail lock_frequency on transistors.
     - breaks lock_frequency
     - The run stays 44 cycles; the lock point's refining runs take the loop's own step (2 ps).
     - loop bench at slow
   * - T4
     - 100 CPU minutes was not reachable with the listed levers.
     - target unreachable
     - Target of 120 CPU minutes for today's content; the cause of the 2 ps failure found first (F9).
     - ``.ci/run`` prints its CPU minutes
   * - T5
     - Moving the Ci fault to a short pump bench would catch the typo, not its effect on the loop.
     - weakens the fault check
     - The Ci fault stays on ``peaking`` in the model bench. The band-DAC fault moved to
       ``range_high_passives_high``, which judges the same top of band 7 in the same ico bench at the fast
       crossing, from two ico runs against six.
     - sign-off faults
   * - H1
     - At lock dn stays wider than up while vint barely moves: 18 to 26 aC a comparison reach Ci beyond the integral
       pump's charge, so the settled offset grows as the integral current falls (30.9 ps at N = 8, fast, band 0).
     - breaks lock at the low codes once settled
     - A 5 ps budget at every lock point, measured by the static charge deck and carried by the model (P1). Three
       attempts on the pump did not reach it (``doc/attempts/``); Ci and the integral current scaled together (M2)
       did: 2.33, 4.22 and 3.98 ps at tt, slow and fast.
     - model bench: project row ``static_offset`` and its ``static_n*_band*_ps`` lines (parameters of commit d47582b
       with the band table of ddd050e); ``make loop-long`` (M2)
   * - P1
     - The steering switches' halves see unequal overdrive and channel charge, and the halves of each pair were
       switched apart (one-fin inverters against three stages). The pump deck holds the switches static and cannot
       see the charge.
     - breaks lock at band 0, step_settling once modelled
     - Each steering switch of the integral pump has its own inverter from the opposite detector output, and the
       static charge deck runs the detector and the pumps at zero phase error at three vint points. Half-size dummy
       switches were tried and left out. The dump follower is now one two-stage amplifier whose input pair and
       mirror sit at equal drain voltages, so dmp stays within 0.25 mV of vint across the window. What remains is
       the charge that the benches' 1 GOhm convergence shunt draws from every node on vint and, at fast, a switch
       timing difference (``doc/failures.rst``).
     - model bench: ``static_v*_icode*_ac`` lines at every corner (the band table's codes; ``make static-charge``
       for every code)
   * - H2
     - Mismatch seed 4 at slow reached 4.94 GHz at the top of band 7 with its band current at 0.71 of nominal, so
       phase spacing had no figure at slow.
     - breaks phase_spacing (no figure), range under mismatch
     - The wider band span (P2) brings seed 4 to 5.45 GHz in band 7, and the spacing bench now reaches 5 GHz with
       every seed at every corner, so phase_spacing is met at slow. The band current's sigma is still 18.6 to 33%
       against the 4% budget: the wide reference chain and bias that met it were withdrawn twice for their
       operating point (``doc/failures.rst``). The highest bottom of band 0 over the seeds missed 2.5 GHz (seed
       13, whose transconductor current at the window bottom is large: its first stage's load offsets). The band
       DAC's base went from 0.14 to 0.10 mA, which the nominal range's margin at the bottom allowed, and every seed's
       band 0 now bottoms out under 2.5 GHz at every corner.
     - spacing bench at every corner: ``phase_spacing``, ``mismatch_range_high``, ``mismatch_range_low``,
       ``band_current_sigma_pct``
   * - P2
     - Base, steps and gmi all scale with 1/R, so the ratio of the fast, high-passive top of band 7 to the slow,
       low-passive bottom of band 0 stays near 1.9, while both crossings with a 3-sigma seed need about 2.3.
     - breaks range at the crossings
     - The band DAC's steps and the transconductor's gain are a quarter larger and the base lower (0.10 mA), so the
       ratio is 2.55 (5.32 and 2.09 GHz) with overlap at least 15.1%. The specification's three-bit band DAC rules
       out a fourth bit. The pump codes were chosen again with the model at the three corners.
     - project rows ``range_high_passives_high`` and ``range_low_passives_low`` (ico bench at both crossings);
       ``make crossings`` (``doc/crossings.rst``)
   * - P3
     - One 5-count window served both end bands: band 0 was refused where it would lock, and a band 7 that cannot
       reach was accepted, so search_fail waited for two time-outs.
     - breaks cold_start at a crossing, late search_fail
     - ``rtl/sequencer.sv`` takes band 0 up to 24 counts above 64 and band 7 only 1 count below, from the smallest
       reach of the ico bench over the corners with the wider span and the 0.10 mA base (slow, 125 °C: 24.6 and 2.5
       counts).
     - logic bench: ``band0_inside_reach``, ``band0_beyond_reach``, ``band7_inside_reach``, ``band7_beyond_reach``
       (refused 322 cycles after run), and ``manual_band_beyond_reach``, which keeps the lock detector's fault
       covered; ico bench ``band0_reach_counts`` and ``band7_reach_counts``
   * - P2a
     - With the pump codes chosen at the three corners only, the crossings of the specification's ranges move the
       bands under them. At d8d1fd9, with fast transistors and high passives band 5 reached 56.3 MHz of bandwidth,
       and with slow transistors jitter, step_frequency and peaking missed at one crossing or both.
     - breaks bandwidth_high, jitter, step_frequency and peaking at three crossings
     - Not mended by codes. On the present cells (0947f16) jitter and peaking are met at both slow crossings and
       step_frequency at -40 °C. Still missed: bandwidth_high (41.1 MHz, band 6) and gm_linearity (30.56%, 125 °C)
       with fast transistors and high passives, step_frequency (167.5 ppm, N = 16, band 3) with slow transistors
       and low passives, each in ``signoff/pending``. Codes calibrated at the lock band are the planned mend.
     - ``make crossings`` (``doc/crossings.rst``, runs of 0947f16); datasheet, "Crossings of the specification's
       ranges"
   * - M1
     - The pump deck at tt with the specification's 16 seeds put the proportional current at 0.22 to 2.78 times
       nominal and the integral current at 0.19 to 2.90 times, and 7 of 16 seeds missed a bandwidth or peaking row.
     - breaks bandwidth, peaking and settling on mismatched parts
     - Every device that sets a loop gain sized for matching: degenerated unit elements in both pumps, a pump
       reference from a vdd divider, the transconductor's sum side six times its reference side. Band 5 takes (1, 11)
       for its reach at tt on low-band-current seeds. Four of the five mismatch rows are met; the widest bandwidth
       is band 2 at the bottom of its reach, which three recorded attempts show out of reach with stored codes
       (``doc/failures.rst``), pending until the codes are calibrated at the lock band. Figures in the README.
     - mismatch bench at tt (cells of commit 1066728): project rows ``mismatch_*``; ``signoff/pending``
   * - M2
     - The model read 22.7 ps of static offset at N = 12, band 1, fast, while the transistor loop there read 4.9 ps at
       cycle 150, still rising.
     - the model's static_offset row misses on a charge the loop does not carry
     - Ci and the integral current scaled together (16 pF, 4 µA a code); the static charge deck at a 1 ps step. The
       deck's shunt is now 10 GOhm (O8), and the loop keeps 1 GOhm, since its operating point does not solve at
       every corner without it (``doc/failures.rst``). The loop's 2 ps step moved a comparison's
       integral charge by up to 14 aC, so ``make loop-long`` runs at 1 ps: +0.90 ps (N = 8, band 0) and +1.33 ps
       (N = 12, band 1) at cycle 150 against the model's 2.89 and 3.02 ps, within the 2 ps aim there, but both runs
       still move with vbpump, so agreement with a settled loop is not yet shown
       (pending; datasheet, "Longer loop runs").
     - ``make loop-long`` at N = 12, band 1 and N = 8, band 0, fast (cells of commit 1066728, 150 cycles, 1 ps);
       model row ``static_offset``
   * - Q3
     - At lock both pulses last the reset width, and the code mirrors in weak inversion gave an integral up/dn
       difference of about 60% sigma, about 35 ps of offset; the dump follower's fixed 2 µA sink was overrun at
       higher codes.
     - breaks the lock row on mismatched parts
     - Matching by size: the integral up/dn difference reads 2.3% sigma at icode 1 over the 16 seeds, and the static offset with each seed's difference read 4.76 ps at worst (seed 9, cells of commit 1066728), a
       figure that left out each seed's own static charge (O1). The follower's sink
       went to 8 µA with the scaled current. The proportional pump's idle steering passed a fixed +0.96 fC a
       comparison, which moved the loop's lock point; it now runs into source followers servoed to the pump node
       (-79 to +63 aC over pcode 3 to 15 and the corners), and the loop bench meets the lock rows at tt, slow and
       fast (``doc/failures.rst``, "Proportional pump: servoed source followers").
     - mismatch bench at tt: ``mismatch_static_offset``, ``integral_difference_icode*_sigma_pct``; loop bench
       ``lock_tt``, ``lock`` (cells of commit 1066728)
   * - W1
     - With 0.3 fF on every local net the static charge at slow grows from 16.0 to 17.7 aC a comparison to 20.6 to
       29.7 aC (icode 1), and static_offset reads 6.46 ps against 5 ps. Most of it comes from the loads on the
       detector's flip-flop and reset nets (deck copies with the load doubled on one group of nets at a time).
     - breaks static_offset at slow once the wires are drawn
     - Not mended. The detector's output stage must give each steering pair halves whose crossing does not move with
       the load on its internal nets.
     - ``make wires`` (``doc/wire_loads.rst``, runs of 0947f16); ``signoff/pending`` row ``wires:slow:static_offset``
   * - O1
     - The static charge deck on the seeds' own netlists (tt, window centre, icode 1, cells of c0d41ba) read -724 to
       +510 aC a comparison, sigma 317 aC, against -3.3 aC nominal: the dump follower's offset times the drains of
       every unit and switch on xu and xd, about 26 fF. The mismatch bench added only the up/dn difference to the
       nominal charge and read 4.76 ps.
     - breaks the lock row on most mismatched parts (14 to 177 ps settled)
     - Each code bit steers its own units on its own nodes, a disabled bit's nodes held at dmp, so only the enabled
       units' drains move onto vint; the follower's pair and mirror at 192 fins; the detector at three times its
       fins. The mismatch bench runs every seed's own static charge decks at the three window points and both
       integral codes in use, and carries them into each seed's model: ``mismatch_static_offset`` 10.99 ps at worst (seed 8) against 20 ps, the charge's sigma 14.8 to 17.9 aC at icode 1 (cells of commit e0c254c). ``make loop-mismatch`` runs
       the worst seed on transistors (seed 14, see the datasheet).
     - mismatch bench at tt: ``mismatch_static_offset``, ``static_charge_*``; ``make loop-mismatch``
       (datasheet, "Static phase offset")
   * - O4
     - The plan's 25 aC sigma at 4 µA plus 5 ps nominal gives 23.75 ps at 3 sigma, and at the fast corner's cscale 0.8
       the integral unit falls to 3.28 µA while C_x·ΔV does not.
     - the plan's own budget misses the lock row
     - |Q_nominal| + 3 sigma at most 66 aC at icode 1 and every window point, printed by the mismatch bench:
       45.9, 49.9 and 56.5 aC at the window bottom, centre and top at icode 1; at icode 2 the sigma is 34 to 44 aC, more than twice icode 1's, not yet explained.
     - mismatch bench at tt: ``static_charge_worst_ac``, ``static_charge_*_nominal_3sigma_ac``
   * - O7
     - C_x is about 20 fF with every unit's drain on xu and xd, so the idle level needed 0.8 mV sigma; an auto-zero on
       the bias's phases would switch inside the pulses, and a cascode does not fit the headroom.
     - the plan's remedies did not fit
     - Per-bit steering takes C_x with the code. A chopped follower (attempt 1 in ``doc/failures.rst``) left 2 to
       7 mV of unchopped offset and needed four times the deck's CPU, so it was withdrawn. No cascode was tried. The
       three topologies and their figures are in ``doc/failures.rst``.
     - static charge decks per seed (scratch runs named in ``doc/failures.rst``); mismatch bench at tt
   * - O8
     - The per-seed decks would run only at the stored codes and at tt, the deck keeps its 1 GOhm shunt (4 to 9 aC),
       and 150-cycle runs still drift.
     - the worst case goes unmeasured
     - The seeds' decks run at icode 1 and 2, the codes of the band table, until the calibration picks codes at run
       time. The deck's shunt went to 10 GOhm, the weakest at which it solves at every corner; the mismatch bench runs
       the nominal decks at tt without it and prints its share (-0.8 to -1.7 aC at icode 1 at 10 GOhm, where 1 GOhm drew 7 to 16 aC). ``make loop-mismatch`` compares the worst
       seed's transistor loop with the model cycle by cycle.
     - mismatch bench at tt: ``static_shunt_share_*``; ``make loop-mismatch``
