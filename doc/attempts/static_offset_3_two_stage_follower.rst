static_offset, attempt 3: two-stage dump follower
=================================================

Row: ``static_offset`` (model bench, at most 5 ps).

Change
   The complementary single-stage dump followers, whose offset from vint moved across the window (dmp 5.1 mV above
   vint at 0.20 V and 2.5 mV below at 0.45 V at tt), were replaced by one two-stage follower (commit a0fb065): an
   slvt NMOS pair with a PMOS mirror, then a PMOS common-source stage with a 100 fF Miller capacitor, both sides of
   the pair and of the mirror at equal drain voltages.

Runs (schematic)
   * static charge deck at tt, slow and fast: dmp within 0.25 mV of vint between comparisons across the window; the
     charge at icode 1 reads -2.5, -9.5 and -13.9 aC at tt (0.200, 0.324 and 0.450 V)
   * model bench, sign-off run of 3ad51f7: static_offset 13.26 ps at tt, 7.72 ps at slow, 21.86 ps at fast
   * copies of the static charge deck with the benches' convergence shunt at 1e12 instead of 1e9 (tt and slow,
     where they solve): 4 to 10 aC a period of the charge is the shunt's, and what remains grows with the code at
     tt and slow (a timing difference of the up and dn switches) and at fast is a fixed charge of the steering pairs
     at the window top, where the dn switch passes about 11 aC more than the up switch during a comparison

Result
   The follower no longer adds charge, but the row was not met at any corner. What remains is a switch timing
   difference and the charge of the benches' own shunt, which the model carries because the static charge deck
   measures it. ``doc/failures.rst``, "Two-stage dump follower (static offset not met)" and "Static charge deck
   with a weaker shunt (not mended)".
