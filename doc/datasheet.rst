Nasrel datasheet
================

Nasrel multiplies a 312.5 MHz reference by N = 8, 10, 12, 14 or 16 and gives eight phases of the 2.5 to 5.0 GHz
result, 45° apart, to four receive lanes. It is a pre-layout design on the ASAP7 predictive kit at 0.7 V ±5% from
-40 to 125 °C. Every analog block is a transistor schematic. The logic that starts and watches the PLL is
SystemVerilog, simulated against the loop model. In the transistor runs its outputs are held at the rails as static
register values.

Architecture
------------

The proportional path is a sample-reset filter with two capacitors, swapped on every falling edge of the reference,
so the oscillator sees a staircase control with no ripple pole. The integral path is a plain charge pump on one
capacitor. A transconductor sums both paths with a band DAC into the control current of a four-stage
pseudo-differential ring oscillator (ICO) starved at both rails. Its gain is set by a feedback divider of resistors,
so the fine range of a band follows the band DAC's steps over the passive spread, and a centre trim holds its
proportional gain within 1.06 to 1.58 times across the control window (model bench).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - ref
     - in
     - 312.5 MHz reference, rail to rail
   * - enable
     - in
     - 1 turns on the bias and lets the ring run; 0 holds the ring stopped in its start state
   * - settle
     - in
     - 1 bypasses the filter resistors of the bias and of the band DAC's output gates (held during the 32-cycle start-up wait)
   * - preset
     - in
     - 1 holds vint at vref and both Cp in reset (open loop for the band search)
   * - band[2:0]
     - in
     - oscillator band, 0 (lowest) to 7
   * - nsel[2:0]
     - in
     - divide ratio N = 8 + 2·nsel, nsel = 0 to 4
   * - icode[3:0]
     - in
     - integral pump current, 4 µA a step
   * - pcode[3:0]
     - in
     - proportional pump current, 5 µA a step
   * - ph0 to ph7
     - out
     - eight output phases, ph(k) lags ph0 by k/8 of a period, each into 12 fF of lane load
   * - div
     - out
     - divided clock, for the logic's counters

The logic's own pins face the system. Its analog outputs (enable, settle, preset, band, nsel, icode, pcode) drive
the pins of the same names above, and div comes back to it from the PLL.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ref_clk
     - in
     - the 312.5 MHz reference, which clocks every register but the divider count
   * - rst_n
     - in
     - asynchronous reset, active low, released through two flip-flops on ref_clk
   * - div
     - in
     - divider output, asynchronous to ref_clk
   * - reg_addr[3:0], reg_wdata[15:0], reg_write
     - in
     - register port, written on a ref_clk edge with reg_write high
   * - reg_rdata[15:0]
     - out
     - read data, registered one cycle after reg_addr

Start-up sequence
-----------------

The logic (``rtl/``, top module ``nasrel_logic``) runs on the reference and drives every analog pin from a register.
After ``run`` is written to the control register it steps through the states below. The cycle counts are reference
cycles of 3.2 ns.

.. list-table::
   :header-rows: 1

   * - state
     - pins
     - length
   * - settle (1)
     - enable, settle and preset high
     - 32 cycles, the bias wait
   * - wait (2) and count (3), five times
     - settle low, preset high, band under test
     - 8 cycles to let the band settle, then divider edges counted against 64 reference edges
   * - acquire (4)
     - preset low, the band's icode and pcode applied
     - until lock, at most 512 cycles
   * - locked (5)
     - as acquire
     - while the lock detector holds
   * - fail (8)
     - preset high
     - until restart

The band search is binary over band[2:0]. The band it chooses and that band's upper neighbour are then both counted,
and the one whose count is nearer 64 is kept, so band 0 and band 7 are always counted before they are chosen.
When the two counts lie either side of 64 the nearer band is kept at any distance, since each band reaches more
than half a band step either side of its count while adjacent bands overlap. Otherwise the kept count must lie
within a limit of 64, or search_fail is set at the end of the search, before any acquisition.

.. list-table::
   :header-rows: 1

   * - kept band and count
     - limit in counts (sequencer parameter)
     - counts accepted
   * - band 0, above 64 (target below its centre)
     - 24 (``LOW_END_RANGE``)
     - 65 to 88
   * - band 7, below 64 (target above its centre)
     - 1 (``HIGH_END_RANGE``)
     - 63
   * - any other band or count
     - 5 (``FINE_RANGE``)
     - 59 to 69

The end limits follow how far each end band tunes from its count. A band counted with vint preset at vref reaches
every target from the one at which it counts 64 f(vref) / f(0.20 V), the bottom of the vint window, to the one at
which it counts 64 f(vref) / f(vdd - 0.25 V), the top. The ico bench runs bands 0 and 7 at vref and prints the
distance of these counts from 64 as ``band0_reach_counts`` and ``band7_reach_counts``. Band 0 reaches about eight to ten times further below its centre than
band 7 reaches above its own, and both reaches are smallest at slow, 125 °C, where vref sits lowest in the window.

.. list-table::
   :header-rows: 1

   * - corner
     - vref
     - band 0 at vref
     - band0_reach_counts
     - band 7 at vref
     - band7_reach_counts
   * - tt, -40 °C
     - 0.3249 V
     - 2.1061 GHz
     - 33.28
     - 6.7411 GHz
     - 4.24
   * - tt, 125 °C
     - 0.3237 V
     - 2.1595 GHz
     - 28.75
     - 6.3417 GHz
     - 3.39
   * - slow, -40 °C
     - 0.3082 V
     - 2.0479 GHz
     - 27.89
     - 6.3511 GHz
     - 3.34
   * - slow, 125 °C
     - 0.3065 V
     - 2.0829 GHz
     - 24.56
     - 5.8267 GHz
     - 2.50
   * - fast, -40 °C
     - 0.3416 V
     - 2.1396 GHz
     - 38.75
     - 6.9698 GHz
     - 5.07
   * - fast, 125 °C
     - 0.3410 V
     - 2.2178 GHz
     - 32.95
     - 6.7220 GHz
     - 4.23

