* dac array in the form of the project's, with few units: bits of one unit, Ch of three, groups of 1 to 16
.subckt vetsar_dac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 GTRIM0 GTRIM1 GTRIM2 GTRIM3 GTRIM4 VDD VSS
xb0u0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb1u0 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb2u0 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb3u0 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb4u0 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb5u0 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb6u0 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xb7u0 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xhu0 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xhu1 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xhu2 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg0u0 GT0 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg1u0 GT1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg1u1 GT1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg2u0 GT2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg2u1 GT2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg2u2 GT2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg2u3 GT2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u0 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u1 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u2 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u3 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u4 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u5 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u6 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg3u7 GT3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u0 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u1 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u2 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u3 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u4 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u5 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u6 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u7 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u8 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u9 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u10 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u11 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u12 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u13 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u14 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xg4u15 GT4 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
xgate0 TOP GT0 GTRIM0 VDD VSS vetsar_gtrim_x1
xgate1 TOP GT1 GTRIM1 VDD VSS vetsar_gtrim_x1
xgate2 TOP GT2 GTRIM2 VDD VSS vetsar_gtrim_x2
xgate3 TOP GT3 GTRIM3 VDD VSS vetsar_gtrim_x4
xgate4 TOP GT4 GTRIM4 VDD VSS vetsar_gtrim_x8
cwire_top TOP VSS 25f
.ends vetsar_dac_array
