v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, because vtn + vtp with body effect exceeds 1.62 V at ss cold} 40 70 0 0 0.2 0.2 {}
T {width sets r_on under 2 kohm at ss 1.62 V -20 C, no wider (channel charge)} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M2 L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt at its minimum length, carries the upper half of the range} 40 -90 0 0 0.2 0.2 {}
T {drains (inner diffusion, nf=2) on OUT to keep the top-plate load low} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 90 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=SB}
C {devices/capa.sym} 360 0 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate, switch to top plate} 390 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 360 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 160 0 0 {name=Cwire_in m=1 value=3f footprint=1206 device="wire estimate"}
T {wire estimate, input pin to switch} 390 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 130 0 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 360 190 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -80 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
