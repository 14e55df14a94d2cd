Notch beside the gate via
=========================

The first GDS of the comparator core from the layout script had 12 metal1 spacing errors (met1.2) in
Magic's full rules in vetsar_cmp and 744 in vetsar_trim, each 0.015 um wide, at the gate vias of the
small devices.

Cause. Each gate contact is carried down on a metal1 strap of the generator's pad width (0.29 um) to
a via1 whose metal1 pad was drawn 0.32 um square. The 0.015 um steps on either side of the strap
are closer than 0.14 um to the pad's own edge above them, which the rule deck reads as a spacing
error.

Fix. The gate via's metal1 pad is drawn 0.29 um wide, the width of the strap, and 0.32 um tall. Via1
needs its 0.03 um of metal1 in one direction only, which the height gives. The next GDS had no error
in either deck.
