Sign-off configurations side by side
====================================

CI ran the two configurations one after the other, and the drawn core's planted faults, which
signoff runs four at a time, left half the cores idle for several minutes. ``.ci/run`` was changed
to start both ``signoff run`` commands together and wait for both. Its run on commit 5008dee took
45 min 56 s and 267 CPU-minutes, and the whole converter's configuration ended SIGNOFF FAIL: the
standby bench's only run passed its 5-minute limit, and a trimmed mismatch sample at ss_1v62_m20C
converted one level in 101.7 ns, past the 100 ns fine-step window of the back-to-back deck.

Cause. Side by side, the two runs kept up to 26 ngspice processes on 8 cores, since every converter
run starts four conversions of its own. Another signoff run of the drawn core, started by other
work, shared the host for 18 of the 46 minutes, so the run is no measure of the idle case. Under
that load the converter bench at ss_1v62_m20C took 20.9 min of its 25, a trimmed run 21.9 min of
its 30, and the power bench 9.6 min of its 15. The window was too short regardless of load: the
slowest conversions at ss_1v62_m20C take 101.5 ns nominal and 101.7 ns with mismatch.

Fix. CI runs one configuration at a time again, so that four busy cores of other work leave each
bench within its limit. The standby bench's limit is 10 minutes, and the back-to-back deck's
conversion windows are 125 ns of the 130 ns low phase. The window closes at DONE, so a wider one
costs nothing where DONE comes earlier.
