v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=DIP}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=DIN}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=TRIM4}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=TRIM0}
T {select inverter, static} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=TRIM0}
T {select inverter, static} 430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=SP0}
T {select inverter, static} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=SP0}
T {select inverter, static} 1150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=DIP}
T {1 trim unit, L=0.4 for a step under 0.45 lsb at ff with the smaller input pair, channel on when TRIM0 is high} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M6 L=0.4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 380 230 0 1 {name=l22 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 380 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 200 0 0 {name=l24 sig_type=std_logic lab=DIN}
T {1 trim unit, channel on when TRIM0 is low} 430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 230 0 1 {name=l26 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 740 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 200 0 0 {name=l28 sig_type=std_logic lab=TRIM1}
T {select inverter, static} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l32 sig_type=std_logic lab=TRIM1}
T {select inverter, static} 1150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=SP1}
T {select inverter, static} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 380 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 400 0 0 {name=l40 sig_type=std_logic lab=SP1}
T {select inverter, static} 430 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 740 430 0 1 {name=l42 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 740 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 400 0 0 {name=l44 sig_type=std_logic lab=DIP}
T {2 trim units, channel on when TRIM1 is high} 790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M12 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l46 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l48 sig_type=std_logic lab=DIN}
T {2 trim units, channel on when TRIM1 is low} 1150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=TRIM2}
T {select inverter, static} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l53 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 380 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l56 sig_type=std_logic lab=TRIM2}
T {select inverter, static} 430 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 630 0 1 {name=l58 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 740 600 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 600 0 0 {name=l60 sig_type=std_logic lab=SP2}
T {select inverter, static} 790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l61 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l64 sig_type=std_logic lab=SP2}
T {select inverter, static} 1150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l68 sig_type=std_logic lab=DIP}
T {4 trim units, channel on when TRIM2 is high} 70 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M18 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 1 {name=l69 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 380 830 0 1 {name=l70 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 380 800 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 800 0 0 {name=l72 sig_type=std_logic lab=DIN}
T {4 trim units, channel on when TRIM2 is low} 430 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 830 0 1 {name=l74 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 740 800 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 800 0 0 {name=l76 sig_type=std_logic lab=TRIM3}
T {select inverter, static} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l77 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l80 sig_type=std_logic lab=TRIM3}
T {select inverter, static} 1150 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l82 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l84 sig_type=std_logic lab=SP3}
T {select inverter, static} 70 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 1 {name=l85 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l88 sig_type=std_logic lab=SP3}
T {select inverter, static} 430 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M23 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l89 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l90 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l92 sig_type=std_logic lab=DIP}
T {8 trim units, channel on when TRIM3 is high} 790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=M24 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l93 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l94 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l96 sig_type=std_logic lab=DIN}
T {8 trim units, channel on when TRIM3 is low} 1150 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=TRIM4}
T {select inverter, static} 70 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l101 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l104 sig_type=std_logic lab=TRIM4}
T {select inverter, static} 430 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l106 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l108 sig_type=std_logic lab=SP4}
T {select inverter, static} 790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l109 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l112 sig_type=std_logic lab=SP4}
T {select inverter, static} 1150 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.4 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l114 sig_type=std_logic lab=SP4}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l116 sig_type=std_logic lab=DIP}
T {16 trim units, channel on when TRIM4 is high} 70 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1400 0 0 {name=M30 L=0.4 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l117 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l118 sig_type=std_logic lab=SN4}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l120 sig_type=std_logic lab=DIN}
T {16 trim units, channel on when TRIM4 is low} 430 1380 0 0 0.2 0.2 {}