Figures from the ico bench at tt, slow and fast, both temperature ends, in the release run of commit d8d1fd9
(schematic, band DAC base 0.10 mA).

``LOW_END_RANGE`` is the smallest band 0 reach rounded down. The count can read one edge high or low, so a target
up to 0.56 count beyond the reach of band 0 at slow, 125 °C can still be accepted, and the acquisition time-out
then catches it. A lower limit would refuse targets that band 0 does reach. 2.5 GHz at N = 8 with slow transistors
and low passives at -40 °C lies 9.1 counts above band 0's centre there (band 0 at vref 2.8545 GHz, ico bench at that
crossing in the same run). ``HIGH_END_RANGE`` is the smallest band 7 reach
rounded down and less one count, so a count that reads one high never passes a band 7 that cannot reach. Band 7 is
held to this limit only for a target above its centre, which lies above 5.8 GHz at every corner, so no output
frequency of the specification is refused by it. A band 7 that tops out below the target is refused at the end of
the search. In the logic bench a target 1.5 counts beyond the
limit sets search_fail 322 cycles after ``run`` is written, where two failed acquisitions would take 1,632 cycles. Both end limits must be retuned whenever the band DAC changes.

A cold start at N = 8, 12 or 16 locks 2.08 µs after ``run`` in the logic bench at the stored tt model parameters, and the model bench gives the slowest of the three at
each corner. The logic bench runs cocotb in Icarus against the model, and its tt parameters
(``tests/cases/model_tt.json``) come from a model bench run at tt on the cells of commit 727be8c, the present ones. The model starts from settled analog blocks. A scratch start-up deck of the bias, band DAC,
transconductor and ICO from enable at slow (not a bench) showed the band DAC's current within 1% 85 ns after enable
and 0.49% low at the end of the 32-cycle wait, and a tail of 0.4% that decays over about 2.4 µs once settle falls
and its output gates are filtered again.

Lock detection
--------------

A signed running difference of reference and divider edges is kept. Until lock is declared the difference is zeroed
and the window restarts whenever it leaves ±1, so a cycle slip during acquisition does not stay in it.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - lock declared
     - 256 cycles within ±1
   * - failed attempt
     - no lock 512 cycles after preset falls, followed by a new search
   * - loss of lock
     - difference outside ±1 once locked (at ±2 or beyond)
   * - counts cleared
     - after 4096 cycles of lock
   * - search_fail
     - two failed attempts, or two losses with relock on, without 4096 cycles of lock between them

Modes
-----

* Auto band search (control bit 1, set at reset) runs the sequence above.
* Manual band (bit 1 clear) skips the search and acquires in the band register's band. A failed attempt or a loss
  restarts acquisition in that band after 8 cycles of preset.
* Relock on loss of lock (bit 3, set at reset) returns to the search after a loss. With it clear, the loop keeps
  running in its band (state track) and lock can be declared again.
* Open loop (bit 4) keeps preset high after the search, so vint stays at vref and no lock is declared.
* Every N from 8 to 16 in steps of 2 is set by nsel in the divide register.

Register map
------------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
     - reset
   * - 0x0
     - control
     - [0] run, [1] auto band search, [2] restart (write only), [3] relock on loss of lock, [4] open loop
     - 0x000a
   * - 0x1
     - divide
     - [2:0] nsel, N = 8 + 2·nsel. Codes 5 to 7 are refused: nsel keeps its value and the invalid nsel flag is set
     - 0x0004
   * - 0x2
     - band
     - [2:0] manual band
     - 0x0000
   * - 0x3
     - status (read only)
     - [0] locked, [1] loss of lock (sticky), [2] search_fail, [3] invalid nsel (sticky), [6:4] band in use, [11:8]
       sequencer state
     - 0x0000
   * - 0x4
     - counts (read only)
     - [8:0] last search count, [13:12] failed attempts, [15:14] losses
     - 0x0000
   * - 0x8 to 0xf
     - pump 0 to 7
     - [3:0] icode, [7:4] pcode of each band
     - 0x31, 0x41, 0x51, 0x62, 0x81, 0xb1, 0xf2, 0xf2

A restart clears search_fail, both sticky flags and the counts, and starts again from the bias wait.
The reset pump codes were chosen with the loop model at all three corners. Every lock point that the band search
can choose (each N with each band that reaches N times fref inside the vint window) must settle a 150 ps phase step
to within 20 ps and 100 ppm over the last 16 of 44 reference cycles, with peaking under 1.3 dB and the widest
bandwidth under 19.5 MHz over each band's reach inside the 2.5 to 5.0 GHz output range. Band 5 serves 5 GHz at the
slow corner, and at tt only on a part whose band current runs low, where the mismatch bench put its former codes
(3, 15) at 37.2 MHz; it now takes (1, 11), 8.8 to 9.2 MHz and 32 ppm at slow and 22.6 MHz at its widest over the
mismatch seeds at tt, under band 2's 22.8 MHz there (``model/codes.py``). Bands 6 and 7 reach no output frequency at the three corners and keep the codes of the earlier table. The codes were
not chosen at the crossings of the specification's ranges, where band 5 then reaches 54 MHz (``doc/crossings.rst``).

Logic layout
------------

The logic goes through the stock OpenROAD flow for ASAP7 by one script (``flow/run.py`` with ``flow/config.mk`` and
``flow/constraint.sdc``). Synthesis maps against the slow Liberty, and every later step times the slow and fast
corners together with a 5% derate on every delay and a hold margin of 20 ps. The reference is a 3.2 ns clock. The
divider output clocks the Gray edge counter and is constrained as its own clock of 880 ps, a little faster than the
850 MHz of band 7 at the top of the vint window (fast, -40 °C) divided by 8. The Gray bits into the first synchroniser flop are held to one divider period by a
max delay without clock latency, and the asynchronous reset input is a false path, since each domain releases it
through its own two flops. The register port and the analog pins take a fifth of the reference period outside.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - detailed-routing violations
     - 0
     - 0
   * - worst setup slack, slow
     - at least 0
     - 485.5 ps
   * - worst hold slack, slow
     - at least 0
     - 51.7 ps
   * - worst setup slack, fast
     - at least 0
     - 700.4 ps
   * - worst hold slack, fast
     - at least 0
     - 23.6 ps
   * - standard cells, area, utilisation
     -
     - 1802 cells, 206.1 µm², 44.8% utilisation of the core

