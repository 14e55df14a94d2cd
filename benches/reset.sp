* vetsar reset and power-up: no comparator clock and standby current after RST_N is released with CLK low

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice
.include build/logic/vetsar_sar.spice
.include spice/vetsar.spice

.param vcm_shift=0
.param vcm={vdd/2+vcm_shift}

* power-up: supply ramps with RST_N and CLK low, RST_N released at 400 ns, CLK high at 1900 ns
vsupply vdd 0 pwl(0 0 10n 0 210n {vdd})
vbench vbench 0 pwl(0 0 10n 0 210n {vdd})
vinp inp_source 0 pwl(0 0 10n 0 210n {vcm+0.1})
vinn inn_source 0 pwl(0 0 10n 0 210n {vcm-0.1})
rinp inp_source inp 1k
rinn inn_source inn 1k
vclock clk_source 0 pwl(0 0 1900n 0 1901n {vdd} 2020n {vdd} 2021n 0)
xclockbuffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
vreset rst_n 0 pwl(0 0 400n 0 401n {vdd})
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

* second macro, started at full supply with CLK low and the select register emptied by .ic
vempty vdd_empty 0 {vdd}
vbenchempty vbench_empty 0 {vdd}
vinpempty inp_empty_source 0 {vcm+0.1}
vinnempty inn_empty_source 0 {vcm-0.1}
rinpempty inp_empty_source inp_empty 1k
rinnempty inn_empty_source inn_empty 1k
xclockempty 0 0 0 vbench_empty vbench_empty clk_empty sky130_fd_sc_hd__clkbuf_4
vresetempty rst_empty 0 {vdd}

xempty inp_empty inn_empty clk_empty rst_empty 0 0 0 0 vdd_empty 0 0 0 0 vdd_empty
+ data_empty0 data_empty1 data_empty2 data_empty3 data_empty4 data_empty5 data_empty6 data_empty7 done_empty
+ vdd_empty 0 vetsar

cloadempty0 data_empty0 0 5f
cloadempty1 data_empty1 0 5f
cloadempty2 data_empty2 0 5f
cloadempty3 data_empty3 0 5f
cloadempty4 data_empty4 0 5f
cloadempty5 data_empty5 0 5f
cloadempty6 data_empty6 0 5f
cloadempty7 data_empty7 0 5f
cloademptydone done_empty 0 5f

