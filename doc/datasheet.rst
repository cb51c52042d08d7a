Nasrel datasheet
================

Nasrel multiplies a 312.5 MHz reference by N = 8, 10, 12, 14 or 16 and gives eight phases of the 2.5 to 5.0 GHz
result, 45° apart, to four receive lanes. It is a pre-layout design on the ASAP7 predictive kit at 0.7 V ±5% from
-40 to 125 °C. Every analog block is a transistor schematic. The logic that starts, calibrates and watches the PLL is
not built yet, so in every run here its outputs are held at the rails as static register values.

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
     - 1 bypasses the bias filter resistors (held during the 32-cycle start-up wait)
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
     - integral pump current, 1 µA a step
   * - pcode[3:0]
     - in
     - proportional pump current, 5 µA a step
   * - ph0 to ph7
     - out
     - eight output phases, ph(k) lags ph0 by k/8 of a period, each into 12 fF of lane load
   * - div
     - out
     - divided clock, for the logic's counters

Start-up sequence
-----------------

The sequence below is the one the logic will run. The analog part supports every step now.

#. enable and settle are raised with preset set. The bias settles within the 32-cycle wait (100 ns).
#. settle falls. A binary search over band[2:0] counts divider edges against 64 reference edges at each step, with
   vint held at the window centre by preset. The chosen band and its upper neighbour are both counted and the band
   whose count is nearer 64 is kept.
#. preset falls and the loop acquires.

Lock detection rules
--------------------

These rules are kept here until the logic is built, and the logic bench must test them:

* A signed running difference of reference and divider edges is kept. Until lock is declared, the difference is
  zeroed and the window restarts whenever it leaves ±1, so a cycle slip during acquisition does not stay in it.
* Lock is declared when the difference stays within ±1 for 256 cycles. An acquisition that has not locked 512 cycles
  after preset falls counts as a failed attempt.
* Loss of lock is declared when the difference leaves ±2.
* The failed-attempt and loss counts are cleared once lock has held for 4096 cycles, so relock recovers from
  unrelated losses however many occur over time. search_fail is set after two failed attempts or two losses that
  happen without 4096 cycles of lock between them.

Register map
------------

The register block is part of the logic and is not built yet. The fields planned for it are control (enable, auto
band search, restart, relock on loss of lock, open loop), divide (nsel; codes 5 to 7 refused and flagged), band
(manual band), pump 0 to 7 (icode and pcode of each band) and a read-only status (locked, sticky loss of lock,
search_fail, band in use, sequencer state).

Performance
-----------

All figures are from the transistor schematics (ico bench) at the corner named. No layout is extracted on this kit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - where
   * - lowest frequency of band 0
     - at most 2.5 GHz
     - 2.17 GHz
     - tt, 125 °C
   * - highest frequency of band 7
     - at least 5.0 GHz
     - 5.69 GHz
     - slow, 125 °C
   * - smallest adjacent band overlap
     - at least 10%
     - -15.4% (unmet)
     - slow, 125 °C
   * - ring tap swing
     - at least 80% of vdd
     - 104%
     - every corner
   * - gmi departure from its value at vref
     - at most 30%
     - 22.0%
     - fast, 125 °C
   * - largest divider-to-reference offset, last 16 of 34 cycles after a 150 ps step (loop bench)
     - at most 20 ps
     - 0.23 ps tt, 1.4 ps fast, 23.6 ps slow (unmet)
     - tt, slow and fast
   * - mean frequency error over the same cycles (loop bench)
     - at most 100 ppm
     - 0.5 ppm tt, 2.4 ppm fast, 481 ppm slow (unmet)
     - tt, slow and fast
   * - reference spur at 312.5 MHz offset (loop bench)
     - at most -35 dBc
     - -63.3 dBc
     - fast
   * - power at 5 GHz, buffers and lane loads included (loop bench)
     - at most 20 mW
     - 4.5 mW
     - tt

The loop figures come from the sign-off run of commit dd0ee48. The model's figures (bandwidth, peaking, cold
start, jitter) wait for the model.
