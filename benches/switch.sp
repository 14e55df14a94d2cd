* vetsar sampling switch: on-resistance, track time constant, full-scale tracking, charge-injection gain and droop

.include ../spice/vetsar_dac_array.spice

.param lsb={vdd/384}
.param vcm={vdd/2}
.param swing=0.3

* one side's input range: common mode vdd/2 +- 0.1 V and a full-scale signal
.param range_low={vdd/2-0.1-0.3*vdd/1.8}
.param range_high={vdd/2+0.1+0.3*vdd/1.8}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* on-resistance over the input range, 1 mV forced across a separate switch
vsweep sweep 0 0
bron ron_in 0 v={range_low}+v(sweep)
bron_out ron_out 0 v=v(ron_in)+0.001
vron ron_out ron_drain 0
xswitchron ron_in ron_drain vdd 0 vdd 0 vetsar_switch
bresistance resistance 0 v=0.001/(abs(i(vron))+1e-15)

* track time constant: a third switch, held on, follows a 10 V/us ramp through 1 kohm into its own
* array at the tracking code; the lag over the slope is (1 kohm + r_on) times the top-plate capacitance,
* with the channel charge of the switch, once 30 ns of ramp below the range have settled it
.param ramp_slope=1e7
.param ramp_start=180n
vramp ramp_source 0 pwl(0 {range_low-0.3} {ramp_start} {range_low-0.3}
+ {ramp_start+(range_high-range_low+0.35)/ramp_slope} {range_high+0.05})
rramp ramp_source ramp_in 1k
xswitchramp ramp_in ramp_top vdd 0 vdd 0 vetsar_switch
xdacramp ramp_top bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 0 0 0 0 vdd vdd 0 vetsar_dac_array
ccomparatorramp ramp_top 0 30f

* full-scale differential step through 1 kohm at 10 ns, sample edge at 130 ns, input reversed at 150 ns,
* second sample edge at 520 ns
vinp inp_source 0 pwl(0 {vcm-swing} 10n {vcm-swing} 11n {vcm+swing} 150n {vcm+swing} 151n {vcm-swing})
vinn inn_source 0 pwl(0 {vcm+swing} 10n {vcm+swing} 11n {vcm-swing} 150n {vcm-swing} 151n {vcm+swing})
rinp inp_source inp 1k
rinn inn_source inn 1k

* sample and its complement from kit buffers, as the logic drives them
vsample sample_source 0 pwl(0 {vdd} 129.8n {vdd} 130n 0 400n 0 400.2n {vdd} 519.8n {vdd} 520n 0)
xsamplebuffer sample_source 0 0 vbench vbench sample sky130_fd_sc_hd__buf_4
xsampleinverter sample_source 0 0 vbench vbench sample_b sky130_fd_sc_hd__inv_4

xswitchp inp topp sample sample_b vdd 0 vetsar_switch
xswitchn inn topn sample sample_b vdd 0 vetsar_switch

* arrays hold the tracking code 1000 0000 on p and its complement on n
xdrvp0 0 bp0 vdd 0 vetsar_drv_x1
xdrvp1 0 bp1 vdd 0 vetsar_drv_x1
xdrvp2 0 bp2 vdd 0 vetsar_drv_x1
xdrvp3 0 bp3 vdd 0 vetsar_drv_x1
xdrvp4 0 bp4 vdd 0 vetsar_drv_x1
xdrvp5 0 bp5 vdd 0 vetsar_drv_x2
xdrvp6 0 bp6 vdd 0 vetsar_drv_x4
xdrvp7 vdd bp7 vdd 0 vetsar_drv_x8
xdrvn0 vdd bn0 vdd 0 vetsar_drv_x1
xdrvn1 vdd bn1 vdd 0 vetsar_drv_x1
xdrvn2 vdd bn2 vdd 0 vetsar_drv_x1
xdrvn3 vdd bn3 vdd 0 vetsar_drv_x1
xdrvn4 vdd bn4 vdd 0 vetsar_drv_x1
xdrvn5 vdd bn5 vdd 0 vetsar_drv_x2
xdrvn6 vdd bn6 vdd 0 vetsar_drv_x4
xdrvn7 0 bn7 vdd 0 vetsar_drv_x8
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 0 0 0 0 vdd vdd 0 vetsar_dac_array
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 0 0 0 0 vdd vdd 0 vetsar_dac_array

