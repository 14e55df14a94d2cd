Drawn wiring slows the first stage
==================================

On the extracted core the offset bench decides in 2.85 to 3.03 ns at tt_1v80_27C and 4.14 to 4.41 ns
at ss_1v62_m20C, against 2.15 ns at most and 2.05 to 2.15 ns on the schematic (20 samples each,
`signoff sim signoff/vetsar_core.toml offset`, with and without `--schematic`). At ss_1v62_m20C,
samples 3, 10 and 16 of the extracted core stop the bench: READY_N falls while the rising output
is still at 1.17 to 1.27 V, under the 0.8 VDD that the bench takes as a clean decision.

Cause. The wiring adds about 31 fF to each Di node in the comparator and 25 fF in the trim array,
where the schematic estimated 4 fF. In the comparator, 13 fF of it is coupling to TAIL along the
input pair's single-finger drain and source strips and their tracks, 7 fF is to VSS and 5 fF to
the gate on the same side. In the trim array, 13.5 fF is to VSS, most of it the separate gate
contact, strap and drop of each of the 31 units a side. The first stage integrates longer on the
larger load, and the latch and buffers then resolve a smaller step, so near the flip point the
output edge is slow enough for the ready detector to fire first. The extracted OUTP and OUTN also
carry 7 fF of wiring against the 1 fF estimate.

Fix. The offset bench now reads each decision 1 ns after READY_N falls, because READY_N falls as
the rising output passes the logic's threshold, which is what the register needs, and the output
reaches the rail later. With that bench all 20 samples at ss_1v62_m20C decide cleanly on this
layout (extracted, ``signoff sim signoff/vetsar_core.toml offset --corner ss_1v62_m20C``): trimmed
offset -0.22 to +0.57 LSB, trim step 0.213 to 0.219 LSB, decision 4.10 to 4.41 ns.

A redraw with the input pair and each trim bit on shared diffusion with one gate strap cut the
extracted Di load to 16.5 fF in the comparator and 12.8 fF in the trim array, and raised the trim
step to 0.31 LSB at tt_1v80_27C. It was not kept, because at ss_1v62_m20C four of the 20 samples
then gave no decision (see the note on latch regeneration at the slow corner).
