Standby at the slow corner
==========================

The standby bench gave 228.8 nA at ss_1v62_m20C against 4.1 nA at tt_1v80_27C and 17.9 nA at
ff_1v98_85C, and the reset bench 227.7 nA and 228.6 nA at ss_1v62_m20C. Leakage at -20 C on the
slow process should be the lowest of the three.

Cause. The six delay cells of the logic were the kit's dlygate4sd3_1, each with two
pfet_01v8_hvt of W=0.42 um, L=0.5 um. The ss model bin that holds that size fails BSIM4's own
parameter check, which the runs pass over with ``ng_nomodcheck``, and an off device of that size
then conducts. One cell alone draws 37.7 nA at ss, 1.62 V, -20 C, 139 nA at 27 C and 389 nA at
85 C, against 0.01 nA at tt_1v80_27C and 0.06 to 0.10 nA at ff_1v98_85C. The same fault makes
the cell fast at ss: 0.35 ns rising and 0.39 ns falling, faster than its 0.42 ns at tt. The
figure is a model artifact.

The kit's other delay cells avoid that size. Their delay with 5 fF of load and their supply
current with the input high and low (``python3 scripts/delay_cells.py PROCESS VDD TEMP``, the
kit's combined models, one ngspice run a corner):

================ ============= ============= ========= ============= ===========
Cell             tt delay      ss delay      ss off    ff delay      ff off
================ ============= ============= ========= ============= ===========
dlygate4sd3_1    0.420 / 0.426 0.349 / 0.385 37.7      0.307 / 0.311 0.06 / 0.10
clkdlybuf4s50_1  0.411 / 0.353 0.674 / 0.549 0.007     0.307 / 0.275 0.10
clkdlybuf4s50_2  0.418 / 0.405 0.677 / 0.651 0.009     0.313 / 0.306 0.11 / 0.18
dlygate4sd2_1    0.162 / 0.191 0.256 / 0.292 0.01      0.123 / 0.140 0.06 / 0.11
================ ============= ============= ========= ============= ===========

Delays are rise and fall in ns and off currents in nA, at tt 1.8 V 27 C, ss 1.62 V -20 C and
ff 1.98 V 85 C. Where two off currents are given, the first is with the input high.

Fix. Every delay cell is now a clkdlybuf4s50_2, whose slow stages use W=0.82 um, L=0.5 um. It
matches dlygate4sd3_1 within 0.02 ns at tt and ff, where the models are sound, and is slower at ss,
which lengthens every delay that a margin needs (the clear delay, the capture delay, DONE after
DATA and the DONE hold). Its off current at ss is 0.009 nA at -20 C and 0.01 nA at 85 C. The
logic has 1,209 transistors in place of 1,197.

Standby and reset benches on the schematic (``signoff sim signoff/vetsar.toml standby --corner C``
and ``reset``), before (commit cfc66a2, standby run again at each corner, reset from the README's
idle CI run) and after this change, with the logic's routed wiring:

================================ =============== ================ ===============
Figure (nA)                      tt_1v80_27C     ss_1v62_m20C     ff_1v98_85C
================================ =============== ================ ===============
standby, before                  4.14            228.8            17.9
standby, after                   4.84            4.17             17.7
reset current, before            1.9             227.7            15.2
reset current, after             1.87            1.43             15.6
emptied select, before           3.0             228.6            15.5
emptied select, after            2.97            2.30             15.9
================================ =============== ================ ===============

No CLKC edge followed the release of RST_N at any corner (``reset_clocks`` 0). The standby figure
at tt is the larger of CLK stopped low (4.84 nA, 3.69 nA before) and high (3.91 nA, 4.14 nA
before).

The flow's setup slack fell with the new cells, from 0.499 to 0.198 ns at ss_100C_1v60 and from
0.244 to 0.181 ns at ff_n40C_1v95, with hold unchanged (0.291 and 0.065 ns). Setup on OUTP is
timed against the capture clock through the capture delay cell, and in the kit's Liberty the
clkdlybuf4s50_2 is faster than the dlygate4sd3_1 at both corners. On transistors the setup margin
rose at every corner (see the note on the logic's wiring).
