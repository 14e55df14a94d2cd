Production trim searched the wrong way
======================================

The first trimmed bench run at tt_1v80_27C (schematic) ended every search at TRIM code 0 or 31, and the
converter then read 6 to 7 codes low at every level.

Cause. The search was told that a higher TRIM code lowers the output code with the inputs shorted.
In the comparator core, a higher code loads the other Di node and raises the output code, so each
step moved the trim away from the transition.

Fix. The search direction is set from the trim steps printed by the bench (TRIM 16 gives 127,
TRIM 8 gives 125 on the first sample), and the next run trimmed to codes 13, 16 and 19.