The slacks come from the flow's final database
with its extracted parasitics, timed at each corner alone, and agree with the flow's own worst slack over both.
``doc/routed_logic.png`` shows the routed block (metals M1 to M6), drawn by ``doc/routed_logic.py`` from the flow's
GDS of the release run of d8d1fd9 (``make layout-plot``, with the klayout module of ``$PYTHON_EXE``). The flow's
output (``6_final.odb``, ``6_final.def``, ``6_final.gds``, ``6_final.v``, ``6_final.spef``, its logs and reports)
stays in the bench's run folder under ``orfs/`` (``build/flow/spec/flow/tt/orfs/`` after ``make flow``,
``build/signoff/nasrel/spec/flow/tt/orfs/`` after a sign-off run) and is never committed. The flow's make target
``lvs`` fails as installed and is not used. Figures from the flow bench in the release run of commit d8d1fd9.

Performance
-----------

The figures are from the transistor schematics at the corner named, or from the model fitted to them where the
row says so. No layout is extracted on this kit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - where
   * - lowest frequency of band 0
     - at most 2.5 GHz
     - 1.51 GHz
     - slow, 125 °C
   * - highest frequency of band 7
     - at least 5.0 GHz
     - 6.06 GHz
     - slow, 125 °C
   * - the same two at the passive crossings (project rows)
     - 2.5 and 5.0 GHz
     - 2.09 GHz (slow, passives -20%, 125 °C) and 5.32 GHz (fast, passives +20%, 125 °C)
     - crossings
   * - smallest adjacent band overlap
     - at least 10%
     - 29.7%
     - slow, 125 °C
   * - ring tap swing
     - at least 80% of vdd
     - 103.3%
     - every corner
   * - gmi departure from its value at vref
     - at most 30%
     - 26.4%
     - fast, 125 °C
   * - largest divider-to-reference offset, last 16 of 44 cycles after a 150 ps step (loop bench, N = 16)
     - at most 20 ps
     - 4.40 ps tt, 5.15 ps slow, 0.53 ps fast
     - tt, slow and fast
   * - mean frequency error over the same cycles (loop bench, N = 16)
     - at most 100 ppm
     - 47.3 ppm tt, 43.2 ppm slow, 6.0 ppm fast
     - tt, slow and fast
   * - the same two figures after 150 cycles at fast (``make loop-long``)
     - 20 ps, 100 ppm
     - 0.52 ps and 1.3 ppm at N = 8, band 0; 0.89 ps and 7.6 ppm at N = 12, band 1
     - fast
   * - reference spur at 312.5 MHz offset (loop bench)
     - at most -35 dBc
     - -79.9 dBc
     - worst of tt, slow and fast
   * - power at 5 GHz, buffers and lane loads included (loop bench)
     - at most 20 mW
     - 4.88 mW (6.48 mW at fast)
     - tt
   * - closed-loop peaking, worst band (model bench)
     - at most 1.5 dB
     - 0.74 dB
     - slow
   * - closed-loop bandwidth, narrowest and widest band (model bench)
     - 4 to 20 MHz
     - 9.2 to 14.2 MHz tt, 6.9 to 11.2 MHz slow, 11.2 to 19.5 MHz fast
     - every corner
   * - largest offset after a 150 ps step, last 16 of 44 cycles, worst lock point of every N and band (model bench)
     - at most 20 ps
     - 10.9 ps tt, 14.5 ps slow, 8.3 ps fast
     - every corner
   * - mean frequency error over the same cycles, worst lock point (model bench)
     - at most 100 ppm
     - 19.7 ppm tt, 91.9 ppm slow, 24.9 ppm fast
     - every corner
   * - settled offset with the static charge, worst lock point (model bench)
     - at most 5 ps
     - 2.09 ps tt, 4.32 ps slow, 3.49 ps fast
     - every corner
   * - cold start with band search to lock, N = 8, 12 and 16 (model bench, logic against the model)
     - at most 4 µs
     - 2.08 µs
     - every corner
   * - model against transistors, largest difference of the phase-step responses (loop bench)
     - at most 20%
     - 13.7%
     - fast

