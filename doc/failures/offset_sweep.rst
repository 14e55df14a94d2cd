Offset sweep too slow for CI
============================

In the CI run of commit 7b42594 the drawn core's configuration took 22 minutes, 18 of them in the
planted fault that widens the least significant trim unit. That fault reruns the offset bench's
60 runs with four at a time, and each run took 60 to 88 s.

Cause. The bench searched every trim code from the offset of the code below it plus the last
step, with a first step of 0.05 LSB. A search from a guess within 0.05 LSB took four or five
decisions, so the 32 codes took 144 decisions at every corner, and the production trim and the
centre codes at tt_1v80_27C another 29. With the wide unit the step alternates between about
0.47 and 0.92 LSB from code to code, every guess missed by about 0.45 LSB, and the sweep took 418
decisions. A decision costs 0.15 to 0.3 s, nearly all of it the operating point and about 60
time points of the comparator's transient, so only fewer decisions could save much.

Fix. The trim units add, so the bench now predicts each code's offset from the codes already
measured: the code without its lowest set bit, plus the last step measured on that bit alone. A
power of two takes twice the weight of the bit below. Code 0 and the powers of two are found to
0.005 LSB, because every other guess is built from them. Every other code starts at its predicted
offset with a first step of 0.01 LSB, and a guess within 0.01 LSB brackets the flip in two
decisions. The resolution of 0.02 LSB is kept as the widest bracket any code may end with. At
tt_1v80_27C the second centre code starts from the first, and a held code outside the centre
starts from zero. The code 1 search starts from code 0, as before.

A guess that good puts some decisions within microvolts of the flip, where the latch is still
resolving 1 ns after READY_N falls (OUTP 1.08 V and OUTN 0.84 V at tt_1v80_27C, sample 10). Such a
decision now counts as the flip itself when the inputs a quarter of the resolution to either side
(0.005 LSB for most codes) decide low and high. An input still undecided then, or a READY_N that never falls, fails the bench as before.

Both sweeps were compared on the same samples, with the extracted core of commit 7b42594. The
bench before is the CI run of that commit, and the bench now is ``signoff sim
signoff/vetsar_core.toml offset -j 3`` on this change. Its first run stopped at tt_1v80_27C sample 10
and ss_1v62_m20C sample 9 on the undecided decisions above, and samples 1 to 10 of both corners
were run again once the rule was in. Differences are the largest over the 20 samples of each
corner, and all figures are from the extracted core.

=============  ===============  ================  ===============  ==============  ================
corner         same trim code   any code's        offset_trimmed   trim_step       decisions a
                                offset, LSB       LSB              LSB             sample
=============  ===============  ================  ===============  ==============  ================
tt_1v80_27C    20 of 20         0.011             0.010            0.008           174 to 131
ss_1v62_m20C   20 of 20         0.011             0.011            0.009           173 to 128
ff_1v98_85C    20 of 20         0.011             0.009            0.006           175 to 132
=============  ===============  ================  ===============  ==============  ================

Every offset and every trim step stays within the 0.02 LSB resolution of the bench before, and
the untrimmed offsets within 0.008 LSB. The old brackets were 0.0125 LSB wide, the new ones 0.01
LSB for nearly every code, so neither bench resolves the differences in the table.

Under the planted wide unit (the fault's patch applied to a copy, samples 1 to 3 of each corner,
against the fault's run in the same CI run) the trim step still fails its row at every corner, at
0.80 to 0.93 LSB.

=============  ===============  ================  ===============  ==============  ================
corner         same trim code   any code's        offset_trimmed   trim_step       decisions a
                                offset, LSB       LSB              LSB             sample
=============  ===============  ================  ===============  ==============  ================
tt_1v80_27C    3 of 3           0.010             0.005            0.007           446 to 154
ss_1v62_m20C   3 of 3           0.009             0.004            0.008           444 to 149
ff_1v98_85C    3 of 3           0.011             0.005            0.005           447 to 155
=============  ===============  ================  ===============  ==============  ================

With two samples side by side on a shared host (``--samples 2 -j 2``), a sample at ss_1v62_m20C took
50 s before and 38 s now, and at ff_1v98_85C 27 s and 23 s. The time of a decision is unchanged.
Under the planted wide unit a sample at ff_1v98_85C took 88 s before (one at a time) and 27 s now
(two side by side), and one at a time a sample at ss_1v62_m20C now takes 41 s.
