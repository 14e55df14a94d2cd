DONE raised by the operating point
==================================

The converter bench at ss_1v62_m20C failed at the code 72 level with no decision: DONE rose 4 ns
after the sample edge, while the comparator was still making its first decision, and the run
stopped there (schematic blocks with the extracted core, gain trim on Ch). Every other level
converted.

Cause. The converter decks held RST_N high and took the logic's state from the operating point.
For that input the operating point left DONE's flag flop at 0.52 V, between the rails, while the
delay cells after it read low. The flag resolved high in the transient and DONE followed three
delay cells later. Only RST_N, or CLK once DONE is out, clears the flag, so the 10 ns of tracking
did not.

Fix. Every deck built for the whole converter pulls RST_N low for its first 0.5 ns and releases
it by 1 ns while CLK is still high, as a reset at power-up would. The sequencer is armed by the
sample edge that follows, so the first conversion starts as before. With the release at 2.5 ns the
code 72 level converted in 100.52 ns and all 24 levels finished (converter bench, ss_1v62_m20C,
commit 2d5936c). The release was then moved to 1 ns, because the first decisions of the trim
searches track for 3 ns only, and 2 ns of recovery before that sample edge is ample for the
arming flop.
