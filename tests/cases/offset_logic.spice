* two gates on OUTP, a flop clocked by READY_N, a wire and an unrelated gate
.subckt logic READY_N OUTP SEL NEXT VDD VSS
x1 OUTP SEL VSS VSS VDD VDD net1 sky130_fd_sc_hd__nand2_1
x2 NEXT OUTP SEL VSS VSS VDD VDD
+ net2 sky130_fd_sc_hd__mux2_1
x3 READY_N SEL VDD VSS VSS VDD VDD net3 sky130_fd_sc_hd__dfrtp_1
x4 SEL VSS VSS VDD VDD net4 sky130_fd_sc_hd__inv_2
cwire_outp OUTP VSS 6f
.ends
