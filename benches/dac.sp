* vetsar dac: codes 0, 127, 128 and 255 on both arrays, mid-code dnl, top-plate capacitance, gain and msb settling

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice

* the comparator core's own configuration signs off its layout, so its c-only extraction from the
* build stands in here as the top-plate load
.include build/extract/vetsar_cmp.spice
.include build/extract/vetsar_trim.spice
.include build/extract/vetsar_ready.spice

.param lsb={vdd/384}
.param half={vdd/2}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* inputs at vdd/2 through the 1 kohm source
vinp inp_source 0 {half}
vinn inn_source 0 {half}
rinp inp_source inp 1k
rinn inn_source inn 1k

* sample edge at 20 ns with a 1 ns edge, and the switch gates driven as the logic drives them
vsample sample_source 0 pwl(0 {vdd} 19n {vdd} 20n 0)
xclockbuffer sample_source 0 0 vbench vbench clock sky130_fd_sc_hd__clkbuf_4
xclockinverter clock 0 0 vbench vbench clock_b sky130_fd_sc_hd__clkinv_1
xsampledriver clock 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2
xsamplebdriver clock_b 0 0 vbench vbench sample_b sky130_fd_sc_hd__buf_2
cwire_sample sample 0 10f
cwire_sampleb sample_b 0 10f

xswitchp inp topp sample sample_b vdd 0 vetsar_switch
xswitchn inn topn sample sample_b vdd 0 vetsar_switch

* code sequence: tracking 128, then 0 at 40 ns, 127 at 80 ns, 128 at 120 ns, 255 at 160 ns, 128 at 200 ns
.param e=0.1n
vmsbp msbp_source 0 pwl(0 {vdd} 40n {vdd} {40n+e} 0 120n 0 {120n+e} {vdd})
vmsbn msbn_source 0 pwl(0 0 40n 0 {40n+e} {vdd} 120n {vdd} {120n+e} 0)
vlowp lowp_source 0 pwl(0 0 80n 0 {80n+e} {vdd} 120n {vdd} {120n+e} 0 160n 0 {160n+e} {vdd} 200n {vdd} {200n+e} 0)
vlown lown_source 0 pwl(0 {vdd} 80n {vdd} {80n+e} 0 120n 0 {120n+e} {vdd} 160n {vdd} {160n+e} 0 200n 0 {200n+e} {vdd})

* driver inputs from kit buffers, as the logic drives them
xbufp0 lowp_source 0 0 vbench vbench dacp0 sky130_fd_sc_hd__buf_2
xbufp1 lowp_source 0 0 vbench vbench dacp1 sky130_fd_sc_hd__buf_2
xbufp2 lowp_source 0 0 vbench vbench dacp2 sky130_fd_sc_hd__buf_2
xbufp3 lowp_source 0 0 vbench vbench dacp3 sky130_fd_sc_hd__buf_2
xbufp4 lowp_source 0 0 vbench vbench dacp4 sky130_fd_sc_hd__buf_2
xbufp5 lowp_source 0 0 vbench vbench dacp5 sky130_fd_sc_hd__buf_2
xbufp6 lowp_source 0 0 vbench vbench dacp6 sky130_fd_sc_hd__buf_2
xbufp7 msbp_source 0 0 vbench vbench dacp7 sky130_fd_sc_hd__buf_2
xbufn0 lown_source 0 0 vbench vbench dacn0 sky130_fd_sc_hd__buf_2
xbufn1 lown_source 0 0 vbench vbench dacn1 sky130_fd_sc_hd__buf_2
xbufn2 lown_source 0 0 vbench vbench dacn2 sky130_fd_sc_hd__buf_2
xbufn3 lown_source 0 0 vbench vbench dacn3 sky130_fd_sc_hd__buf_2
xbufn4 lown_source 0 0 vbench vbench dacn4 sky130_fd_sc_hd__buf_2
xbufn5 lown_source 0 0 vbench vbench dacn5 sky130_fd_sc_hd__buf_2
xbufn6 lown_source 0 0 vbench vbench dacn6 sky130_fd_sc_hd__buf_2
xbufn7 msbn_source 0 0 vbench vbench dacn7 sky130_fd_sc_hd__buf_2

