Converter gain across corners
=============================

With Ch centred at tt_1v80_27C, the converter read the end levels one code off at ss_1v62_m20C and
ff_1v98_85C, in opposite directions, and the dac bench put the array's gain at +0.77 % at ss and
-0.17 % at ff (schematic, input pair of 12 um2 a side, Ch of 495 units).

Cause. Two parts of the gain do not follow the MIM corners.

- About 63 fF of each top plate is not MIM: the input pair's gate, the switch's junctions and
  overlaps, and the 25 fF wire estimate. At cap high it is 9 units of Cs, at cap low 15, so the
  array's steps grow at ss and shrink at ff.
- The switch leaves part of its channel charge on the top plate when it opens, and that charge
  depends on the sampled level. It raises the gain by 0.29 % at ss_1v62_m20C, 0.60 % at
  tt_1v80_27C and 0.89 % at ff_1v98_85C (switch bench, ``injection_gain_pct``), because the
  channels are weakly inverted at low supply and cold and strongly inverted at high supply. The
  switch cannot be made smaller, because its R_on is already 1.86 kohm at ss_1v62_m20C against
  the 2 kohm budget.

The two add: the array's steps are largest at ss, where the injected charge is smallest.

The dac bench measured only the array's steps with the switch open and the comparator held in
reset, which leaves out the switch's charge. It now also samples +127 LSB and -128 LSB through the
switch, switches the array to codes 255 and 0, and reads the residues 1 ns after the comparator
clock rises (``sampled_gain_error_pct``). That is the gain of the converter as the comparator decides
it, and the offset cancels in the difference. Read with the comparator still in reset, the same
residues gave the same gain within 0.03 %, so the deciding state of the input pair barely matters.

Fix, first attempt. The input pair went from 12 um2 to 7.2 um2 a side, which the trim covers
(offset sigma 0.68 LSB over 20 samples at tt_1v80_27C, within the 0.8 LSB the plan allows for
this), and took 19 fF off each top plate. The trim units were shortened from L=0.5 to 0.4 um,
because the smaller pair leaves less capacitance on Di and the step had grown to 0.48 LSB. Ch was
re-centred at 496 units.

Second attempt. The dac bench drove the switch gates from a 0.1 ns source edge through kit
buffers, faster than the logic does, and a faster edge leaves more channel charge on the top
plate. The bench now drives them as the logic does (a 1 ns clock edge, clkbuf_4, then clkinv_1 and
buf_2 with the top level's wire estimates), which moved the sampled gain by +0.01 % at ss and
+0.14 % at ff. Ch was re-centred at 497 units. The converter bench at ss_1v62_m20C, run with 496
units, agrees with the bench: its codes sit one code towards mid-scale from 56 LSB off centre
outwards, as a gain of +0.7 % with +0.1 LSB of offset gives.

==============  =============================  =============================
corner          first attempt (496, fast edge)  second attempt (497, logic edge)
==============  =============================  =============================
tt_1v80_27C     +0.12 %                         +0.06 %
ss_1v62_m20C    +0.71 %                         +0.60 %
ff_1v98_85C     -0.55 %                         -0.53 %
==============  =============================  =============================

The figures are ``sampled_gain_error_pct`` from the schematic (``signoff sim signoff/vetsar.toml
dac --corner C --samples 0``, second attempt on commit eb31e28). The array's own steps
(``gain_error_pct``, switch open) read +0.58 %, +0.88 % and +0.17 % in the second attempt.

Third attempt. Once the comparator core was drawn, the dac bench loads the top plates with the
extracted core, whose input wiring adds about 13 fF to each side. With Ch at 497 units the sampled
gain moved to +0.34 % at ss_1v62_m20C, -0.25 % at tt_1v80_27C and -0.92 % at ff_1v98_85C, so Ch was
re-centred at 495 units (extracted core, other blocks from their schematics, commit 7b42594):

==============  ===========  ======================
corner          array steps  sampled, as it decides
==============  ===========  ======================
tt_1v80_27C     +0.52 %      +0.00 %
ss_1v62_m20C    +0.88 %      +0.60 %
ff_1v98_85C     +0.03 %      -0.67 %
==============  ===========  ======================

The sampled gain spans 1.27 %, against the 1.1 % that the plan's budget of +-0.55 % allows, and
ff_1v98_85C is 0.12 % over. The item stays open as ``vetsar:spec:sampled_gain`` in ``signoff/pending``. The
next step is less wiring on the drawn input gates, or a DAC layout whose top-plate routing is
known rather than estimated at 25 fF.

By charge conservation a dummy switch would not help. Its channel is part of the top plate's
capacitance while the array is switched, so it cancels between the two sides at every decision,
whereas the main switch's charge depends on the sampled level.
