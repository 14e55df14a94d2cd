Whole-converter run time
========================

The first whole-converter conversion at tt_1v80_27C took 115 s of one core, against the 20 s that
the CI budget allows.

Cause. The run used the dense default solver, a 0.05 ns step ceiling, 40 ns of tracking and a fixed
320 ns stop. Nearly all the time is spent evaluating the 1300 transistors, most of them in the
logic cells, at every Newton iteration.

Fix. The decks use KLU and device bypass, a 0.1 ns step ceiling, 10 ns of tracking from the
operating point, and stop as soon as DONE rises. A conversion at tt_1v80_27C now takes about 20 s.
Bypass moved the capture margin by 4 ps and the settling margin by 0.1 % in a side-by-side run.
