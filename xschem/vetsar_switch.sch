v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l4 sig_type=std_logic lab=GATE_N}
T {lvt, because vtn + vtp with body effect exceeds 1.62 V at ss cold; at 0.2 um its threshold is lower than at 0.15 um} 40 60 0 0 0.2 0.2 {}
T {width with M2 sets the tracking distortion at ss 1.62 V -20 C (sine near Nyquist 7.7 bits)} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=0.35 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=GATE_P}
T {lvt at its minimum length, carries the upper half of the range; wider raises the sampled gain past the trim} 40 -140 0 0 0.2 0.2 {}
T {drains (inner diffusion, even nf) on OUT to keep the top-plate load low} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l9 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} -380 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M3: 0.25 um, not the minimum, against its off current with S high at ff 1.98 V 85 C; 2 um so that GATE_N falls (M1 off, the sample edge) in 0.12 ns at ss 1.62 V -20 C (0.15 ns with 1/0.15), which also keeps the sampled gain} -300 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 200 0 0 {name=l12 sig_type=std_logic lab=SB}
T {local gate drivers keep the sample edge sharp, the 0.07 pF gate of M2 off SAMPLE_B} -360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {M4: hvt, because a standard pfet of 2/0.15 leaked 95 nA with S low (CLK stopped low) at ff 1.98 V 85 C; 4 um so that GATE_N rises (M1 on) in 0.18 ns at ss (0.25 ns before)} -300 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 130 0 1 {name=l14 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} -380 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 100 0 0 {name=l16 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M5 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l17 sig_type=std_logic lab=GATE_P}
T {M5: 0.25 um, not the minimum, against its off current with S low at ff 1.98 V 85 C; 2 um so that GATE_P falls (M2 on) in 0.16 ns at ss (0.11 ns with 3/0.15): wider holds GATE_P down as S falls and moves the sampled gain out at ss and ff} -300 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l20 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 -200 0 0 {name=M6 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {M6: hvt, because a standard pfet of 6/0.15 leaked 269 nA with S high (CLK stopped high) at ff 1.98 V 85 C; 12 um in two fingers so that GATE_P rises (M2 off, the sample edge) in 0.09 ns at ss (0.10 ns before); 6 um fingers, far from the ss hvt bin at W 0.42 L 0.5} -300 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l22 sig_type=std_logic lab=GATE_P}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l24 sig_type=std_logic lab=S}
C {devices/capa.sym} 360 0 0 0 {name=Cwire_out m=1 value=3f footprint=1206 device="wire estimate"}
T {wire estimate, switch to top plate} 390 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 360 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 160 0 0 {name=Cwire_in m=1 value=4f footprint=1206 device="wire estimate"}
T {wire estimate, input pin to switch} 390 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 130 0 0 {name=l27 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 360 190 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 0 0 0 {name=Cwire_gate_p m=1 value=4f footprint=1206 device="wire estimate"}
T {wire estimate, gate straps} 590 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l29 sig_type=std_logic lab=GATE_P}
C {devices/lab_pin.sym} 560 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 160 0 0 {name=Cwire_gate_n m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 130 0 0 {name=l31 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 560 190 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -700 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -700 -80 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -700 -60 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -700 -40 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -700 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 0 0 0 {name=p6 lab=VSS}
