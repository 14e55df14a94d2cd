OUTP buffered by synthesis
==========================

After the reset and end-of-conversion repairs, the converter bench at tt_1v80_27C (schematic,
``signoff sim signoff/vetsar.toml converter --corner tt_1v80_27C``) gave a setup margin of
0.09 ns, under the 0.1 ns row.

Cause. The new fin term shares the select bits with the code register's next-state logic, and ABC
restructured that logic. It drove OUTP through one clkinv_1 into an a21oi on each of the eight code
flops, in place of a nand2 on each. The inverter and its fan-out of eight added about 0.15 ns to the
decision's path and changed the load on OUTP, which the OUTN dummy and the offset bench copy.

Fix. The next-state gates of the code register are placed by hand in the RTL (a mux2 for the MSB,
and a nor2, a nand2 and an o21ai for each lower bit), as synthesis chose them before. The
converter bench then gives a setup margin of 0.247 ns at tt_1v80_27C (schematic, ``signoff sim
signoff/vetsar.toml converter --corner tt_1v80_27C``).
