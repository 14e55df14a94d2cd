Self-timed loop and the simulator's step
========================================

Back-to-back conversions in the trimmed bench and the power bench ran with a largest time step of
0.5 ns to save time during tracking. The comparator then decided 15 times in one conversion, DONE
never rose for some levels, and other levels converted tens of codes wrong. Later, with a 0.1 ns
ceiling and the default trtol of 7, the settling margin at ss_1v62_m20C read 8 points above a
reference run, and the conversion time 4 ns longer.

Cause. The loop's pulses (the capture clock, CLKC low while the comparator resets) last one to two
nanoseconds, and the comparator's regeneration sets the decision time. With a coarse ceiling or a
loose truncation-error bound, the simulator steps over parts of these events.

Fix. The step settings were compared on one conversion of the schematic at ss_1v62_m20C (code 127, common mode
VDD/2 - 0.1 V) against a 0.025 ns ceiling with trtol=1, which gave 75.6 ns and a 37.0 % settling
margin:

==============================  ==============  ===============  ==========
setting                         conversion, ns  settling margin  iterations
==============================  ==============  ===============  ==========
0.025 ns, trtol=1 (reference)   75.6            37.0 %           14,681
0.05 ns, default trtol          76.6            38.1 %           8,665
0.1 ns, trtol=1                 76.4            37.8 %           11,926
0.07 ns, default trtol          77.4            41.7 %           6,978
0.1 ns, default trtol           79.6            45.2 %           5,952
==============================  ==============  ===============  ==========

A single conversion now runs with a 0.05 ns ceiling and the default trtol. A back-to-back sequence
tracks for 120 ns a conversion, where the ceiling alone sets the step, so it runs with trtol=1 and
a step held under 0.1 ns in each conversion window alone (see the note on the back-to-back deck). At ff_1v98_85C (code 248, common mode VDD/2 + 0.1 V) the 0.05 ns setting moved
the conversion time by 0.7 ns and the capture margin by 17 ps against the reference.

The power and standby benches run microseconds of activity or rest and read charge, not codes, so
they keep trtol=1 with a 0.5 ns ceiling; with the default trtol the loop ran past eight decisions.
The power bench checks that all eight DONE edges come (``last_done``). Its figures are not
compared against a finer step.
