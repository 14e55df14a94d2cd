Whole-converter run time
========================

The plan holds one conversion of the whole converter to 20 s of one core, so that CI stays within
30 minutes. The first conversion at tt_1v80_27C took 115 s. One at ss_1v62_m20C (code 127, common
mode VDD/2 - 0.1 V) now takes 15 to 32 s of one core in four runs with nothing else running; the
host's speed varies that much from hour to hour. The 20 s is not met and stands as
``conversion_cost`` in ``signoff/pending``. The count of Newton iterations, 7,735 for that
conversion, does not depend on the host and is the better measure.

Cause. About 1,100 of the 1,200 transistors are the logic's kit cells, and every Newton iteration
evaluates all of them. An accurate run needs a time point every 0.05 ns through 10 ns of tracking
and 82 ns of conversion, at four to five iterations each (see the note on the simulator's step).

Attempts, each timed on that conversion of the schematic with ``ngspice -b`` on the converter
bench's deck:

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
4. The 18-cell DAC-ready delay replaced by a replica delay of five devices (see the note on the
   DAC-ready delay; 101 cells to 83): 7,735 iterations at ss_1v62_m20C, although the conversion
   there grew from 77 to 82 ns. Alternating runs of that deck and of the deck before the change
   took 30 and 32 s against 35 and 36 s. At tt_1v80_27C the conversion is 30 % shorter.

5. A counter in place of the one-hot select register: the trial bit is decoded from two count
   flops and the phase flop, so eight select flops become two, and the logic falls from 1,197 to
   1,088 transistors (94 to 97 cells). On the logic with its routed wiring, two pairs of runs side
   by side took 8,943 iterations and 2,320 time points in 35.9 and 37.2 s for the one-hot
   register, and 9,032 iterations and 2,335 time points in 30.1 and 33.2 s for the counter
   (``ngspice -b`` on the converter bench's deck, each run with its own netlist). The iterations
   stay, and each is about 14 % cheaper. The counter was not kept. With the delay cells of the
   note on standby at the slow corner (1,100 transistors against 1,209), the converter bench at
   ss_1v62_m20C stopped on its first conversion: the counter wraps to the MSB's trial after the
   eighth capture, so the decoded select moves the code flops' D pins after the last capture, and
   the setup measurement finds a data edge that no clock takes. Its margins at the three corners
   were therefore not measured. The reset bench's start with an emptied select register also has
   no counterpart in a counter, whose every state is a valid trial, so that row would need a new
   definition first.

The 20 s is still not met at ss_1v62_m20C. The counter of attempt 5 with its decode held by
``fin`` after the eighth capture is the next step, once the reset row for an empty select register
is restated for it.
