DAC-ready delay too short
=========================

With eight delay cells in the DAC-ready delay, the converter at tt_1v80_27C left only 16 % of the
settling time spare, against the 30 % the self-timing contract asks. With eleven, the MSB step was
still moving when the comparator re-armed at ss_1v62_m20C.

Cause. Two things take time after READY_N falls: the Di nodes recover through their precharge
devices, and the DAC settles after the register and driver delays. At ss_1v62_m20C the Di nodes
needed 5.6 ns with 1 um precharge devices, and the MSB step needs 4.9 ns. The delay cells slow down
less than either from tt to ss, so the margin shrinks from 170 % at tt to the mid-thirties at ss.

Fix. The Di precharge devices are 2 um wide, which brings Di recovery to 3.5 ns at ss, and the delay
has eighteen cells. With the step control of the converter bench, the worst settling margin is
36.3 % at ss_1v62_m20C, 172 % at tt_1v80_27C and 179 % at ff_1v98_85C (schematic, ``signoff sim
signoff/vetsar.toml converter --corner C``). A replica of the MSB driver and its load, which the
plan allows in place of the cells, would track the DAC across corners and is the next step if the
conversion time or the run time needs it.
