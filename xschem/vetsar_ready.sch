v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=N}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=READY_N}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=P}
T {strong series pull-up} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=READY_N}
C {devices/lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=N}
T {strong series pull-up} 430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=READY_N}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=P}
T {weak pull-down, trips above the logic threshold} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=READY_N}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=N}
T {weak pull-down, trips above the logic threshold} 1150 -20 0 0 0.2 0.2 {}
