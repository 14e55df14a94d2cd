Unequal wiring on the Di nodes
==============================

The first extraction of the drawn trim array gave 76.4 fF of wiring capacitance on DIN and 60.3 fF
on DIP (`signoff extract signoff/vetsar_core.toml`, C only), a 16 fF difference that the trim must
take up as offset.

Cause. DIN and DIP share the bottom track of each channel, DIN under the left units and DIP under
the right ones. The tracks just above them were SN4 to SN0, which run over the left units only. DIN
ran beside five driven tracks for the whole of its length, and DIP beside none.

Fix. The Di line is the top track of each channel, next to the units, with VSS or VDD under it. The
select tracks are now several tracks away on both sides. The next extraction gave 25.1 fF on DIN and
24.8 fF on DIP. The same check on the comparator found 1.8 fF more on DIP than on DIN, because every
DIP drop in the input pair's channel crossed the DIN and TAIL tracks. The second pair row's channel
now has the first one's tracks in mirror order, and the difference is 0.4 fF (31.1 against 30.7 fF).