* gain-trim gates: on-resistance of the 16-unit and 8-unit gates, 1 mV forced across each, and
* the off leakage into one array's top plate at GTRIM = 16, over 0.4 to 1.3 V on the top plate
vgate gate_top 0 0.4
bgate_group16 group16 0 v=v(gate_top)-0.001
vgate16 group16 group16_drain 0
xgate16 gate_top group16_drain vdd vdd 0 vetsar_gtrim_x8
bgate_group8 group8 0 v=v(gate_top)-0.001
vgate8 group8 group8_drain 0
xgate8 gate_top group8_drain vdd vdd 0 vetsar_gtrim_x4
vleak leak_top gate_top 0
xdacleak leak_top 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 vetsar_dac_array

* comparator input, gate-capacitance estimate
ccomparatorp topp 0 30f
ccomparatorn topn 0 30f

.tran 20p 650n
.save v(topp) v(topn) v(inp_source) v(inn_source) v(resistance) v(sweep) v(ramp_source) v(ramp_top)
+ i(vgate16) i(vgate8) i(vleak)

.csparam lsb={lsb}
.csparam swing={swing}
.csparam range_low={range_low}
.csparam range_high={range_high}
.csparam ramp_slope={ramp_slope}

.control
run
let difference = v(topp)-v(topn)

* tracking error just before the sample edge, and the time to reach 0.25 lsb
let error = abs(difference-2*swing)/lsb
meas tran track_error_lsb find error at=129.5n
meas tran track_last when error=0.25 cross=last from=11n to=129.5n
let track_settle_ns = (track_last-10e-9)*1e9
print track_settle_ns

* charge-injection gain from the pedestals at both ends of the range
meas tran held_high find difference at=140n
meas tran held_low find difference at=530n
let injection_gain_pct = 100*((held_high-held_low)/(4*swing)-1)
print injection_gain_pct

* droop over 250 ns with the input reversed across the open switch
meas tran droop_start find v(topp) at=140n
meas tran droop_end find v(topp) at=390n
let droop_lsb = abs(droop_end-droop_start)/lsb
print droop_lsb

* track time constant over the input range, once the lag has settled
let tau = (v(ramp_source)-v(ramp_top))/ramp_slope
meas tran ramp_low when v(ramp_source)=range_low
meas tran ramp_high when v(ramp_source)=range_high
meas tran tau_max max tau from=ramp_low to=ramp_high
meas tran tau_min min tau from=ramp_low to=ramp_high
let tau_max_ns = tau_max*1e9
let tau_min_ns = tau_min*1e9
let tau_spread_ns = (tau_max-tau_min)*1e9
print tau_max_ns tau_min_ns tau_spread_ns

let span = range_high-range_low
dc vsweep 0 $&span 5m
meas dc ron_max_ohm max v(resistance)
meas dc ron_min_ohm min v(resistance)
let ron_spread_ohm = ron_max_ohm-ron_min_ohm
print ron_spread_ohm

* droop from the gates' leakage, on the smallest Cs (768 units at the low cap corner, 3.3 pF)
dc vgate 0.4 1.3 0.01
let gate16_kohm = 1e-6/abs(i(vgate16))
let gate8_kohm = 1e-6/abs(i(vgate8))
meas dc gate16_ron_kohm max gate16_kohm
meas dc gate8_ron_kohm max gate8_kohm
let leak = abs(i(vleak))
meas dc gate_leak_max max leak
let gate_droop_lsb = gate_leak_max*250e-9/3.3e-12/lsb
print gate_droop_lsb
.endc

.end