The loop and model bench figures come from their runs on the cells of commit 1066728 (schematic; the model at tt and
fast ran before band 5 took (1, 11), which no lock point at those corners uses, so their pump units were read at
band 5's former codes (3, 15)), and the range rows from the release
run of d8d1fd9. The pump codes were chosen at the three corners only, and at the crossings of
the specification's ranges some rows miss (``doc/crossings.rst``).

Verification runs
-----------------

Loop bench
~~~~~~~~~~

The loop bench (``benches/loop.py``, bench ``loop``) first runs the bias through its 32-cycle settle. It then takes
the band that the band search chooses for N times fref at the corner (stored in the bench, since the eight-band
sweep that found it cost more CPU than the sign-off run can spare), runs that band's three core points with the
model's block benches, and pins the lock vint with two 8 ns core runs 10 mV either side of the estimate, at the
loop's own step and from the settled bias. It then solves the operating point with the counter held and starts the
counter just after div fell, with both detector flip-flops cleared. The band DAC's nodes are left to the run's own
operating point on the settled bias, and the run carries the same 1 GOhm shunt on every node as the core runs,
because the DAC's filtered output gates hold their start for microseconds (``doc/failures.rst``, "Loop start
against the filtered band DAC gate"). A short run with one late reference edge gives the divider's first edge and
the delay of the reference driver, so the detector's first comparison is the reference leading the divider by
150 ps. The whole PLL then runs 44 reference cycles at a 2 ps step with the band's stored pump codes, and the last
16 are measured. The bench prints the widths of the first up and dn pulses (210 ps and 60 ps at tt at N = 16), so
a start on the wrong branch shows in the table. N comes from ``NASREL_RATIO`` (16 in sign-off), and
``make loop-range`` runs N = 8 at every corner.

.. list-table::
   :header-rows: 1

   * - N
     - corner
     - band
     - codes (icode, pcode)
     - lock vint
     - phase error
     - frequency error
     - model error
     - CPU time of the loop transient
     - run
   * - 16
     - tt
     - 4
     - 1, 8
     - 0.3315 V
     - 4.40 ps
     - 47.3 ppm
     - 11.5%
     - 21.9 min
     - loop bench, commit 1066728
   * - 16
     - slow
     - 5
     - 1, 11
     - 0.2806 V
     - 5.15 ps
     - 43.2 ppm
     - 7.8%
     - 23.5 min
     - loop bench, commit 1066728
   * - 16
     - fast
     - 4
     - 1, 8
     - 0.3233 V
     - 0.53 ps
     - 6.0 ppm
     - 13.7%
     - 22.8 min
     - loop bench, commit 1066728
   * - 8
     - tt
     - 0
     - 1, 5
     - 0.3648 V
     - 8.89 ps
     - 38.5 ppm
     - 2.6%
     - 13.0 min
     - ``make loop-range`` command, commit 3bad69b
   * - 8
     - slow
     - 0
     - 1, 5
     - 0.3631 V
     - 9.51 ps
     - 25.9 ppm
     - 7.7%
     - 11.1 min
     - ``make loop-range`` command, commit ff2447a
   * - 8
     - fast
     - 0
     - 1, 5
     - 0.3795 V
     - 11.85 ps
     - 69.4 ppm
     - 4.9%
     - 13.3 min
     - ``make loop-range`` command, commit 3bad69b

The N = 16 runs shared the machine with four to six other runs. The N = 8 rows of
``make loop-range`` were made with earlier cells (the 0.14 mA band DAC base and earlier band span, pump codes, band
DAC and integral pump) and have not been repeated. At d8d1fd9, before the integral path was scaled and the pumps
and transconductor sized for matching, the release run read 3.65, 6.63 and 0.52 ps and 40.4, 0.93 and 10.2 ppm at
tt, slow and fast, with the model within 3.5, 3.7 and 3.3%.

The waveforms of the N = 16 runs above (up, dn, both Cp plates, vint, vprop, vrefp, the proportional pump's output
and its two idle nodes du and dd, and the integral pump's dump node dmp, read cycle by cycle) show the following.

* The first comparison has the reference 150 ps ahead, with the first up pulse 210, 233 and 195 ps wide against dn
  60, 83 and 45 ps at tt, slow and fast.
* The error falls a little more slowly than the model's (96.7 ps at cycle 4 at tt against 81.6 ps in the model;
  the largest difference, 11.5% of the step at tt, falls in cycles 4 to 8), runs past zero near cycle 23 and levels
  off: at tt at -4.40 ps over the last five cycles (the model -4.15 ps), at fast at +0.39 ps over the last ten (the
  model -2.73 ps and still moving). At slow it reads -5.15 ps at cycle 44 and has moved 0.14 ps over the last ten
  cycles (the model -3.55 ps); the 150-cycle run at slow is in "Longer loop runs".
* The held vprop sits 1.0 to 1.2 mV below vrefp at the end at every corner, whatever the last offset (-4.4 ps at
  tt, +0.4 ps at fast), where it sat 3 to 4 mV above vrefp at zero error before the proportional pump's idle
  steering was servoed (``doc/failures.rst``, "Proportional pump: servoed source followers").
* du and dd, read three quarters of a period after each reference edge, sit within 8 mV of the pump node over the
  whole run and 4.5 to 7.1 mV and -1.5 to -2.9 mV from it at the end, so their charges on xu and xd partly cancel.
  At each comparison du falls by 100 to 180 mV for the up pulse and is back within 0.1 mV of its level 160 ps after
  the edge at tt; dd rises the same way. The servos' gates were not recorded.
* dmp, read at the same point, stays within 0.1 mV of vint from cycle 13 at every corner (up to 0.56 mV off while
  up is wide). vrefp moves by 0.53,
  0.52 and 0.63 mV over the measured cycles at tt, slow and fast. ``doc/lock_tt.png`` shows the tt run's phase
  error, vint and the held proportional voltage beside the model's trajectory (``doc/plots.py`` from that run).

Longer loop runs
~~~~~~~~~~~~~~~~

``make loop-long`` runs the loop bench for 150 cycles (``NASREL_CYCLES``, 44 in sign-off) at fast at N = 12, band 1
(vint near the window top, icode 1) and N = 8, band 0, where the integral current is smallest and the static charge
shows as a settled offset. It runs at a 1 ps step (``NASREL_STEP``), about 95 CPU minutes a run, and is not part of
CI. The runs below are on the cells of commit 1066728 (schematic), before the integral pump steered each code bit on
its own nodes, and were not rerun since. They ran through a copy of the
configuration with ``patience = 3`` so that the bench's time-out did not stop them on a shared machine. The model's
static offsets beside them are the model bench's at fast on the same cells (``static_n12_band1_ps``,
``static_n8_band0_ps``).

* fast, N = 8, band 0 (codes 1, 3, lock vint 0.4034 V): the error falls from 150 ps to 1.84 ps at cycle 30, rises to
  2.61 ps at cycle 60 and then falls to 0.90 ps at cycle 150, still moving 0.017 ps a cycle over the last ten while
  vint rises about 0.1 µV a cycle. The model puts it at +2.89 ps, 1.99 ps away at cycle 150.
