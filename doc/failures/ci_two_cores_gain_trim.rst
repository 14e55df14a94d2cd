CI on two cores with the gain trim
==================================

With the gain trim's rows, `.ci/run` of commit b92961e in a clean clone pinned to two cores
(`taskset -c 0,1`, the other six cores busy with a six-core run of the same commit and with
crossing runs) took 129 min 8 s and 249 CPU-minutes, and ended green, against the 100 minutes that CI must hold on two cores and
CI's own 120. The whole converter's configuration alone took 99 min 22 s there (5,962 s of
signoff's spec check), against 65 min 40 s before the gain trim (commit 0caf3fa).

Cause. The gain trim added about 55 CPU-minutes: the production gain trim in each of the trimmed
bench's nine runs (6 first decisions and 5 conversions to bit 3), the gain bench's nominal trim and
transfer at each corner (about 25 first decisions and conversions to bit 3 a corner), the
conversions beside the transition and at the trimmed code in the converter bench, the gain-steps
bench and its fault. Every one of these is a run of the whole converter with the logic's kit
cells, and each Newton iteration evaluates all of them.

Fix, first part. The trimmed bench converts 4 levels back to back in place of 8, and the converter
bench drops its end codes at the common-mode extremes, about 25 CPU-minutes together; the page on
simulation time says what each cut removes. No whole two-core run of the commits with these cuts
was made, so whether they bring CI within 100 minutes is not known; at about 2 CPU-minutes a
minute on two cores they take some 12 minutes off, which leaves the run above 100 minutes. The next step is a cheaper iteration rather than
fewer runs: the counter in place of the one-hot select register (design failure note on run
time, attempt 5), about 14 % a run, with its decode held after the eighth capture.
