* vetsar top level

.subckt vetsar INP INN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ GTRIM0 GTRIM1 GTRIM2 GTRIM3 GTRIM4
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DONE VDD VSS

* sar logic and standby control
xlogic CLK RST_N READY_N OUTP SETTLE_START SETTLE_END
+ DACP0 DACP1 DACP2 DACP3 DACP4 DACP5 DACP6 DACP7
+ DACN0 DACN1 DACN2 DACN3 DACN4 DACN5 DACN6 DACN7
+ CLKC SAMPLE SAMPLE_B
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DONE VDD VSS vetsar_sar

* dac-ready delay, between the phase register and the re-arm gate
xdacready SETTLE_START SETTLE_END VDD VSS vetsar_dacready

* sampling switches
xswitchp INP TOPP SAMPLE SAMPLE_B VDD VSS vetsar_switch
xswitchn INN TOPN SAMPLE SAMPLE_B VDD VSS vetsar_switch

* bottom-plate drivers, p side
xdrvp0 DACP0 BP0 VDD VSS vetsar_drv_x1
xdrvp1 DACP1 BP1 VDD VSS vetsar_drv_x1
xdrvp2 DACP2 BP2 VDD VSS vetsar_drv_x1
xdrvp3 DACP3 BP3 VDD VSS vetsar_drv_x1
xdrvp4 DACP4 BP4 VDD VSS vetsar_drv_x1
xdrvp5 DACP5 BP5 VDD VSS vetsar_drv_x2
xdrvp6 DACP6 BP6 VDD VSS vetsar_drv_x4
xdrvp7 DACP7 BP7 VDD VSS vetsar_drv_x8

* bottom-plate drivers, n side
xdrvn0 DACN0 BN0 VDD VSS vetsar_drv_x1
xdrvn1 DACN1 BN1 VDD VSS vetsar_drv_x1
xdrvn2 DACN2 BN2 VDD VSS vetsar_drv_x1
xdrvn3 DACN3 BN3 VDD VSS vetsar_drv_x1
xdrvn4 DACN4 BN4 VDD VSS vetsar_drv_x1
xdrvn5 DACN5 BN5 VDD VSS vetsar_drv_x2
xdrvn6 DACN6 BN6 VDD VSS vetsar_drv_x4
xdrvn7 DACN7 BN7 VDD VSS vetsar_drv_x8

* capacitor arrays with ch and its gain-trim groups
xdacp TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 GTRIM0 GTRIM1 GTRIM2 GTRIM3 GTRIM4 VDD VSS vetsar_dac_array
xdacn TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 GTRIM0 GTRIM1 GTRIM2 GTRIM3 GTRIM4 VDD VSS vetsar_dac_array

* comparator core
xcore TOPP TOPN CLKC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN READY_N VDD VSS vetsar_core

* outn dummy load
* OUTN drives only this inverter, about 4.5 fF of gate against the 20 fF that OUTP drives in the
* register, so the latch is loaded unequally and its offset carries that; the offset bench loads both
* outputs as here
xoutnload OUTN VSS VSS VDD VDD outn_dummy sky130_fd_sc_hd__inv_2

* wire estimates
* Each array is about 800 units at 3 um pitch, 85 um on a side. Its eight drivers stand 10.6 um
* apart in a row along the edge facing the logic, MSB and DAC-ready replica nearest the comparator
* axis, and the logic sits on that axis 10 um from the rows. Wire is 0.136 fF/um (the flow's metal2
* figure). The logic's own routing to its pins is in its netlist.
cwire_ready READY_N VSS 4f
cwire_outp OUTP VSS 6f
cwire_outn OUTN VSS 6f
cwire_sample SAMPLE VSS 10f
cwire_sampleb SAMPLE_B VSS 10f

* logic to the comparator's clock input on the axis, 60 um
cwire_clkc CLKC VSS 8.2f

* logic to the replica beside the MSB driver, 10 um up and 10 um along
cwire_settle_start SETTLE_START VSS 2.7f
cwire_settle_end SETTLE_END VSS 2.7f

* dac lines, 10 um to the driver row plus (7.5 - k) x 10.6 um along it, the same on both sides
cwire_dacp7 DACP7 VSS 2.1f
cwire_dacn7 DACN7 VSS 2.1f
cwire_dacp6 DACP6 VSS 3.5f
cwire_dacn6 DACN6 VSS 3.5f
cwire_dacp5 DACP5 VSS 5.0f
cwire_dacn5 DACN5 VSS 5.0f
cwire_dacp4 DACP4 VSS 6.4f
cwire_dacn4 DACN4 VSS 6.4f
cwire_dacp3 DACP3 VSS 7.8f
cwire_dacn3 DACN3 VSS 7.8f
cwire_dacp2 DACP2 VSS 9.3f
cwire_dacn2 DACN2 VSS 9.3f
cwire_dacp1 DACP1 VSS 10.7f
cwire_dacn1 DACN1 VSS 10.7f
cwire_dacp0 DACP0 VSS 12.2f
cwire_dacn0 DACN0 VSS 12.2f

.ends vetsar
