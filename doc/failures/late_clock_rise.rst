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
(0.35 ns at the fast corner against 0.06 ns for the gate), so the code register and OUTP stand
until the result flops have loaded them. DONE comes from its own flop, clocked with the result, and
CLK high clears it only once DONE has been out for one more delay cell. A DONE that starts is then
about four delay cells wide or more. A CLK rise in the few picoseconds in which the gate's latch
closes can still leave it undecided, as with any such arbiter.
