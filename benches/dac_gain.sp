* vetsar dac gain: sampled end levels against codes 255 and 0, read as the comparator decides

* the first 260 ns repeat the dac bench's code steps and charge, because the residues depend on
* that history at the simulator's tolerance: a deck that starts tracking at 0 moved the gain by
* up to 0.015 %

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice

.param lsb={vdd/384}
.param half={vdd/2}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* gain-trim pins at the code gtrim
.param gtrim=16
vgtrim0 gtrim0 0 {vdd*(gtrim-2*floor(gtrim/2))}
vgtrim1 gtrim1 0 {vdd*(floor(gtrim/2)-2*floor(gtrim/4))}
vgtrim2 gtrim2 0 {vdd*(floor(gtrim/4)-2*floor(gtrim/8))}
vgtrim3 gtrim3 0 {vdd*(floor(gtrim/8)-2*floor(gtrim/16))}
vgtrim4 gtrim4 0 {vdd*(floor(gtrim/16)-2*floor(gtrim/32))}

* inputs through the 1 kohm source: vdd/2 until 260 ns, then +127 lsb and -128 lsb differential
* for the sampled end levels
.param top={vdd/2+63.5*lsb}
.param bottom={vdd/2-64*lsb}
vinp inp_source 0 pwl(0 {half} 260n {half} 261n {top} 480n {top} 481n {bottom})
vinn inn_source 0 pwl(0 {half} 260n {half} 261n {vdd-top} 480n {vdd-top} 481n {vdd-bottom})
rinp inp_source inp 1k
rinn inn_source inn 1k

* sample edges at 20, 400 and 620 ns with 1 ns edges, and the switch gates driven as the logic
* drives them, because the edge rate sets how much channel charge stays on the top plates
vsample sample_source 0 pwl(0 {vdd} 19n {vdd} 20n 0 260n 0 261n {vdd} 399n {vdd} 400n 0
+ 480n 0 481n {vdd} 619n {vdd} 620n 0)
xclockbuffer sample_source 0 0 vbench vbench clock sky130_fd_sc_hd__clkbuf_4
xclockinverter clock 0 0 vbench vbench clock_b sky130_fd_sc_hd__clkinv_1
xsampledriver clock 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2
xsamplebdriver clock_b 0 0 vbench vbench sample_b sky130_fd_sc_hd__buf_2
cwire_sample sample 0 10f
cwire_sampleb sample_b 0 10f

xswitchp inp topp sample sample_b vdd 0 vetsar_switch
xswitchn inn topn sample sample_b vdd 0 vetsar_switch

* code sequence: tracking 128, then 0 at 40 ns, 127 at 80 ns, 128 at 120 ns, 255 at 160 ns, 128 at 200 ns;
* after the second sample edge 255 at 420 ns, 128 at 480 ns, after the third 0 at 640 ns
.param e=0.1n
vmsbp msbp_source 0 pwl(0 {vdd} 40n {vdd} {40n+e} 0 120n 0 {120n+e} {vdd} 640n {vdd} {640n+e} 0)
vmsbn msbn_source 0 pwl(0 0 40n 0 {40n+e} {vdd} 120n {vdd} {120n+e} 0 640n 0 {640n+e} {vdd})
vlowp lowp_source 0 pwl(0 0 80n 0 {80n+e} {vdd} 120n {vdd} {120n+e} 0 160n 0 {160n+e} {vdd} 200n {vdd} {200n+e} 0
+ 420n 0 {420n+e} {vdd} 480n {vdd} {480n+e} 0)
vlown lown_source 0 pwl(0 {vdd} 80n {vdd} {80n+e} 0 120n 0 {120n+e} {vdd} 160n {vdd} {160n+e} 0 200n 0 {200n+e} {vdd}
+ 420n {vdd} {420n+e} 0 480n 0 {480n+e} {vdd})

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

xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 vdd 0 vetsar_dac_array
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 vdd 0 vetsar_dac_array

* comparator core as the top-plate load, in reset but for one decision after each sampled end level
vclkc clkc_source 0 pwl(0 0 455n 0 {455n+e} {vdd} 458n {vdd} {458n+e} 0 675n 0 {675n+e} {vdd} 678n {vdd} {678n+e} 0)
xclkcbuffer clkc_source 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_4
xcore topp topn clkc 0 0 0 0 vbench outp outn ready_n vdd 0 vetsar_core

* known charge at 230 ns, after the return to 128: +q into topp, -q out of topn
.param charge=50f
iinjectp 0 topp pwl(0 0 230n 0 {230n+e} {charge/10n} 240n {charge/10n} {240n+e} 0)
iinjectn topn 0 pwl(0 0 230n 0 {230n+e} {charge/10n} 240n {charge/10n} {240n+e} 0)

.tran 0.1n 700n
.save v(topp) v(topn)

.csparam lsb={lsb}

.control
set num_threads=1
run
let difference = v(topp)-v(topn)

* the residue of a sampled +127 lsb against code 255 and of -128 lsb against code 0, read 1 ns
* into the decision, so that the switch's charge and the input pair's gate in its deciding state
* count. the offset cancels in the difference, and the sign is that of the dac bench's
* gain_error_pct
meas tran residue_high find difference at=456n
meas tran residue_low find difference at=676n
let untrimmed = (residue_low-residue_high)/(255*lsb)
let sampled_gain_error_pct = 100*untrimmed
print sampled_gain_error_pct

* the untrimmed gain at this process's trim point, 1.8 V and 27 C, where production trims it
alterparam vdd=1.8
reset
option temp=27
run
let difference = v(topp)-v(topn)
meas tran point_high find difference at=456n
meas tran point_low find difference at=676n
let trim_point_gain_error_pct = 100*(point_low-point_high)/(255*1.8/384)
print trim_point_gain_error_pct
.endc

.end
