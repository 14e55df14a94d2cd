DAC-ready delay at high supply
==============================

At ss, 1.98 V, -20 C the converter bench gave a settling margin of 29.3 %, under the 30 % that
the self-timing contract asks (schematic, before this fix).

Cause. The replica's pull-up was an hvt PMOS 2 um long. A long channel follows the square law, so
its current grows with supply much faster than that of the minimum-length Di precharge devices
and drivers, which are velocity limited. From 1.62 V to 1.98 V at ss and -20 C the replica's
falling-phase delay shrank from 6.1 ns to 2.5 ns, 2.4 times, while the time the DAC and the Di
nodes need shrank from 5.0 ns to 3.1 ns, 1.6 times. Its rising phase, set by a 4.5 um NMOS,
shrank 1.5 times and was not the problem.

Fix. The pull-up is now an hvt PMOS of minimum length and width (0.42 um by 0.15 um), the device
type and length of the Di precharge. The timing MIM first grew from 3 um to 7.4 um a side (20 fF
to 113 fF), which restored the delay at ss_1v62_m20C, but at ff_1v98_85C, where the falling phase
is shortest, the bit 5 step then moved by 0.12 LSB in the last 0.5 ns before the re-arm and the
settling margin read -100 %. The MIM is now 8.4 um a side (145 fF), and the pull-down widened
from 0.42 um to 1.65 um to keep the rising phase. The replica alone, driven by a kit inverter and
loaded by a NAND input, gives these delays (schematic, rising and falling phase):

==============  ===============  ===============
corner          before, ns       after, ns
==============  ===============  ===============
tt_1v80_27C     3.42 and 2.73    3.43 and 3.43
ss_1v62_m20C    5.36 and 6.12    5.48 and 8.05
ss_1v98_m20C    3.61 and 2.53    3.44 and 4.54
ff_1v98_85C     2.97 and 1.90    3.24 and 2.36
ff_1v62_m20C    2.96 and 3.78    3.33 and 3.46
==============  ===============  ===============

The falling phase now shrinks 1.8 times from 1.62 V to 1.98 V at ss and -20 C. The margins that
the converter bench gives with it at every corner and crossing are in the crossings table.
