CLK rise during the last capture
================================

At tt_1v80_27C (schematic, from the design review of the first converter), CLK rising 2.0 ns before
DONE, 0.1 ns after the eighth READY_N fall, loaded 129 into DATA, neither the old word (200) nor the
new one (77), and gave no DONE. A rise 1.0 ns before DONE gave a DONE pulse 0.64 ns wide.

Cause. CLK high cleared the code register at once, while the eighth capture clock was still on its
way through the delay cell and the result clock gate, so some result flops took the cleared bits.
DONE was ``fin`` through three delay cells, and CLK high also cleared ``fin``, so DONE lasted only
as long as ``fin`` had been high before the rise.

Fix. The decision to load the result is taken once, at the result clock gate, whose enable is now
the last select bit and CLK low. The gate holds its enable while the capture clock is high, so it
passes the whole eighth capture or none of it. The sequencer sees CLK through one delay cell
(0.35 ns against 0.06 ns for the gate in the fast Liberty), so the code register and OUTP stand
until the result flops have loaded them. DONE comes from its own flop, clocked with the result, and
CLK high clears it only once DONE has been out for one more delay cell. A DONE that starts is then
about four delay cells wide or more. A CLK rise in the few picoseconds in which the gate's latch
closes can still leave it undecided, as with any such arbiter. ``make clk_rise_sweep`` steps the
rise by 0.1 ns over the end of a conversion on the schematic: every point at tt_1v80_27C and at
ff, 1.98 V, -20 C reads the old or the new word, and the narrowest DONE is 1.75 ns and 1.16 ns.

The repair costs standby current at the slow corner. The two added dlygate4sd3_1 cells raise the
standby bench's figure at ss_1v62_m20C from 153.6 nA to 230.9 nA, about 38 nA a cell (schematic,
``signoff sim signoff/vetsar.toml standby --corner ss_1v62_m20C``, on the logic before and after
the repair). The 500 nA limit still holds there, and the reset bench reads 2.6 nA at tt_1v80_27C.
