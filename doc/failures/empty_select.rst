Comparator clock free-running from an empty select register
===========================================================

The one-hot select register set ``fin`` only as its single bit left bit 0. A register left empty
(or with its bit lost) never set ``fin``, so CLKC would run without end while CLK stayed low, about
0.5 mW by the design review's reading of the logic.

Cause. The end of a conversion was detected from the bit under trial, which only a legal state
carries.

Fix. ``fin`` is set at the capture after which the register holds nothing above bit 0. In a legal
state that is the eighth capture, as before. An empty register sets ``fin`` at its first capture,
and a register with several bits set shifts them out within eight captures, so every state of the
sequencer reaches standby with CLK low. The reset bench starts a second macro with CLK low and the
select register emptied by .ic and takes its supply current (``empty_select_current``). On the
schematic the comparator is clocked once and the current is then 2.4 nA at tt_1v80_27C, 228 nA
at ss_1v62_m20C and 14.7 nA at ff_1v98_85C (``signoff sim signoff/vetsar.toml reset --corner
C``).
