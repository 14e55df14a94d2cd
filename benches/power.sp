* vetsar supply power at 2 MS/s, eight conversions of a varying input

.include spice/vetsar_dac_array.spice
.include spice/vetsar_core.spice
.include build/logic/vetsar_sar.spice
.include spice/vetsar.spice

.param vcm_shift=0
.param lsb={vdd/384}
.param vcm={vdd/2+vcm_shift}

* macro supply alone; clock and input sources are the bench's
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* input steps during each tracking phase, through the 1 kohm source
vinp inp_source 0 pwl(0 {vcm+60*lsb} 495n {vcm+60*lsb} 500n {vcm-110*lsb} 995n {vcm-110*lsb} 1000n {vcm+20*lsb}
+ 1495n {vcm+20*lsb} 1500n {vcm-35*lsb} 1995n {vcm-35*lsb} 2000n {vcm+125*lsb} 2495n {vcm+125*lsb} 2500n {vcm-5*lsb}
+ 2995n {vcm-5*lsb} 3000n {vcm+90*lsb} 3495n {vcm+90*lsb} 3500n {vcm-70*lsb})
vinn inn_source 0 pwl(0 {vcm-60*lsb} 495n {vcm-60*lsb} 500n {vcm+110*lsb} 995n {vcm+110*lsb} 1000n {vcm-20*lsb}
+ 1495n {vcm-20*lsb} 1500n {vcm+35*lsb} 1995n {vcm+35*lsb} 2000n {vcm-125*lsb} 2495n {vcm-125*lsb} 2500n {vcm+5*lsb}
+ 2995n {vcm+5*lsb} 3000n {vcm-90*lsb} 3495n {vcm-90*lsb} 3500n {vcm+70*lsb})
rinp inp_source inp 1k
rinn inn_source inn 1k

* 2 MHz sample clock, 250 ns tracking, 1 ns edges, through a kit buffer
vclock clk_source 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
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

* Step pacing, isolated from the macro. The step is held under 0.5 ns from 2 ns before each
* sample edge for 130 ns, and from 7 ns before each CLK rise, where the input steps, to 14 ns
* after it; it may grow to 5 ns while the macro tracks a settled input or rests after DONE. Two
* capacitors are driven in quadrature by a sine on a large offset, so their truncation error sets
* the step evenly through each cycle.
.func phase(t) = 't - 500n*floor(t/500n)'
.func fine(t) = 'min(max((phase(t)-246n)/2n,0),1)*min(max((382n-phase(t))/2n,0),1) + min(max((phase(t)-491n)/2n,0),1) + min(max((16n-phase(t))/2n,0),1)'
bpace0 pace0 0 v = '10 + fine(time)*sin(2.26195e9*time)'
cpace0 pace0 0 1p
bpace1 pace1 0 v = '10 + fine(time)*cos(2.26195e9*time)'
cpace1 pace1 0 1p

* the default trtol lets the self-timed loop run past eight decisions
.option klu bypass=1 trtol=1
.save i(vsupply) v(done) v(clk)
.tran 0.1n 4250n 0 5n

* eight whole periods after the first edge
.meas tran supply_current avg i(vsupply) from=250n to=4250n
.meas tran supply_uw param='-supply_current*vdd*1e6'
.meas tran last_done when v(done)='vdd/2' rise=8

.control
run
rusage traniter tranpoints
quit
.endc

.end
