Conversion started by the release of RST_N
==========================================

A conversion abandoned by RST_N low and released while CLK was still low made eight decisions after
the release, and DONE rose with DATA holding a sample taken long before. At power-up, with RST_N
held low while VDD rose and released with CLK low, CLKC rose once on top plates that had never been
sampled (both near 0.31 V, below the input pair's range). The comparator hung undecided and the
macro drew about 110 uA until CLK rose (schematic, tt_1v80_27C, from the design review of the first
converter).

Cause. The sequencer's clear was RST_N and CLK low alone, so the release of RST_N with CLK low
looked like a sample edge.

Fix. An ``armed`` flop, cleared by RST_N and set by every CLK falling edge, enters the clear. After
a reset nothing starts until CLK has been high and fallen again. ``armed`` and the delayed CLK both
rise at that edge, so the clear is released without a glitch. The reset bench releases RST_N with
CLK low after a supply ramp and counts the CLKC edges that follow (``reset_clocks``), then takes
the supply current 1 us after the release (``reset_current``). On the schematic it counts no
edge at any of the three corners, and the current is 2.6 nA at tt_1v80_27C, 228 nA at
ss_1v62_m20C and 15.8 nA at ff_1v98_85C (``signoff sim signoff/vetsar.toml reset --corner C``).
