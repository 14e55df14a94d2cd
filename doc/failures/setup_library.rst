Setup taken from one slow library
=================================

At the crossings of the range the converter bench printed setup margins of 0.065 ns at ff,
1.98 V, -20 C and 0.086 ns at ss, 1.98 V, -20 C, under the project's 0.1 ns.

Cause. The margin was counted against one setup figure at every corner, 0.35 ns, the fall
constraint of sky130_fd_sc_hd__dfrtp_1 in the ss_n40C_1v60 Liberty. The same flop needs 0.06 ns
in ff_100C_1v95 and 0.22 ns in ss_n40C_1v76, so at a fast or high-supply corner the bench charged
the loop for a setup that the flop does not have.

Fix. The benches take the setup from the kit's sky130_fd_sc_hd library of the same process at the
temperature nearest the corner, then at the supply nearest it, as the larger of the rise and fall
constraints of dfrtp_1 and dfstp_1 at the tables' first point. The libraries used are:

==============  ==================================  =========
corner          library                             setup, ns
==============  ==================================  =========
tt_1v80_27C     sky130_fd_sc_hd__tt_025C_1v80       0.107
ss_1v62_m20C    sky130_fd_sc_hd__ss_n40C_1v60       0.352
ss_1v62_85C     sky130_fd_sc_hd__ss_100C_1v60       0.268
ss_1v98_m20C    sky130_fd_sc_hd__ss_n40C_1v76       0.222
ss_1v98_85C     sky130_fd_sc_hd__ss_100C_1v60       0.268
ff_1v62_m20C    sky130_fd_sc_hd__ff_n40C_1v65       0.101
ff_1v62_85C     sky130_fd_sc_hd__ff_100C_1v65       0.079
ff_1v98_m20C    sky130_fd_sc_hd__ff_n40C_1v95       0.067
ff_1v98_85C     sky130_fd_sc_hd__ff_100C_1v95       0.059
==============  ==================================  =========

The kit has no ss library above 1.76 V at -40 C or above 1.60 V at 100 C, so the ss corners at
1.98 V take a slower library than their own, which errs towards a smaller margin. With the ss_n40C_1v76
figure, the setup margin at ss, 1.98 V, -20 C read 0.203 ns (schematic, converter bench, before
the change to the DAC-ready delay).