* fast, N = 12, band 1 (codes 1, 4, lock vint 0.4845 V): the error falls to 2.08 ps at cycle 30, rises to 3.24 ps
  at cycle 50 and falls to 1.33 ps at cycle 150, still moving 0.011 ps a cycle. The model puts it at +3.02 ps,
  1.69 ps away.
* In both, dmp stays within 0.1 mV of vint, vprop sits 1.0 mV below vrefp, alternating by 60 µV between the two Cp
  plates, and du and dd sit 2.2 to 2.6 mV and -2.6 to -2.9 mV from the pump node at the end, their servos still
  drifting by under 0.01 mV a cycle.

Neither run has settled at cycle 150, and both move away from the model. The pump reference moves with them. The
bias alone, run for 1000 cycles at fast after its settle (scratch copy of the bias settle deck), brings vbpump down
0.49 mV within about 100 cycles and holds it there. In 30-cycle copies of the N = 8 loop vbpump fell 1.5 mV and was
still falling 0.04 mV a cycle, so the loop around it, where vbpump feeds both pumps, moves it further than the bias
settle shows. The model's parameters come from block runs of a few cycles from the settle state, so they describe
the loop before that move. The loop bench now records vbpump, which the two long runs did not. The same points at a
2 ps step (commit 1066728) read +0.48 and +0.59 ps at cycle 150. The 2 ps step moves a comparison's integral charge
by up to 14 aC with a sign that follows where the edges fall on the time grid, while at 1 ps the switch charge of a
copy of the N = 8 run is within about 3 aC of the static charge deck at the same error (``doc/failures.rst``, "Model
static offset against the long loop runs"). The model is within 2 ps of both 1 ps runs at cycle 150, and whether it
is within 2 ps of a settled loop is not shown, since these runs do not reach one.

``make loop-long`` also takes ``NASREL_RATIO`` and ``NASREL_BAND``. The sign-off run at slow (N = 16, band 5,
codes 1, 11), whose last ten cycles still moved 0.14 ps, was run for 150 cycles as well on the same cells: the error
holds -4.95 to -5.0 ps from cycle 60 to 105 and then eases to -5.53 ps at cycle 150, moving 0.01 ps a cycle over
the last ten while vint rises 0.2 µV a cycle and dd drifts from -3.0 to -4.4 mV off the pump node, so it heads a
little beyond -5.5 ps and has not quite settled. The model puts that lock point at -2.99 ps, 2.5 ps nearer zero, as
at fast. dmp stays within 0.01 mV of vint from cycle 45.

Frequency step
~~~~~~~~~~~~~~

The loop bench also has a second case, printed as project figures, in which the loop starts in lock with the first
comparison aligned and the reference 1% fast. The model runs it at every corner (``frequency_step_model_peak_ps``:
220.7 ps tt, 149.0 ps slow, 190.0 ps fast in the release run). On transistors it costs about 12 minutes of CPU a
corner, more than the sign-off run can spare on two cores, so ``make frequency-step`` runs it beside the first case
at tt. In its last run (commit c8b15b2, with earlier pump codes and cells) the offset rose over 20 cycles to
212.7 ps on transistors against 207.6 ps in the model, largest difference 5.4% of the peak, and it was still at its
peak at the end, since the integral path needs about 14 mV of vint for the new frequency
(``doc/frequency_step_tt.png``). In the same run vrefp rose from 324 to 333 mV while the held vprop rose to 370 mV,
since the held charge keeps one sign. The model holds vrefp fixed. That run has not been repeated with the present
cells.

Model bench
~~~~~~~~~~~

The model bench (``benches/loop.py model``) runs the block benches at the corner, each a plain ngspice deck in
``benches/`` (bias settle, both pumps, the detector's reset width, the divider delay, the static charge deck at the
band table's integral codes, the transconductor's DC curves with gmp at five vint points, the signal-path pole from
vint to the starver gates at the same points, and three vint points of every band in the core deck), and fills the
edge-by-edge model in ``model/`` with them. The model gives the closed-loop bandwidth and peaking of every band at
both ends of its reach inside the 2.5 to 5.0 GHz output range, with each band's stored pump codes. It runs the loop
bench's 150 ps step for 44 cycles at every lock point that the band search can choose (each N with each band that
reaches N times fref inside the vint window), read over the last 16 cycles as the loop bench reads the transistors
(``settle_n*_band*`` lines). The logic in ``rtl/`` runs a cold start against it at N = 8, 12 and 16. The pump codes
were chosen with the model at all three corners for the two settling rows with the widest bandwidth under 19.5 MHz
(``model/codes.py``). The narrowest band is 6.9 MHz (band 4, slow). The transconductor's gmp is 2.3 times larger at
fast than at slow at the bottom of the window, so one pair of codes moves a band's bandwidth by about 2.4 times over
its reach and the corners (``doc/failures.rst``, "Settling at the bottom of the range"). A 36- or 40-cycle run would
read 330 or 184 ppm in the model at slow (earlier codes), so the loop run stays 44 cycles.

Behavioural loop
~~~~~~~~~~~~~~~~

The behavioural loop (``benches/behavioural/loop.sp``, every block behavioural, tt) settles a 150 ps start error
below 20 ps in 35 ns (11 reference cycles), with 9.9 MHz bandwidth and 0.84 dB peaking read from its step response.

CPU time
~~~~~~~~

The CPU time of the release run of d8d1fd9 is given by bench, as each bench printed it (``bench_cpu_s``, its own
CPU and that of every ngspice run it made). The ico bench runs at both temperature ends of each corner and of each
passive crossing, and a fault reruns its row's bench at that row's corners.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes
   * - loop
     - 3
     - 75.5
   * - model (jitter estimate at slow, static charge decks)
     - 3
     - 48.3
   * - spacing (16 seeds, each with both range ends)
     - 3
     - 40.8
   * - ico (three corners and two passive crossings)
     - 10
     - 30.0
   * - flow (the stock OpenROAD flow, two threads)
     - 1
     - 10.4
   * - logic
     - 1
     - 1.4
   * - faults (band DAC on ico at the high-passive crossing, lock window on logic, Ci on model at every corner, two
       flow periods)
     - 5 faults
     - not printed by bench

