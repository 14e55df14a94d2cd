Latch regeneration at the slow corner
=====================================

On a redraw of the comparator core with less Di load (input pair and trim bits on shared
diffusion, 16.5 fF on each Di node against 31 fF), the offset bench on the extracted core at
ss_1v62_m20C gave no value for four of its 20 samples. In three, one decision of the search ran the
whole 50 ns transient with READY_N high and both outputs low. In the fourth, OUTN was at 0.97 V
1 ns after READY_N fell. The stuck decisions were taken at inputs the search predicts to lie on the
flip point.

Cause, as far as it is known. A replay of one stuck decision shows the first stage working: DIP and
DIN fall to 0 V by 5 ns. The second stage then holds LP and LN between 0.58 and 0.82 V for 45 ns,
and their difference reverses once before it grows. At 1.62 V and -20 C the cross-coupled
pfet_01v8_hvt devices of the latch have little more than their threshold across them at that level,
so the latch regenerates slowly once both Di nodes have reached ground and the first stage no
longer drives it. A faster first stage hands the latch a smaller imbalance, which is why less Di
load made it worse. The loop gain has not been measured.

Fix. Not made. The first layout, with more Di load, is kept, and on it all 20 samples at every
corner decide. Regular-threshold PMOS in the latch (pfet_01v8 for the cross-coupled pair, with the
hvt tail left as the standby leakage path) is the next step. No row of the specification misses
on the kept layout, so the item is not on the pending list. The datasheet lists the slow
regeneration near the flip point as a known limitation, and the offset bench counts a decision
still resolving between two decided inputs 0.005 LSB to either side as the flip itself (design
failure note on the offset sweep).
