Sequencer clear beyond the slow Liberty's limits
================================================

The flow bench times the routed logic with the kit's ss_100C_1v60 library and reports 22 design
rule violations there, all on one net. The sequencer clear (``conv_rst_n``) is driven by a
nor2_1 that synthesis chose, and it loads the reset pins of 19 flops and the B input of the CLKC
gate, about 60 fF with the routing (limit 50 fF). Its transition reaches 1.82 ns against the
library's maximum of 1.5 ns. The ff_n40C_1v95 library shows no violation. The run is
``signoff sim signoff/vetsar.toml flow --corner tt_1v80_27C`` on the routed layout of the
synthesised netlist, with the parasitics extracted by OpenRCX.

Cause. The clear was written as plain logic (``rst_n & armed & ~clk_late``), and the synthesis
script maps it to the smallest cell that the typical library allows. The flow would buffer the net,
but it is told to keep every cell, so that the routed netlist stays the one that the transistor
benches simulate.

Effect. Setup, hold, recovery and removal all have positive slack at both corners, but the delays
on this net are extrapolated beyond the slow library's tables. On transistors the clear is
simulated as synthesis drew it, and with it the converter and reset benches meet their rows at
every corner and the converter bench at every crossing.

Fix. The clear is now the output of a hand-placed buf_4 (``clear_driver``), which the flow keeps
like the other hand-placed cells. The flow bench then reports no violation at either corner, with
setup and hold slack unchanged (0.499 ns and 0.291 ns slow, 0.244 ns and 0.065 ns fast). The
buffer delays the clear's release at the sample edge by one gate, so the converter, reset and
trimmed benches were run again in CI on this netlist, and ``make crossings`` and the CLK-rise sweep
were made again on it.
