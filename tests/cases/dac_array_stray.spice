* dac array with one unit whose bottom plate sits on a net that is neither a bit nor VSS
.subckt vetsar_dac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 VSS
xb0u0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb1u0 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb1u1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb2u0 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb3u0 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb4u0 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb5u0 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb6u0 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb7u0 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xhu0 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xstray TOP BX sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
.ends vetsar_dac_array
