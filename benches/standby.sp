* vetsar standby current, sample clock stopped low after a conversion, then stopped high

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice
.include build/logic/vetsar_sar.spice
.include spice/vetsar.spice

.param vcm_shift=0
.param vcm={vdd/2+vcm_shift}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

vinp inp_source 0 {vcm+0.1}
vinn inn_source 0 {vcm-0.1}
rinp inp_source inp 1k
rinn inn_source inn 1k

* one conversion, clock low until 1.5 us, then high
vclock clk_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 1500n 0 1501n {vdd})
xclockbuffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

vreset rst_n 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vgtrim0 gtrim0 0 0
vgtrim1 gtrim1 0 0
vgtrim2 gtrim2 0 0
vgtrim3 gtrim3 0 0
vgtrim4 gtrim4 0 {vdd}

xdut inp inn clk rst_n trim0 trim1 trim2 trim3 trim4 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4
+ data0 data1 data2 data3 data4 data5 data6 data7 done vdd 0 vetsar

cload0 data0 0 5f
cload1 data1 0 5f
cload2 data2 0 5f
cload3 data3 0 5f
cload4 data4 0 5f
cload5 data5 0 5f
cload6 data6 0 5f
cload7 data7 0 5f
cloaddone done 0 5f

* the default trtol lets the self-timed loop run past eight decisions
.option klu trtol=1
.save i(vsupply) v(done)
.tran 1n 3000n 0 0.5n

* windows start 1 us after each clock edge, so switching has died away
.meas tran conversion_done when v(done)='vdd/2' rise=1
.meas tran current_clock_low avg i(vsupply) from=1000n to=1500n
.meas tran current_clock_high avg i(vsupply) from=2500n to=3000n
.meas tran clock_low_na param='-current_clock_low*1e9'
.meas tran clock_high_na param='-current_clock_high*1e9'
.meas tran supply_na param='max(clock_low_na, clock_high_na)'

.end