In the clean-clone run of b49eaba the faults' benches printed, in CPU minutes, 39.6 for Ci on the model bench at
every corner, 11.1 and 10.6 for the two flow periods, 7.5 for the band DAC on ico and 1.5 for the lock window on
logic.

The clean-clone run of ``.ci/run`` at c5cec3c printed 256.9 minutes of CPU and took about 50 minutes (spec
1954 s, faults 741 s) on eight cores, shared for its first 12 minutes with two 150-cycle loop runs. It stays inside
the 120-minute limit and misses the 30-minute aim.

The clean-clone run of ``.ci/run`` at e8651bf printed 618.1 minutes of CPU and took 101 minutes (spec 4339 s,
faults 1732 s) on eight cores that it shared with three 150-cycle loop runs. Its benches printed, in CPU minutes,
143.7 for the loop (three runs), 100.0 for the model, 88.7 for the mismatch bench, 66.2 for spacing, 58.3 for ico,
18.4 for the flow and 3.2 for the logic, and the faults 84.6 (Ci on the model bench), 38.9 (two flow periods),
12.4 (band DAC on ico) and 3.3 (lock window). The flow and logic benches, which did not change, took 1.8 and 2.3
times their CPU at b49eaba, so the shared machine inflates every figure; the mismatch bench and the scaled path's
longer model runs are new. The run stays inside the 120-minute limit on eight cores and misses the 30-minute aim.
A run with nothing else on the machine was not made.

The clean-clone run of ``.ci/run`` at b49eaba took 267.9 minutes of CPU as it prints them, against 241.1 at a29443b
(on a machine shared with other runs). Even spread perfectly over two cores that is about 134 minutes, so the run
does not fit the 120-minute limit of a two-core machine. The loop transients (about 19 minutes each), the jitter
estimate at slow (about 18 minutes, again in the Ci fault's rerun of the model bench) and the spacing bench's range
ends are its largest parts. A two-core run was not made. The same run took 48 minutes on eight cores with nothing
else running (spec 2056 s, faults 865 s), so it misses both the 30-minute aim on eight cores and the 120-minute
limit of a two-core machine. The critical path is a loop transient of about 16 minutes on one thread, and then the
Ci fault's rerun of the model bench, whose slow run repeats the jitter estimate.

Static phase offset
-------------------

A charge that reaches Ci at every comparison beyond the pump's nominal charge holds the loop at a static offset of
that charge over the integral current, so it matters most at icode 1. Each code bit of the integral pump steers its
own units through its own pair of switches (``cells/pump_integral.sp``). A disabled bit holds its vint switches off
and its dump switches on, so its nodes sit at dmp and only the enabled units' drains move onto vint at a
comparison. The capacitance that moves therefore grows with the code as the current does, and the charge that the
dump follower's offset leaves scales with the current too. The follower's pair and mirror are 192-fin devices at
8 µA, and the detector's devices have three times the fins of its first cut, so that both the idle level and the
up and dn widths hold under the specification's mismatch.

The static charge deck (``benches/static_charge.sp``) runs the detector and both pumps at zero phase error, one
comparison path a run, with vint held through 5 Ohm at the bottom of the window, at vref and at the top, and reads
the charge over whole reference periods after the first comparison. Sign-off runs it at the integral codes of the
band table (1 and 2), and ``make static-charge`` at every code. The model carries the charge at each comparison,
interpolated over vint for its icode, and the static_offset row is the mean offset over the last 16 of 600 model
cycles from lock, at the worst lock point of every N and band.

.. list-table::
   :header-rows: 1

   * - icode
     - vint 0.200 V
     - vint 0.324 V (vref)
     - vint 0.450 V
   * - 1
     - 1.4 aC
     - -1.0 aC
     - -2.7 aC
   * - 2
     - -1.5 aC
     - -6.8 aC
     - -12.7 aC

These figures come from the model bench at tt on the cells of commit e0c254c (schematic), with Ci at 16 pF and the
integral unit at 4 µA, so a charge of 10 aC holds the loop about 2.5 ps off at icode 1. The model settles to
0.88 ps at tt, 4.34 ps at slow and 5.89 ps at fast against the 5 ps row (same runs). The fast figure is N = 12,
band 3, where icode 2 locks at 0.211 V and the deck reads -41 aC. At the window bottom the sink units run near the
edge of saturation, and the timing of the sink switches moves the charge there in opposite directions at slow and
fast; the three drives tried are in ``doc/failures.rst``, and the row stands in ``signoff/pending``.

The deck runs with a 10 GOhm shunt on every node, the weakest at which it solves at fast. At 1 GOhm the shunt drew
7 to 16 aC a comparison from vint at tt through the internal nodes of the devices on vint. The mismatch bench runs
the nominal decks at tt once more without a shunt and prints the share that remains (-0.8, -1.3 and -1.7 aC at the window bottom, centre and top at icode 1, mismatch bench on the cells of commit e0c254c). The loop bench
keeps its 1 GOhm shunt, since its operating point does not solve at fast without it.

Under mismatch
~~~~~~~~~~~~~~

The mismatch bench runs every seed's own static charge deck at the three window points and both codes, after that
seed's own bias settle, and the seed's model carries that table. Over the 16 seeds at tt: at icode 1 the charge's sigma is 14.8, 16.3 and 17.9 aC at the window bottom, centre and top, and
|Q_nominal| + 3 sigma is 45.9, 49.9 and 56.5 aC against the 66 aC that 20 ps at 3.28 µA allows. At icode 2 the sigma
is 33.7, 38.8 and 44.2 aC (|Q_nominal| + 3 sigma 102.7 to 145.2 aC at 8 µA), more than twice that at icode 1, which
is not yet explained. The ``mismatch_static_offset`` row reads 10.99 ps (seed 8, N = 16, band 3) against 20 ps,
where the bench read 4.76 ps before it ran the seeds' own decks; on the cells of commit c0d41ba those decks read
-724 to +510 aC at icode 1, the window centre. These figures come from the mismatch bench at tt on the cells of
commit e0c254c (schematic), which took 108 CPU minutes against an aim of about 60, most of it in the 96 seed decks.

``make loop-mismatch`` runs the whole transistor loop at tt for 150 cycles at a 1 ps step with one seed's offsets on
every device (``NASREL_SEED``), the model beside it measured on the same seed's blocks. The first run, at seed 14 (10.0 ps in the mismatch
bench, the second worst after seed 8), had not ended when these figures were written, so no cycle-by-cycle record
of it stands here yet; the target now defaults to seed 8.

