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

Fix. Not made yet. The next layout draws the input pair and each trim bit as multi-finger devices
with shared diffusion and one gate strap, which removes most of the strips, straps and drops on
the Di nodes.
