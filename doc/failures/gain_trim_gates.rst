Gain-trim gates heavier than their groups
=========================================

The first gain-trim array gave each group of 1, 2, 4 and 8 units a transmission gate of lvt
devices 1 um (NMOS) and 2 um (PMOS) wide, and the 16-unit group one twice that size, so that the
16-unit gate stays under 8 kohm over 0.4 to 1.3 V at ss_1v62_m20C. The dac_gain bench at
tt_1v80_27C (schematic, own run) then read:

- the sampled gain at GTRIM = 16 at -0.78 %, against -0.21 % without the gates;
- the gain step of GTRIM = 17 against 16 at -0.195 % where one unit of 768 is -0.130 %, 50 % over,
  and the steps of 18, 20, 24 and 0 18 % to 24 % over their unit counts.

Cause. A group switched in brings its gate's channel onto the top plate, and a gate switched out
still hangs its top-side junctions there. At ss, 1.62 V and -20 C the lvt NMOS and PMOS both
conduct weakly near the middle of the range, so the gate that meets 8 kohm there has about 14 fF
of channel, 16 % of its 16 units. The minimum gate alone is about a third of a unit, so no gate
can hold the 1-unit step within 20 % of its unit count, and the fixed junctions of five gates
took about 4 units of Cs.

Fix. The gates scale with their groups (x1 of 0.42 um for 1 and 2 units, x2, x4 and x8 for 4, 8
and 16 units), so each group carries about the same share, and the 16-unit gate reads 6.3 kohm at
ss_1v62_m20C (switch bench, own run). The dac_gain bench measures each gate's switched capacitance
against one unit by an ac run in the same deck, and each step is held to its design weight, units
plus gate share (0.54, 0.93, 1.70 and 3.24 units for x1 to x8 at tt_1v80_27C). The worst step then
sits within 2.3 % of its design weight at tt_1v80_27C and 2.4 % at ff_1v98_85C. The fixed part of
Ch lost 4 units to the gates' junctions, which put the sampled gain at GTRIM = 16 back at -0.21 %
at tt_1v80_27C.
