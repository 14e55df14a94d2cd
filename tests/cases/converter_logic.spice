* code and result registers of a logic netlist, in the form that scripts/gates_to_spice.py writes

.subckt vetsar_sar CLK RST_N READY_N SETTLE_START SETTLE_END DACP0 DACP1 DACP2 DACP3 DACP4
+ DACP5 DACP6 DACP7 OUTP CLKC SAMPLE SAMPLE_B DATA0 DATA1
+ DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DONE VDD VSS
x1 CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__clkinv_1
x4 fin code_6 VSS VSS VDD VDD DACP6 sky130_fd_sc_hd__nor2b_1
xcode_4 cap_clk code_next_4 conv_rst_n VSS VSS VDD VDD code_4 sky130_fd_sc_hd__dfrtp_1
xcode_5 cap_clk code_next_5 conv_rst_n VSS VSS VDD VDD code_5 sky130_fd_sc_hd__dfrtp_1
xcode_6 cap_clk code_next_6 conv_rst_n VSS VSS VDD VDD code_6 sky130_fd_sc_hd__dfrtp_1
xcode_7 cap_clk code_next_7 conv_rst_n VSS VSS VDD VDD code_7 sky130_fd_sc_hd__dfstp_1
xfin cap_clk net60 conv_rst_n VSS VSS VDD VDD fin sky130_fd_sc_hd__dfrtp_1
xDATA0 data_clk OUTP RST_N VSS VSS VDD VDD DATA0 sky130_fd_sc_hd__dfrtp_1
xDATA1 data_clk code_1 RST_N VSS VSS VDD VDD DATA1 sky130_fd_sc_hd__dfrtp_1
xDATA2 data_clk code_2 RST_N VSS VSS VDD VDD DATA2 sky130_fd_sc_hd__dfrtp_1
xDATA3 data_clk code_3 RST_N VSS VSS VDD VDD DATA3 sky130_fd_sc_hd__dfrtp_1
xDATA4 data_clk code_4 RST_N VSS VSS VDD VDD DATA4 sky130_fd_sc_hd__dfrtp_1
xDATA5 data_clk code_5 RST_N VSS VSS VDD VDD DATA5 sky130_fd_sc_hd__dfrtp_1
xDATA6 data_clk code_6 RST_N VSS VSS VDD VDD DATA6 sky130_fd_sc_hd__dfrtp_1
xDATA7 data_clk code_7 RST_N VSS VSS VDD VDD DATA7 sky130_fd_sc_hd__dfrtp_1
xarmed CLK net74 RST_N VSS VSS VDD VDD armed sky130_fd_sc_hd__dfrtn_1
xsel_0 cap_clk sel_1 conv_rst_n VSS VSS VDD VDD sel_0 sky130_fd_sc_hd__dfrtp_1
xcode_0 cap_clk code_next_0 conv_rst_n VSS VSS VDD VDD code_0 sky130_fd_sc_hd__dfrtp_1
xcode_1 cap_clk code_next_1 conv_rst_n VSS VSS VDD VDD code_1 sky130_fd_sc_hd__dfrtp_1
xcode_2 cap_clk code_next_2 conv_rst_n VSS VSS VDD VDD code_2 sky130_fd_sc_hd__dfrtp_1
xcode_3 cap_clk code_next_3 conv_rst_n VSS VSS VDD VDD code_3 sky130_fd_sc_hd__dfrtp_1
.ends
