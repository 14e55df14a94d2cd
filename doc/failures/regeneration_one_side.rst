Regeneration measured on one side of the flip point
===================================================

The CLK low minimum rested on two figures taken on one side of a trip point alone. The offset bench
fitted the regeneration time constant from decisions 1 mV, 100 uV and 10 uV above the held code's
flip point, and the converter bench converted 1 uV above the 127 to 128 transition. A conversion
next to the MSB trip at ss_1v62_m20C took 122.8 ns against the 119.3 ns quoted as T(1 uV), and the
fit above the trip gave 3.09 ns per e-fold from 100 to 10 uV against the 3.27 ns that the minimum
used (design review, item 38).

Cause. Mismatch leaves the two halves of the latch unequal, so a decision in which OUTN wins does
not regenerate at the rate of one in which OUTP wins, and either side can be the slower. Over the
20 mismatch samples at ss_1v62_m20C with the common mode at VDD/2 + 0.1 V (offset bench, commit
44b1b33, extracted core), the fit above the flip is the larger in 8 samples and the fit below in 12.
In sample 3 it is 2.30 ns above against 3.22 ns below, and in sample 10 3.26 ns above against
2.15 ns below. The largest is 3.31 ns, below the flip in sample 9, where the decision 10 uV below
took 19.5 ns against 17.4 ns above.

Fix. The offset bench decides at 1 mV, 100 uV and 10 uV on both sides of the held code's flip
point, fits each side from 1 mV to 10 uV, prints both fits with the slope of each decade, and
gives the larger fit as ``regeneration_tau_ns``. The cost is three decisions a run, against 114 to
122 at the corner. The converter bench converts 1 uV below the transition as well as above it at
both common-mode extremes, and ``conversion_ns`` and every margin include both conversions, which
adds two conversions to the 22 of each run. At ss_1v62_m20C (converter bench, commit 2d5936c,
nominal devices) the conversions take 120.01 ns above and 118.02 ns below the transition at
VDD/2 - 0.1 V, and 115.27 ns and 114.61 ns at VDD/2 + 0.1 V. At VDD/2 + 0.1 V both conversions
gave code 127: the full conversion's trip point lies more than 1 uV from that of the runs stopped
after the MSB, which the transition search uses, so there both conversions fell on the low side.

Note that the fit is not a single exponential. In sample 9 the slope from 100 to 10 uV is 5.31 ns
per e-fold below the flip and 4.34 ns above, against 1.31 ns from 1 mV to 100 uV, so the fitted
figure understates the slope of the last decade.
