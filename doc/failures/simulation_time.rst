Whole-converter run time
========================

The plan holds one conversion of the whole converter to 20 s of one core, so that CI stays within
30 minutes. The first conversion at tt_1v80_27C took 115 s; one at ss_1v62_m20C now takes 45 to
50 s. The 20 s is not met and stands as ``conversion_cost`` in ``signoff/pending``.

Cause. About 1,300 of the 1,400 transistors are the logic's kit cells. Every Newton iteration
evaluates all of them, about 4 ms at ss_1v62_m20C, and an accurate run needs about 8,700
iterations for 10 ns of tracking and 76 ns of conversion (see the note on the simulator's step).

Attempts, each timed on the same ss_1v62_m20C conversion with ``ngspice -b`` and nothing else running:

1. KLU, device bypass, 10 ns of tracking from the operating point and a stop at DONE: 115 s to about
   20 s at tt_1v80_27C, but with a step that later proved too coarse for the margins.
2. Step settings, against a 0.025 ns reference: trtol=1 with a 0.1 ns ceiling took 71 s, a 0.05 ns
   ceiling at the default trtol 44 s for the same accuracy.
3. The result register clocked through a kit clock gate once a conversion, in place of eight
   multiplexers and a clock at every decision: 54 and 61 s before, 50 and 45 s after, in two runs
   of each (108 cells to 101, with a third DONE delay cell).

Removing the 18-cell DAC-ready delay for an ideal RC, as an estimate only, saved about 20 % at
tt_1v80_27C. The next steps are a replica DAC-ready delay and a shorter sequencer.
