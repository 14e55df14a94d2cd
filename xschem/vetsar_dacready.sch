v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC-ready delay: a replica of the DAC drivers' devices and the Di precharge, charging a MIM. It delays both edges of its input. The delay must cover DAC settling to 0.25 LSB and Di recovery with 30 % to spare, which take 2.9 ns at tt_1v80_27C, 5.0 ns at ss_1v62_m20C and 2.1 ns at ff_1v98_85C from READY_N falling; kit delay cells grow less than that from tt to ss. The margin is the converter bench's settle_margin_pct, whose figures at each corner and crossing are in the results.} -300 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=4.5 W=1.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/capa.sym} 900 0 0 0 {name=Cwire1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1200 0 0 0 {name=Cwire2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 70 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 620 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {hvt pull-up of minimum length and width, the Di precharge device's type and length, sets the delay of a falling phase. A long channel here sped up with supply faster than the precharge and the drivers (2.4 times from 1.62 V to 1.98 V at ss, -20 C, against 1.6 for the settling) and left 29 % at ss_1v98_m20C} 40 -150 0 0 0.2 0.2 {}
T {pull-down, L = 4.5 um, sets the delay of a rising phase, which follows supply about as the settling does (1.6 times from 1.62 V to 1.98 V at ss, -20 C); W = 1.65 for the larger timing capacitor} 40 50 0 0 0.2 0.2 {}
T {squaring inverter, hvt for leakage, 2.4x the nmos width} 640 -150 0 0 0.2 0.2 {}
T {minimum nmos of the squaring inverter} 640 50 0 0 0.2 0.2 {}
T {timing capacitor, 145 fF with the kit's 0.15 um growth, a MIM so that it follows the DAC's cap corner; sized for the falling phase at ff_1v98_85C, the shortest, where 113 fF left the bit 5 step still moving at the re-arm} 330 -20 0 0 0.2 0.2 {}
T {wire estimate, R1} 930 -20 0 0 0.2 0.2 {}
T {wire estimate, OUT to the logic} 1230 -20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -240 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p4 lab=VSS}
