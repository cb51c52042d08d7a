static_offset, attempt 1: steering drivers of the integral pump
=================================================================

Row: ``static_offset`` (model bench, at most 5 ps), the settled offset of the model's loop with the static charge
that the detector and integral pump put on Ci at each comparison.

Change
   The integral pump's steering pairs were gated from the detector's own outputs: a three-stage path on one side
   and a one-fin inverter on the other, with 36 PMOS fins on up against 24 NMOS fins on dn. Each switch of a pair
   was given its own inverter from the opposite detector output, so the two gates of a pair cross at the mean
   arrival of the two paths. The four inverters were then skewed: equal inverters, the PMOS pair's gates falling
   fast and the NMOS pair's rising fast, and the opposite skew with a one-fin l=40n weak side.

Runs (static charge deck, tt, vint 0.325 V, icode 1, schematic)
   * detector's own outputs: 23.7 aC a comparison (-32.5 aC at icode 15), about 24 ps of static offset at the
     smallest integral current
   * separate equal inverters: -13 aC
   * PMOS gates falling fast, NMOS rising fast: -20 aC
   * the opposite skew: -1.8 aC, kept

Result
   The charge at the reference vint fell from 23.7 to -1.8 aC at tt, inside the plan's 2 aC, but across the window it
   did not: +10.4 aC at vint 0.20 V and -8.5 aC at 0.45 V (tt, icode 1, with the single-stage dump followers of that
   time), and the model's static offset read 7.7 ps at N = 8, band 1, so the row was not met. Causes and the entries that follow them:
   ``doc/failures.rst``, "Integral pump switched from the detector's own outputs" and "Balanced steering drivers".
