* vetsar input-referred noise: sampling kT/C and comparator first stage, a .noise estimate

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from .noise at two fixed bias points. the sampling network is analysed while tracking, and the first
* stage of the comparator at its integration bias, band-limited to the integrator's noise bandwidth 1/(2 t_int)

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice

* klu gives wrong .noise results, so the sparse solver is forced
.option sparse

.param vcm_shift=0
.param lsb={vdd/384}
.param vcm={vdd/2+vcm_shift}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* sampling network: 1 kohm sources, switches, both arrays at the tracking code, core as the load
vinp inp_source 0 dc {vcm+lsb/4} ac 1
vinn inn_source 0 {vcm-lsb/4}
rinp inp_source inp 1k
rinn inn_source inn 1k

vsample sample_source 0 pwl(0 {vdd} 19.9n {vdd} 20n 0)
xsamplebuffer sample_source 0 0 vbench vbench sample sky130_fd_sc_hd__buf_4
xsampleinverter sample_source 0 0 vbench vbench sample_b sky130_fd_sc_hd__inv_4

xswitchp inp topp sample sample_b vdd 0 vetsar_switch
xswitchn inn topn sample sample_b vdd 0 vetsar_switch

xlowbuffer 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
xhighbuffer vbench 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xdrvp0 low bp0 vdd 0 vetsar_drv_x1
xdrvp1 low bp1 vdd 0 vetsar_drv_x1
xdrvp2 low bp2 vdd 0 vetsar_drv_x1
xdrvp3 low bp3 vdd 0 vetsar_drv_x1
xdrvp4 low bp4 vdd 0 vetsar_drv_x1
xdrvp5 low bp5 vdd 0 vetsar_drv_x2
xdrvp6 low bp6 vdd 0 vetsar_drv_x4
xdrvp7 high bp7 vdd 0 vetsar_drv_x8
xdrvn0 high bn0 vdd 0 vetsar_drv_x1
xdrvn1 high bn1 vdd 0 vetsar_drv_x1
xdrvn2 high bn2 vdd 0 vetsar_drv_x1
xdrvn3 high bn3 vdd 0 vetsar_drv_x1
xdrvn4 high bn4 vdd 0 vetsar_drv_x1
xdrvn5 high bn5 vdd 0 vetsar_drv_x2
xdrvn6 high bn6 vdd 0 vetsar_drv_x4
xdrvn7 low bn7 vdd 0 vetsar_drv_x8
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 0 0 0 0 vdd vdd 0 vetsar_dac_array
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 0 0 0 0 vdd vdd 0 vetsar_dac_array

* comparator on the top plates, reset while tracking, clocked 10 ns after the sample edge
vclkc clkc_source 0 pwl(0 0 30n 0 30.1n {vdd})
xclkcbuffer clkc_source 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_4
xcore topp topn clkc 0 0 0 0 vbench outp outn ready_n vdd 0 vetsar_core

* second core for the first-stage noise, clocked, with its inputs at the common mode and di+/di- held
* at vhold through inductors
* the inductors stay at 1 uH in the transient and are raised to 1 GH for .noise, so that di+/di- float at
* every analysed frequency, because a 1 GH inductor stops the transient at its first step
vcinp cinp 0 dc {vcm} ac 1
vcinn cinn 0 {vcm}
xcclkbuffer vbench 0 0 vbench vbench cclkc sky130_fd_sc_hd__clkbuf_4
xcnoise cinp cinn cclkc 0 0 0 0 vbench coutp coutn cready_n vdd 0 vetsar_core
vhold hold 0 {vdd*0.75}
lholdp hold xcnoise.dip 1u
lholdn hold xcnoise.din 1u

.csparam vdd={vdd}
.csparam lsb={lsb}

.control
set num_threads=1

* integration time: di common mode from 50 mV below vdd to the first latch node at vdd/2, 0.5 lsb input
save v(clkc) v(xcore.dip) v(xcore.din) v(xcore.lp) v(xcore.ln)
tran 20p 45n
let dicm = (v(xcore.dip)+v(xcore.din))/2
let latch = (v(xcore.lp)+v(xcore.ln))/2+abs(v(xcore.lp)-v(xcore.ln))/2
meas tran integration_start when dicm=vdd-0.05 fall=1 from=30n
meas tran integration_end when latch=vdd/2 rise=1 from=30n
meas tran di_trip_v find dicm at=integration_end
let t_int_ns = (integration_end-integration_start)*1e9
let di_hold_v = (vdd-0.05+di_trip_v)/2
print t_int_ns
print di_hold_v
let bandwidth = 1e9/(2*t_int_ns)
set bandwidth = "$&bandwidth"
alter vhold dc = $&di_hold_v
alter lholdp = 1e9
alter lholdn = 1e9

* kT/C: differential top-plate noise over all frequencies
* the save list is cleared first, because .noise writes nothing while one is set
delete all
noise v(topp,topn) vinp dec 10 1k 100G
let sampling_noise_lsb = onoise_total/lsb
print sampling_noise_lsb
set sampling = "$&sampling_noise_lsb"

* first stage at the mid-integration di level, input referred over 1 Hz to 1/(2 t_int)
noise v(xcnoise.dip,xcnoise.din) vcinp dec 10 1 $bandwidth
let comparator_noise_lsb = inoise_total/lsb
print comparator_noise_lsb

let input_noise_lsb = sqrt($sampling^2+comparator_noise_lsb^2)
print input_noise_lsb
.endc

.end
