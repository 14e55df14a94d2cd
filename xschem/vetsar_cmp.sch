v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=CLKC}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=OUTN}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=LP}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=LN}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=DIP}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=DIN}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=INP}
T {input pair, 7.2 um2 each: 0.68 lsb offset sigma, less gate on the top plate for gain} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 L=0.2 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=INN}
T {input pair, 7.2 um2 each: 0.68 lsb offset sigma, less gate on the top plate for gain} 430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=CLKC}
T {tail, sets the integration current} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=CLKC}
T {di precharge, W=2 for recovery within 50 mV in 2 ns at ss} 1150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=CLKC}
T {di precharge, W=2 for recovery within 50 mV in 2 ns at ss} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 230 0 1 {name=l22 sig_type=std_logic lab=LTOP}
C {devices/lab_pin.sym} 380 200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 200 0 0 {name=l24 sig_type=std_logic lab=CLKB}
T {latch tail} 430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 sig_type=std_logic lab=LTOP}
C {devices/lab_pin.sym} 740 230 0 1 {name=l26 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 740 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 200 0 0 {name=l28 sig_type=std_logic lab=LN}
T {latch} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 sig_type=std_logic lab=LTOP}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l30 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l32 sig_type=std_logic lab=LP}
T {latch} 1150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=LN}
T {latch} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 380 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 400 0 0 {name=l40 sig_type=std_logic lab=LP}
T {latch} 430 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 740 430 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 400 0 0 {name=l44 sig_type=std_logic lab=DIN}
T {second-stage input, resets the latch} 790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l48 sig_type=std_logic lab=DIP}
T {second-stage input, resets the latch} 1150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=CLKC}
T {clock inverter for the latch tail} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l53 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 380 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l56 sig_type=std_logic lab=CLKC}
T {clock inverter for the latch tail} 430 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 630 0 1 {name=l58 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 740 600 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 600 0 0 {name=l60 sig_type=std_logic lab=LP}
T {output buffer, same on both sides} 790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l61 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l64 sig_type=std_logic lab=LP}
T {output buffer, same on both sides} 1150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l68 sig_type=std_logic lab=BP}
T {drives 16 ff of logic} 70 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 830 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 800 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 800 0 0 {name=l72 sig_type=std_logic lab=BP}
T {drives 16 ff of logic} 430 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 800 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 830 0 1 {name=l74 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 740 800 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 800 0 0 {name=l76 sig_type=std_logic lab=LN}
T {output buffer, same on both sides} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l77 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l80 sig_type=std_logic lab=LN}
T {output buffer, same on both sides} 1150 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l82 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l84 sig_type=std_logic lab=BN}
T {drives 16 ff of logic} 70 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 1 {name=l85 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l88 sig_type=std_logic lab=BN}
T {drives 16 ff of logic} 430 980 0 0 0.2 0.2 {}
