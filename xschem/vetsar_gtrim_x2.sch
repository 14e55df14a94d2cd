v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=GROUP}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l4 sig_type=std_logic lab=EN}
T {group of 4 units: 28 kohm at most at ss, under the 58 kohm that follows a bit-6 step to 0.05 LSB in 3 ns} 40 60 0 0 0.2 0.2 {}
T {lvt, because vtn + vtp with body effect leave a hole mid-range at ss 1.62 V -20 C} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=GROUP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=EN_B}
T {lvt at its minimum length, as wide as the nmos, since both are weak mid-range} 40 -140 0 0 0.2 0.2 {}
T {drains on TOP, the smaller diffusion where nf is even} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=GROUP}
C {devices/lab_pin.sym} 320 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 sig_type=std_logic lab=EN_B}
T {ties the plate of a group switched out to VSS, long to leak little while the group is in} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 -100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l14 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l16 sig_type=std_logic lab=EN}
T {static input, so hvt and a long nmos for standby; 0.15 um keeps the pmos out of the ss hvt bin at 0.5 um} -360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l17 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -380 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 100 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/capa.sym} 560 0 0 0 {name=Cwire_group m=1 value=0.5f footprint=1206 device="wire estimate"}
T {wire estimate, gate to the group's metal4 plate strap} 590 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l21 sig_type=std_logic lab=GROUP}
C {devices/lab_pin.sym} 560 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -700 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -700 -80 0 0 {name=p2 lab=GROUP}
C {devices/ipin.sym} -700 -60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -700 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -20 0 0 {name=p5 lab=VSS}
