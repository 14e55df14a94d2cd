DAC-ready delay too short
=========================

With eight kit delay cells in the DAC-ready delay, the converter at tt_1v80_27C left only 16 % of
the settling time spare, against the 30 % the self-timing contract asks. With eleven, the MSB step
was still moving when the comparator re-armed at ss_1v62_m20C.

Cause. Two things take time after READY_N falls: the Di nodes recover through their precharge
devices, and the DAC settles after the register and driver delays. Together they take 2.9 ns at
tt_1v80_27C, 5.0 ns at ss_1v62_m20C and 2.1 ns at ff_1v98_85C (worst decision of the converter
bench). The kit delay cells do not follow: eighteen of them gave 8.0 ns of re-arm time at tt but
only 6.8 ns at ss, so the margin fell from 177 % at tt to 36 % at ss, and at tt the conversion
spent most of each bit cycle waiting.

Fix, in two steps. First, the Di precharge devices were widened to 2 um, which brought Di
recovery at ss from 5.6 ns to 3.5 ns, and the chain grew to eighteen cells. Then the chain was
replaced by the plan's other option, a replica delay (``vetsar_dacready``): an inverter of the
drivers' and precharge's device types with long channels, charging a 3 um MIM, and a squaring
inverter. Its delay grows from tt to ss about as the settling does. The converter bench then
gives settling margins of 58 % at tt_1v80_27C, 59 % at ss_1v62_m20C and 42 % at ff_1v98_85C, and
the longest conversion at tt falls from 74.7 ns to 52.3 ns (schematic, ``signoff sim
signoff/vetsar.toml converter --corner C``). The logic lost 18 cells.

The replica's pull-up was later cut to minimum length, because the long channel sped up with
supply faster than the settling did (see the note on the DAC-ready delay at high supply).
