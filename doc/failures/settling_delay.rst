DAC-ready delay too short
=========================

With eight delay cells in the DAC-ready delay, the converter at tt_1v80_27C left only 16 % of the
settling time spare, against the 30 % the self-timing contract asks. With eleven, the MSB step was
still moving when the comparator re-armed at ss_1v62_m20C.

Cause. Two things take time after READY_N falls: the Di nodes recover through their precharge
devices, and the DAC settles after the register and driver delays. At ss_1v62_m20C the Di nodes
needed 5.6 ns with 1 um precharge devices, and the MSB step needs 4.9 ns. The delay cells slow down
less than either from tt to ss.

Fix. The Di precharge devices are 2 um wide, which brings Di recovery to 3.5 ns at ss, and the delay
has sixteen cells. The worst settling margin is then 30.8 % at ss_1v62_m20C, 47 % or more at
tt_1v80_27C and well above at ff_1v98_85C. The logic has 106 cells, six over the plan's estimate of 100.
