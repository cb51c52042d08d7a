static_offset, attempt 2: dummy switches on vint
================================================

Row: ``static_offset`` (model bench, at most 5 ps).

Change
   Half-size shorted dummy switches on vint, each driven by the opposite gate of its steering pair, to take back the
   channel charge that a steering switch leaves on vint as it turns off.

Runs (static charge deck, tt, vint 0.325 V, schematic)
   * icode 1: the charge moved by under 1 aC
   * icode 15: the charge moved by 8 aC the wrong way

Result
   A dummy with both terminals on vint gives back over a whole pulse the charge that it took, so it cannot cancel
   the net charge of a steering pair, which comes from the different split of channel charge at turn-on and
   turn-off. Only its gate load acted, through the drivers' timing. The dummies were left out and the row was not
   met. ``doc/failures.rst``, "Dummy switches on vint".
