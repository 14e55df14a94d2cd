v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2x, bit 5 keeps the bit 4 time constant} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M2 L=0.15 W=2.60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt for leakage, 3x nmos width balances the edges} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/capa.sym} 260 0 0 0 {name=Cwire m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate, driver to bottom-plate bus} 290 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 260 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -80 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
