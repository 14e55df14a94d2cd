Whole-converter run time
========================

The plan holds one conversion of the whole converter to 20 s of one core, so that CI stays within
30 minutes. The first conversion at tt_1v80_27C took 115 s. One at ss_1v62_m20C (code 127, common
mode VDD/2 - 0.1 V) now takes 23 to 28 s of one core in three runs with nothing else running, and
took 44 to 50 s in runs an hour earlier on the same machine: the host's speed varies that much. The
20 s is not met and stands as ``conversion_cost`` in ``signoff/pending``. The count of Newton
iterations, 8,700 for that conversion, does not depend on the host and is the better measure.

Cause. About 1,300 of the 1,400 transistors are the logic's kit cells, and every Newton iteration
evaluates all of them. An accurate run needs about 1,800 time points for 10 ns of tracking and
77 ns of conversion, at close to five iterations each (see the note on the simulator's step).

Attempts, each timed on that conversion with ``ngspice -b``:

1. KLU, device bypass, 10 ns of tracking from the operating point and a stop at DONE: 115 s to about
   20 s at tt_1v80_27C, but with a step that later proved too coarse for the margins.
2. Step settings, against a 0.025 ns reference: trtol=1 with a 0.1 ns ceiling took 11,900
   iterations, a 0.05 ns ceiling at the default trtol 8,700 for the same accuracy (71 s and 44 s in
   the same hour). Device bypass saves about a quarter of the time.
3. The result register clocked through a kit clock gate once a conversion, in place of eight
   multiplexers and a clock at every decision (108 cells to 101, with a third DONE delay cell):
   8,639 iterations before and 8,698 after. The times of repeated runs, 20 to 61 s before and 23
   to 50 s after, spread too widely to show a gain. The change stands for its own sake: the result
   flops switch once a conversion.

Replacing the 18-cell DAC-ready delay by an ideal RC, as an estimate only, cut the iterations per
nanosecond simulated at tt_1v80_27C by about 30 % with trtol=1. The next steps are a replica DAC-ready delay, which the plan
allows, and a shorter sequencer.
