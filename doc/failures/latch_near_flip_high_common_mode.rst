Latch held near its flip at the high common mode
================================================

The first run of ``make offset_common_mode`` (commit 2642752, extracted core) lost three of its
120 runs, all at ss_1v62_m20C with the inputs at VDD/2 + 0.1 V. In samples 3 and 10 the rising
output was still at 1.26 to 1.27 V, under the 0.8 VDD that the bench takes as a clean decision,
1 ns after READY_N fell, with the inputs 1 to 3 uV from the flip while the regeneration time
constant was being measured. In sample 20 an input about 10 uV from the flip of a power-of-two
trim code left the latch with OUTP at 0.31 V, OUTN at 0.06 V and READY_N high at the end of the
50 ns transient, and the offset search stopped.

Cause. At the slow corner and the high common mode the latch regenerates slowly near its flip:
the regeneration time constant there is 1.2 to 3.3 ns over the 20 samples, against 1.55 ns at
VDD/2 with nominal devices, and a decision 10 uV above the flip takes up to 19.4 ns. A noiseless transient decides
within a few microvolts of the flip from numerical error alone, so an input that close can hold
the latch between the rails for as long as the transient lasts. Neither case is a wrong
decision. The bench took a READY_N that never fell as a fault, and read the outputs too early
for the slowest decisions.

Fix. A READY_N still high with neither output near its rail now counts as undecided, the same as
outputs between the rails after READY_N has fallen, so the search takes such an input as the flip
when the inputs a quarter of the resolution to either side decide low and high. READY_N high with
an output at its rail still fails the bench, as a fault of the ready detector. The decisions of the
regeneration measurement are read 5 ns after READY_N falls instead of 1 ns, and an undecided input
while the flip is narrowed closes the bracket there. With these rules all 120 runs of the second
run of ``make offset_common_mode`` (commit a9ab932) finished, including samples 3, 10 and 20 at
ss_1v62_m20C and VDD/2 + 0.1 V.