* bottom-plate drivers
xdrvp0 dacp0 bp0 vdd 0 vetsar_drv_x1
xdrvp1 dacp1 bp1 vdd 0 vetsar_drv_x1
xdrvp2 dacp2 bp2 vdd 0 vetsar_drv_x1
xdrvp3 dacp3 bp3 vdd 0 vetsar_drv_x1
xdrvp4 dacp4 bp4 vdd 0 vetsar_drv_x1
xdrvp5 dacp5 bp5 vdd 0 vetsar_drv_x2
xdrvp6 dacp6 bp6 vdd 0 vetsar_drv_x4
xdrvp7 dacp7 bp7 vdd 0 vetsar_drv_x8
xdrvn0 dacn0 bn0 vdd 0 vetsar_drv_x1
xdrvn1 dacn1 bn1 vdd 0 vetsar_drv_x1
xdrvn2 dacn2 bn2 vdd 0 vetsar_drv_x1
xdrvn3 dacn3 bn3 vdd 0 vetsar_drv_x1
xdrvn4 dacn4 bn4 vdd 0 vetsar_drv_x1
xdrvn5 dacn5 bn5 vdd 0 vetsar_drv_x2
xdrvn6 dacn6 bn6 vdd 0 vetsar_drv_x4
xdrvn7 dacn7 bn7 vdd 0 vetsar_drv_x8

xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 0 0 0 0 vdd vdd 0 vetsar_dac_array
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 0 0 0 0 vdd vdd 0 vetsar_dac_array

* comparator core as the top-plate load, in reset
vclkc clkc_source 0 0
xclkcbuffer clkc_source 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_4
xcore topp topn clkc 0 0 0 0 vbench outp outn ready_n vdd 0 vetsar_core

* known charge at 230 ns, after the return to 128: +q into topp, -q out of topn
.param charge=50f
iinjectp 0 topp pwl(0 0 230n 0 {230n+e} {charge/10n} 240n {charge/10n} {240n+e} 0)
iinjectn topn 0 pwl(0 0 230n 0 {230n+e} {charge/10n} 240n {charge/10n} {240n+e} 0)

.tran 0.1n 256n
.save v(topp) v(topn) v(dacp7)

.csparam lsb={lsb}
.csparam half={half}
.csparam charge={charge}

.control
set num_threads=1
run
let difference = v(topp)-v(topn)

* the differential top plate falls as the code rises, so each step v(k-1)-v(k) is positive, and
* dnl_mid_lsb is positive when the 127 to 128 step is wider than the mean step
meas tran v0 find difference at=75n
meas tran v127 find difference at=115n
meas tran v128 find difference at=155n
meas tran v255 find difference at=195n
let lsb_measured = (v0-v255)/255
let dnl_mid_lsb = (v127-v128)/lsb_measured-1
let gain_error_pct = 100*(lsb_measured/lsb-1)
print lsb_measured
print dnl_mid_lsb
print gain_error_pct

* capacitance of one top plate in differential mode, as the dac steps see it
meas tran v_uncharged find difference at=229n
meas tran v_charged find difference at=255n
let top_cap_ff = 2*charge/(v_charged-v_uncharged)*1e15
print top_cap_ff

* msb settling, 128 to 0: from the msb driver input crossing vdd/2 until the differential top plate
* stays within 0.25 lsb of its value at 75 ns, one differential lsb being vdd/384
meas tran msb_edge when v(dacp7)=half fall=1
let error = abs(difference-v0)/lsb
meas tran settled when error=0.25 cross=last from=40n to=75n
let msb_settle_ns = (settled-msb_edge)*1e9
print msb_settle_ns
.endc

.end
