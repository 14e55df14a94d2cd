* vetsar top level

.subckt vetsar INP INN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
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

* capacitor arrays with ch
xdacp TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 VSS vetsar_dac_array
xdacn TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 VSS vetsar_dac_array

* comparator core
xcore TOPP TOPN CLKC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN READY_N VDD VSS vetsar_core

* outn dummy load
* OUTN drives only this inverter, about 4.5 fF of gate against the 20 fF that OUTP drives in the
* register, so the latch is loaded unequally and its offset carries that; the offset bench loads both
* outputs as here
xoutnload OUTN VSS VSS VDD VDD outn_dummy sky130_fd_sc_hd__inv_2

* wire estimates
cwire_clkc CLKC VSS 8f
cwire_ready READY_N VSS 4f
cwire_outp OUTP VSS 6f
cwire_outn OUTN VSS 6f
cwire_settle_start SETTLE_START VSS 4f
cwire_settle_end SETTLE_END VSS 4f
cwire_sample SAMPLE VSS 10f
cwire_sampleb SAMPLE_B VSS 10f

.ends vetsar