The proportional pump has the same unit array, but its charge goes onto Cp, which is reset every period, so a
fixed charge there moves the held vprop by Q/Cp (250 fF) and shifts the lock vint, and holds no phase offset.
Its idle steering runs into two source followers whose levels a slow servo sets at the pump node's voltage
(``cells/pump_proportional.sp``), so a copy of the static charge deck reading the proportional output (vint 0.300 V,
scratch, before the per-bit steering) gave -79 to +63 aC a comparison over pcode 3 to 15 and the corners. A
seed's servo offset moves that charge by its offset times the capacitance of du or dd, which only moves vprop's
held level further, by Q/Cp, with no phase offset. It was not run per seed.

Noise
-----

Random jitter is an estimate, not a simulation: ngspice has no periodic noise analysis and its devices are silent
in a transient, and the jitter of a noiseless transient is never quoted as random jitter. The model bench builds the
estimate at the slow corner, at the band that the band search keeps for 5 GHz (band 5, vint 0.279 V):

* Impulse sensitivity. One transient of the bias, band DAC, transconductor, ICO and the eight loaded phase buffers
  for each of seven nodes (ring0, the starved rails top0 and bottom0, the latch starvers' nodes, ictl and the PMOS
  gate line), trapezoidal at a 1 ps step (200 points a cycle), with 32 charge kicks spread over one period, 1.5
  periods apart, and one unkicked run. The shift of all 16 tap crossings after each kick gives the sensitivity.
  Every kick moves its node by 1% of vdd (0.056 fC at latchtop4 to 0.88 fC at vcp), from the node's capacitance
  read with four 0.2 fC kicks over the cycle against a run without them. Each node's kick is doubled once at its
  sensitivity's peak, and the single and doubled runs are each read against a run with a kick of no charge at the
  same time. The bench fails unless the shift doubles within 5% (+1.64% at worst, vcp).
* Device noise. ``.noise`` (default sparse solver) of every device of one ring stage and of the gate line at 32 bias
  points of one cycle, each device alone with its terminals held at the transient's voltages; ``.noise`` of the
  current that the band DAC and the transconductor (with the bias, its filters and the vrefp divider) deliver into
  the ICO at the lock vint; and ``.noise`` of both pumps with up and dn asserted. The model cards carry no noise
  parameters, so the flicker noise is BSIM-CMG's default (NOIA 6.25e39).
* Combination, after Hajimiri and Lee. White noise folds through the mean square of the sensitivity over the
  cycle, flicker noise through its mean, each device weighted by the sensitivity of its drain node less that of
  its source node, eight stages alike. The pumps add the charge of their noise over the detector's reset width
  (81.7 ps) each cycle, and each reset of Cp leaves kT/C. The loop's own transfer at this band (the model's
  sampled response, with the signal-path pole) shapes every source, and the densities are integrated from 10 kHz
  to 100 MHz.

.. list-table::
   :header-rows: 1

   * - source
     - jitter (ps rms)
     - share of the variance
   * - ring and latch devices
     - 0.39
     - 1.5%
   * - starving devices and their gate-line mirrors
     - 1.19
     - 14.3%
   * - band DAC
     - 1.81
     - 33.2%
   * - transconductor
     - 1.77
     - 31.7%
   * - vrefp divider (the transconductor's reference)
     - 0.01
     - 0.0%
   * - bias cores and filters (through vbp and vbn)
     - 1.36
     - 18.7%
   * - integral pump
     - 0.08
     - 0.1%
   * - proportional pump
     - 0.15
     - 0.2%
   * - kT/C of Cp at each reset
     - 0.17
     - 0.3%

The total is 3.14 ps rms against the 4 ps row, met, and over the 3 ps stretch row. Band 5 now takes (1, 11) for its
bandwidth under mismatch at tt (``model/codes.py``), so its loop is 8.8 to 9.2 MHz wide at slow against 13.2 to 14.0
MHz with (3, 15), and it suppresses less of the band DAC's, the bias filters' and the transconductor's noise, which
are now the largest sources: with (3, 15) the same cells read 2.36 ps. The doubled kicks stayed within 2.01% of twice
the single kick (vcp), against the 5% that the method allows. Before the band DAC was redrawn the estimate read
21.3 ps, 19.4 ps of it from the DAC (``doc/failures.rst``). The free-running oscillator (every source but the pumps,
without the loop) reads -74.9 dBc/Hz at 1 MHz, and the closed loop -91.9 dBc/Hz at 1 MHz and -100.4 dBc/Hz at
10 MHz. The mean sensitivity of ictl is 0.985 times 2 pi Kico of the band's tuning table, a check that the kicks and
the tuning curve agree. Figures from the model bench at slow on the cells of commit 1066728 (schematic, band 5 at
vint 0.279 V), which ``doc/phase_noise_slow.png`` plots by source.

Phase spacing
-------------

The spacing bench runs the ICO and its eight loaded buffers at 5 GHz with a threshold offset on every device (20 mV
at 2 fins, scaled by the square root of 2/nfin, seeds 1 to 16), each seed brought back to 5 GHz by band and vint as
the band search would. The adjacent spacing error is each of the eight spacings less a period over 8, with no trim.
Every seed reaches 5 GHz at every corner, and the largest error over the 16 seeds is 1.93 ps at tt (seed 5), 1.80 ps
at slow (seed 2) and 2.09 ps at fast (seed 15). The bench also runs every seed at the top of band 7 and the bottom of
band 0:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest top of band 7 (at least 5.0 GHz)
     - highest bottom of band 0 (at most 2.5 GHz)
     - band current sigma over the seeds
   * - tt
     - 5.57 GHz (seed 4)
     - 1.92 GHz (seed 16)
     - 26.3%
   * - slow
     - 5.23 GHz (seed 4)
     - 1.92 GHz (seed 16)
     - 18.6%
   * - fast
     - 5.60 GHz (seed 4)
     - 1.92 GHz (seed 16)
     - 33.0%

Seed 4 sets the lowest top of band 7 at every corner, with its band current at 0.65 of nominal at tt, 0.71 at slow
and 0.61 at fast. The band current's sigma over the seeds stays far over the 4% that the plan budgets, because the
wide reference chain and bias that met it were withdrawn for their fragile operating point (design failures, "Band
current under mismatch: wide chain withdrawn").
A seed whose core run finds no operating point from the deck's start guess is run again without it, and then with
the ICO input's guess alone. Figures from ``signoff sim`` of the spacing bench at commit 9967806 (schematic).

Crossings of the specification's ranges
---------------------------------------

The crossings of the specification's ranges (slow transistors at -40 °C, fast transistors at 125 °C and 0.665 V, and
the passives crossed against the transistors) are run by ``make crossings``, whose table is ``doc/crossings.rst``
(ico and model benches, schematic, commit 0947f16, the present cells). Both range rows are met at the passive
crossings, which the project rows ``range_high_passives_high`` and ``range_low_passives_low`` hold in sign-off,
static_offset is met at all four (0.89 to 2.32 ps, model), and the cold start locks at all four. The following rows
miss there, and no row of sign-off holds them. Each stands in ``signoff/pending``.

* bandwidth_high with fast transistors and high passives, 41.1 MHz at the bottom of band 6's reach (bands 5 and 7
  reach 32 to 33 MHz there). The stored codes were chosen where each band serves its corners, and at this crossing
  the bands serve the middle of the output range down to the window bottom, where gmp is largest.
