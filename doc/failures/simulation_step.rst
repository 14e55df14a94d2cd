Self-timed loop and the simulator's step
========================================

Back-to-back conversions in the trimmed bench and the power bench ran with a largest time step of
0.5 ns to save time during tracking. The comparator then decided 15 times in one conversion, DONE
never rose for some levels, and other levels converted tens of codes wrong.

Cause. The loop's pulses (the capture clock, CLKC low while the comparator resets) last one to two
nanoseconds, and with a 0.5 ns ceiling and device bypass the simulator stepped over events inside
them. The same deck with a 0.1 ns ceiling converts correctly.

Fix. Every whole-converter deck holds the step to 0.1 ns, tracking included.
