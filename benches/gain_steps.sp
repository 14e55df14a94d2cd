* vetsar gain steps: sampled end levels against codes 255 and 0 at gain-trim codes 16, 0, 17, 18, 20 and 24

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice

.param lsb={vdd/384}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* gain-trim pins at the code gtrim
.param gtrim=16
vgtrim0 gtrim0 0 {vdd*(gtrim-2*floor(gtrim/2))}
vgtrim1 gtrim1 0 {vdd*(floor(gtrim/2)-2*floor(gtrim/4))}
vgtrim2 gtrim2 0 {vdd*(floor(gtrim/4)-2*floor(gtrim/8))}
vgtrim3 gtrim3 0 {vdd*(floor(gtrim/8)-2*floor(gtrim/16))}
vgtrim4 gtrim4 0 {vdd*(floor(gtrim/16)-2*floor(gtrim/32))}

* inputs through the 1 kohm source: +127 lsb differential, tracked from the operating point, then
* -128 lsb from 61 ns, which settles to 0.25 lsb well inside the 119 ns before the second edge
.param top={vdd/2+63.5*lsb}
.param bottom={vdd/2-64*lsb}
vinp inp_source 0 pwl(0 {top} 60n {top} 61n {bottom})
vinn inn_source 0 pwl(0 {vdd-top} 60n {vdd-top} 61n {vdd-bottom})
rinp inp_source inp 1k
rinn inn_source inn 1k

* sample edges at 30 and 180 ns, gates driven as the logic drives them
vsample sample_source 0 pwl(0 {vdd} 29n {vdd} 30n 0 60n 0 61n {vdd} 179n {vdd} 180n 0)
xclockbuffer sample_source 0 0 vbench vbench clock sky130_fd_sc_hd__clkbuf_4
xclockinverter clock 0 0 vbench vbench clock_b sky130_fd_sc_hd__clkinv_1
xsampledriver clock 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2
xsamplebdriver clock_b 0 0 vbench vbench sample_b sky130_fd_sc_hd__buf_2
cwire_sample sample 0 10f
cwire_sampleb sample_b 0 10f

xswitchp inp topp sample sample_b vdd 0 vetsar_switch
xswitchn inn topn sample sample_b vdd 0 vetsar_switch

* switched capacitance of one unit and of each gate size, on less off, with the group's plate
* left to the gate, by an ac run at the top plate's level; a group's design weight is its units
* and its gate's share
vacunit acunit 0 dc {vdd/2} ac 1
xacunit acunit 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
vacon1 acon1 0 dc {vdd/2} ac 1
xacon1 acon1 acgroupon1 vdd vdd 0 vetsar_gtrim_x1
vacoff1 acoff1 0 dc {vdd/2} ac 1
xacoff1 acoff1 acgroupoff1 0 vdd 0 vetsar_gtrim_x1
vacon2 acon2 0 dc {vdd/2} ac 1
xacon2 acon2 acgroupon2 vdd vdd 0 vetsar_gtrim_x2
vacoff2 acoff2 0 dc {vdd/2} ac 1
xacoff2 acoff2 acgroupoff2 0 vdd 0 vetsar_gtrim_x2
vacon4 acon4 0 dc {vdd/2} ac 1
xacon4 acon4 acgroupon4 vdd vdd 0 vetsar_gtrim_x4
vacoff4 acoff4 0 dc {vdd/2} ac 1
xacoff4 acoff4 acgroupoff4 0 vdd 0 vetsar_gtrim_x4
vacon8 acon8 0 dc {vdd/2} ac 1
xacon8 acon8 acgroupon8 vdd vdd 0 vetsar_gtrim_x8
vacoff8 acoff8 0 dc {vdd/2} ac 1
xacoff8 acoff8 acgroupoff8 0 vdd 0 vetsar_gtrim_x8

* code sequence: tracking 128, 255 at 40 ns, 128 at 60 ns, 0 at 190 ns
.param e=0.1n
vmsbp msbp_source 0 pwl(0 {vdd} 190n {vdd} {190n+e} 0)
vmsbn msbn_source 0 pwl(0 0 190n 0 {190n+e} {vdd})
vlowp lowp_source 0 pwl(0 0 40n 0 {40n+e} {vdd} 60n {vdd} {60n+e} 0)
vlown lown_source 0 pwl(0 {vdd} 40n {vdd} {40n+e} 0 60n 0 {60n+e} {vdd})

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
vclkc clkc_source 0 pwl(0 0 55n 0 {55n+e} {vdd} 58n {vdd} {58n+e} 0 205n 0 {205n+e} {vdd} 208n {vdd} {208n+e} 0)
xclkcbuffer clkc_source 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_4
xcore topp topn clkc 0 0 0 0 vbench outp outn ready_n vdd 0 vetsar_core

.tran 0.1n 210n
.save v(topp) v(topn) i(vacunit) i(vacon1) i(vacoff1) i(vacon2) i(vacoff2)
+ i(vacon4) i(vacoff4) i(vacon8) i(vacoff8)

.csparam lsb={lsb}

.control
set num_threads=1

* the design's own gain at GTRIM = 16, read 1 ns into each decision
run
let difference = v(topp)-v(topn)
meas tran residue_high find difference at=56n
meas tran residue_low find difference at=206n
let untrimmed = (residue_low-residue_high)/(255*lsb)
set untrimmed = "$&untrimmed"

* design weight of each group in units: 2**k units and its gate's share. the x1 gate serves the
* groups of 1 and 2 units, x2, x4 and x8 those of 4, 8 and 16
ac lin 1 1meg 1meg
let unit = abs(imag(i(vacunit)))
let share1 = (abs(imag(i(vacon1)))-abs(imag(i(vacoff1))))/unit
let share2 = (abs(imag(i(vacon2)))-abs(imag(i(vacoff2))))/unit
let share4 = (abs(imag(i(vacon4)))-abs(imag(i(vacoff4))))/unit
let share8 = (abs(imag(i(vacon8)))-abs(imag(i(vacoff8))))/unit
echo "gate shares in units: x1 $&share1, x2 $&share2, x4 $&share4, x8 $&share8"
let weight = 1+share1
set weight17 = "$&weight"
let weight = 2+share1
set weight18 = "$&weight"
let weight = 4+share2
set weight20 = "$&weight"
let weight = 8+share4
set weight24 = "$&weight"
let weight = -16-share8
set weight0 = "$&weight"

* gain steps against GTRIM = 16, each code in its own run from the same history: code c moves
* the 768 units of Cs by the weights it switches. values kept from one run to the next are
* control variables, because a new run starts a new plot
set worst = 0
foreach code 0 17 18 20 24
  alterparam gtrim=$code
  reset
  run
  let difference = v(topp)-v(topn)
  meas tran trial_high find difference at=56n
  meas tran trial_low find difference at=206n
  let step = 100*((1+(trial_low-trial_high)/(255*lsb))/(1+$untrimmed)-1)
  if $code = 0
    let design = 100*(768/(768+$weight0)-1)
  end
  if $code = 17
    let design = 100*(768/(768+$weight17)-1)
  end
  if $code = 18
    let design = 100*(768/(768+$weight18)-1)
  end
  if $code = 20
    let design = 100*(768/(768+$weight20)-1)
  end
  if $code = 24
    let design = 100*(768/(768+$weight24)-1)
  end
  let miss = 100*abs(step/design-1)
  echo "gain step, GTRIM 16 to $code: $&step % against $&design %"
  if miss > $worst
    set worst = "$&miss"
  end
end
let gain_step_error_pct = $worst
print gain_step_error_pct

.endc

.end