* gm_linearity with fast transistors and high passives at 125 °C, 30.56% against 30% (gmi 0.86 mA/V at the window
  bottom, 1.53 mA/V at the top). It read 23.39% at d8d1fd9, before the transconductor's inputs were sized for
  matching.
* step_frequency with slow transistors and low passives, 167.5 ppm against 100 ppm (N = 16, band 3).

The jitter estimate is met at both slow crossings (3.45 ps rms at -40 °C, 3.76 ps with low passives), as are
peaking with low passives (1.18 dB) and step_frequency at -40 °C (89.0 ppm), which missed at d8d1fd9. The stretch
row jitter_stretch misses at both.

The codes were chosen at the three corners only. Choosing them at the crossings as well, or pump currents that
follow the passives as the band current does, is the mend, and neither was tried. At d8d1fd9 the crossings missed
bandwidth_high at 56.3 MHz with high passives, jitter (4.23 ps), step_frequency (165.7 ppm) and peaking (1.64 dB)
with low passives, jitter (4.02 ps) and step_frequency (110.6 ppm) at -40 °C, and static_offset at all four.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every local net carries an estimated wire load of 0.15 fF. ``make wires``
reruns every bench with corners at every corner with that load doubled, and ``doc/wire_loads.rst`` gives each row's
figure and margin at both loads (schematic, run at commit 0947f16, the present cells). One row that is met at
0.15 fF fails at 0.3 fF: static_offset at slow reads 6.46 ps against 4.32 ps (model), because the static charge
deck's charge at icode 1 grows from 16.0 to 17.7 aC a comparison to 20.6 to 29.7 aC, most at the bottom of the vint
window. The added charge doubles with the integral current (icode 2: +22.8 aC at 0.2 V against +12.0 aC at icode 1),
so it acts as a timing difference of about 2.5 ps between the pump's up and dn halves at the window bottom and 1 ps
at the top. Copies of the deck with the load doubled on one group of nets at a time put +16.8 aC in the detector's
flip-flop nets and +6.8 aC in its reset chain (``doc/failures.rst``). It is not yet mended, and the row stands in
``signoff/pending``. The narrowest margins of the met rows at 0.3 fF are:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 0.15 fF
     - 0.3 fF
   * - bandwidth_high, fast
     - at most 20 MHz
     - 19.50 MHz
     - 19.51 MHz
   * - mismatch_range_high, slow
     - at least 5 GHz
     - 5.226 GHz
     - 5.210 GHz
   * - step_frequency, slow
     - at most 100 ppm
     - 91.9 ppm
     - 95.5 ppm
   * - range_high_passives_high, fast, 125 °C
     - at least 5 GHz
     - 5.293 GHz
     - 5.282 GHz
   * - gm_linearity, fast, 125 °C
     - at most 30%
     - 25.05%
     - 25.05%

The jitter estimate reads 3.144 ps at 0.15 fF and 3.128 ps at 0.3 fF (model bench, slow), with every doubled kick
within 2.01% of twice the single kick, and phase_spacing reads at most 2.097 ps at 0.3 fF (fast), every seed
solving. Every loop row is met at both loads: 4.40 and 4.36 ps at tt, 5.15 and 5.92 ps at slow, 0.53 and 0.37 ps
at fast, with lock_frequency at most 68.7 ppm (slow, 0.3 fF) and the model within 15.2%. The mismatch bench's rows
are judged at tt only, and its slow and fast runs were stopped to free the cores, so ``signoff sim`` lists no
value for its rows. The two tt runs read the same at both loads within 0.5 ps and 0.02 MHz, except the worst static
offset over the seeds, 4.76 ps at 0.15 fF and 6.33 ps at 0.3 fF (seed 9), against 20 ps.
