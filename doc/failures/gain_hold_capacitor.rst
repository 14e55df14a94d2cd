Converter gain set by the hold capacitor
========================================

The first whole-converter run at tt_1v80_27C (schematic, converter bench), with Ch at 500 units, put the end levels one code
outside their ideal codes (code 8 read 7, code 248 read 249), a gain about 0.65 % high.

Cause. The top-plate parasitic of the switch, the comparator input pair and the wiring is about
18 units, not the 13 that Ch of 500 units left room for, so Cs was near 773 units. A larger Cs
gives smaller DAC steps and so more codes per volt. Raising Ch to 505 units doubled the error,
which confirmed the direction.

Fix. Ch is 495 units. The converter bench then reads every one of its 22 levels exactly at
tt_1v80_27C. At ss_1v62_m20C and ff_1v98_85C the end levels still sit one code off in opposite
directions, because the parasitic does not follow the MIM corners. The dac bench measures 82 fF of
parasitic, 1.97 % of Cs, just inside the 2 % the gain budget allows.