* Each flop's master and slave nodes are set, because a latch left to the operating point can
* settle midway and draw crossover current. The top plates hold a sample and the DAC-ready
* delay has yet to run out, so CLKC is low at the operating point and rises once it has run out.
* sequencer: armed, select register empty, fin low, phase and rphase high
.ic v(xempty.xlogic.xarmed.a_543_47#)=0 v(xempty.xlogic.xarmed.a_761_289#)={vdd} v(xempty.xlogic.xarmed.a_1108_47#)={vdd} v(xempty.xlogic.xarmed.a_1283_21#)=0
.ic v(xempty.xlogic.xsel_0.a_543_47#)={vdd} v(xempty.xlogic.xsel_0.a_761_289#)=0 v(xempty.xlogic.xsel_0.a_1108_47#)=0 v(xempty.xlogic.xsel_0.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_1.a_543_47#)={vdd} v(xempty.xlogic.xsel_1.a_761_289#)=0 v(xempty.xlogic.xsel_1.a_1108_47#)=0 v(xempty.xlogic.xsel_1.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_2.a_543_47#)={vdd} v(xempty.xlogic.xsel_2.a_761_289#)=0 v(xempty.xlogic.xsel_2.a_1108_47#)=0 v(xempty.xlogic.xsel_2.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_3.a_543_47#)={vdd} v(xempty.xlogic.xsel_3.a_761_289#)=0 v(xempty.xlogic.xsel_3.a_1108_47#)=0 v(xempty.xlogic.xsel_3.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_4.a_543_47#)={vdd} v(xempty.xlogic.xsel_4.a_761_289#)=0 v(xempty.xlogic.xsel_4.a_1108_47#)=0 v(xempty.xlogic.xsel_4.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_5.a_543_47#)={vdd} v(xempty.xlogic.xsel_5.a_761_289#)=0 v(xempty.xlogic.xsel_5.a_1108_47#)=0 v(xempty.xlogic.xsel_5.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_6.a_543_47#)={vdd} v(xempty.xlogic.xsel_6.a_761_289#)=0 v(xempty.xlogic.xsel_6.a_1108_47#)=0 v(xempty.xlogic.xsel_6.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xsel_7.a_476_47#)={vdd} v(xempty.xlogic.xsel_7.a_652_21#)=0 v(xempty.xlogic.xsel_7.a_1032_413#)=0 v(xempty.xlogic.xsel_7.a_1182_261#)={vdd}
.ic v(xempty.xlogic.xfin.a_543_47#)={vdd} v(xempty.xlogic.xfin.a_761_289#)=0 v(xempty.xlogic.xfin.a_1108_47#)=0 v(xempty.xlogic.xfin.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xSETTLE_START.a_543_47#)=0 v(xempty.xlogic.xSETTLE_START.a_761_289#)={vdd} v(xempty.xlogic.xSETTLE_START.a_1108_47#)={vdd} v(xempty.xlogic.xSETTLE_START.a_1283_21#)=0
.ic v(xempty.xlogic.xrphase.a_543_47#)=0 v(xempty.xlogic.xrphase.a_761_289#)={vdd} v(xempty.xlogic.xrphase.a_1108_47#)={vdd} v(xempty.xlogic.xrphase.a_1283_21#)=0
* code, result and done as after reset
.ic v(xempty.xlogic.xcode_0.a_543_47#)={vdd} v(xempty.xlogic.xcode_0.a_761_289#)=0 v(xempty.xlogic.xcode_0.a_1108_47#)=0 v(xempty.xlogic.xcode_0.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_1.a_543_47#)={vdd} v(xempty.xlogic.xcode_1.a_761_289#)=0 v(xempty.xlogic.xcode_1.a_1108_47#)=0 v(xempty.xlogic.xcode_1.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_2.a_543_47#)={vdd} v(xempty.xlogic.xcode_2.a_761_289#)=0 v(xempty.xlogic.xcode_2.a_1108_47#)=0 v(xempty.xlogic.xcode_2.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_3.a_543_47#)={vdd} v(xempty.xlogic.xcode_3.a_761_289#)=0 v(xempty.xlogic.xcode_3.a_1108_47#)=0 v(xempty.xlogic.xcode_3.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_4.a_543_47#)={vdd} v(xempty.xlogic.xcode_4.a_761_289#)=0 v(xempty.xlogic.xcode_4.a_1108_47#)=0 v(xempty.xlogic.xcode_4.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_5.a_543_47#)={vdd} v(xempty.xlogic.xcode_5.a_761_289#)=0 v(xempty.xlogic.xcode_5.a_1108_47#)=0 v(xempty.xlogic.xcode_5.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_6.a_543_47#)={vdd} v(xempty.xlogic.xcode_6.a_761_289#)=0 v(xempty.xlogic.xcode_6.a_1108_47#)=0 v(xempty.xlogic.xcode_6.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xcode_7.a_476_47#)=0 v(xempty.xlogic.xcode_7.a_652_21#)={vdd} v(xempty.xlogic.xcode_7.a_1032_413#)={vdd} v(xempty.xlogic.xcode_7.a_1182_261#)=0
.ic v(xempty.xlogic.xDATA0.a_543_47#)={vdd} v(xempty.xlogic.xDATA0.a_761_289#)=0 v(xempty.xlogic.xDATA0.a_1108_47#)=0 v(xempty.xlogic.xDATA0.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA1.a_543_47#)={vdd} v(xempty.xlogic.xDATA1.a_761_289#)=0 v(xempty.xlogic.xDATA1.a_1108_47#)=0 v(xempty.xlogic.xDATA1.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA2.a_543_47#)={vdd} v(xempty.xlogic.xDATA2.a_761_289#)=0 v(xempty.xlogic.xDATA2.a_1108_47#)=0 v(xempty.xlogic.xDATA2.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA3.a_543_47#)={vdd} v(xempty.xlogic.xDATA3.a_761_289#)=0 v(xempty.xlogic.xDATA3.a_1108_47#)=0 v(xempty.xlogic.xDATA3.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA4.a_543_47#)={vdd} v(xempty.xlogic.xDATA4.a_761_289#)=0 v(xempty.xlogic.xDATA4.a_1108_47#)=0 v(xempty.xlogic.xDATA4.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA5.a_543_47#)={vdd} v(xempty.xlogic.xDATA5.a_761_289#)=0 v(xempty.xlogic.xDATA5.a_1108_47#)=0 v(xempty.xlogic.xDATA5.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA6.a_543_47#)={vdd} v(xempty.xlogic.xDATA6.a_761_289#)=0 v(xempty.xlogic.xDATA6.a_1108_47#)=0 v(xempty.xlogic.xDATA6.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xDATA7.a_543_47#)={vdd} v(xempty.xlogic.xDATA7.a_761_289#)=0 v(xempty.xlogic.xDATA7.a_1108_47#)=0 v(xempty.xlogic.xDATA7.a_1283_21#)={vdd}
.ic v(xempty.xlogic.xdone_flag.a_543_47#)={vdd} v(xempty.xlogic.xdone_flag.a_761_289#)=0 v(xempty.xlogic.xdone_flag.a_1108_47#)=0 v(xempty.xlogic.xdone_flag.a_1283_21#)={vdd}
* held sample and DAC-ready delay
.ic v(xempty.topp)={vcm+0.1} v(xempty.topn)={vcm-0.1}
.ic v(xempty.xdacready.r1)={vdd} v(xempty.settle_end)=0

* Step pacing, isolated from both macros. The step is held under 0.5 ns through the emptied start
* (to 40 ns), from 5 ns before the release to 50 ns after it, through the CLK rise, and from the
* sample edge until DONE; elsewhere it may grow to 5 ns, and the supply ramp and the rests are
* left to the truncation error. Two capacitors are driven in quadrature by a sine on a large offset,
* so their own truncation error sets the step evenly through each cycle.
.func fine(t) = 'min(max((42n-t)/2n,0),1) + min(max((t-393n)/2n,0),1)*min(max((452n-t)/2n,0),1) + min(max((t-1897n)/2n,0),1)*min(max((1914n-t)/2n,0),1)'
.func converting(t) = 'min(max((t-2016n)/2n,0),1)'
bpace0 pace0 0 v = '10 + (fine(time) + converting(time)*min(max(3-4*v(done)/vdd,0),1))*sin(2.26195e9*time)'
cpace0 pace0 0 1p
bpace1 pace1 0 v = '10 + (fine(time) + converting(time)*min(max(3-4*v(done)/vdd,0),1))*cos(2.26195e9*time)'
cpace1 pace1 0 1p

.option klu trtol=1
.save v(rst_n) v(done) v(done_empty) v(vdd_empty) v(xdut.clkc) v(xempty.clkc) i(vsupply) i(vempty)
.tran 1n 2200n 0 5n

.control
run
rusage traniter tranpoints

* windows start 1 us after the release, so switching has died away
let threshold = 0.5 * v(vdd_empty)[0]
meas tran released when v(rst_n)=$&threshold rise=1
meas tran first_done when v(done)=$&threshold rise=1 from=2020n
meas tran current_power_up avg i(vsupply) from=1400n to=1900n
meas tran current_empty avg i(vempty) from=1400n to=1900n
let power_up_na = -1e9 * current_power_up
let empty_start_na = -1e9 * current_empty

* rising CLKC crossings in each window
let count = length(time)
let later = time[1, count - 1]
let upper = v(xdut.clkc)[1, count - 1] gt threshold
let lower = v(xdut.clkc)[0, count - 2] le threshold
let rises = upper and lower
let upper_empty = v(xempty.clkc)[1, count - 1] gt threshold
let lower_empty = v(xempty.clkc)[0, count - 2] le threshold
let rises_empty = upper_empty and lower_empty
let after_release = (later gt released + 1e-9) and (later lt 1900e-9)
let in_conversion = later gt 2020e-9
let before_clock = later lt 1900e-9
let power_up_clocks = floor(0.5 + length(later) * mean(rises and after_release))
let conversion_clocks = floor(0.5 + length(later) * mean(rises and in_conversion))
let empty_start_clocks = floor(0.5 + length(later) * mean(rises_empty and before_clock))
print conversion_clocks
print empty_start_clocks

* A count of zero proves something only if the same probe sees the eight clocks of the
* conversion that follows, and the emptied start only if its loop was launched, so each
* figure is left out otherwise and its row fails.
if conversion_clocks = 8
  print power_up_clocks
  print power_up_na
end
if empty_start_clocks > 0
  print empty_start_na
end
quit
.endc

.end
