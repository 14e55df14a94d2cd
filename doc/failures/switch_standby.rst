Standby at the fast corner with the new switch
==============================================

The standby bench (``signoff sim signoff/vetsar.toml standby --corner ff_1v98_85C``) read 206.8 nA
with CLK stopped low and 554.5 nA with CLK stopped high at ff_1v98_85C, against 4.6 and 5.0 nA at
tt_1v80_27C and the plan's limit of ten times the typical figure (about 50 nA). Before the switch
for tracking linearity the same bench read 17.9 nA at ff_1v98_85C.

Cause. The standby deck was run again with every block's VDD, and inside the logic, the core and
the switch every cell's and device's VDD, through its own 0 V source, each averaged over the
bench's two windows (a deck outside CI, made from the bench's ff_1v98_85C run):

==================================== ============= ==============
VDD current at ff_1v98_85C (nA)      CLK low       CLK high
==================================== ============= ==============
sampling switch, p side              95.5          268.9
sampling switch, n side              95.5          268.9
logic (vetsar_sar, 94 cells)         12.3          15.3
comparator core                      3.0           1.5
sixteen bottom-plate drivers         0.4           0.6
DAC-ready delay, OUTN load           0.1           0.1
total                                206.8         555.3
==================================== ============= ==============

Inside each switch the whole current is one of the two PMOS of the gate inverters, both standard
threshold at 0.15 um: with CLK low, S is low, and M4 (pfet_01v8 2/0.15, the pull-up of GATE_N) is
off across VDD and leaks 95.3 nA; with CLK high, S is high, and M6 (pfet_01v8 6/0.15, two fingers,
the pull-up of GATE_P) is off across VDD and leaks 268.8 nA. The two NMOS leak little at the same
corner: M3 (1/0.15, off with CLK high) 0.05 nA and M5 (3/0.15, off with CLK low) 0.2 nA. So the
CLK-high figure is M6 of the two switches (538 of 555 nA), and the CLK-low figure M4 (191 of
207 nA). What is left, 16 to 17 nA, is not the switch's: the logic's 26 dfrtp_1 flip-flops draw
6.9 nA with CLK low and 8.3 nA with CLK high, the other 68 cells 5.3 and 6.9 nA at 0.1 to 0.4 nA a
cell, and the comparator's clocked hvt PMOS (X22, 2/0.15, gate on CLKC) 2.7 and 1.1 nA.

Fix. The four inverter devices left standard threshold at minimum length: the PMOS are now
pfet_01v8_hvt and the NMOS nfet_01v8 of 0.25 um. The hvt PMOS are weaker at ss_1v62_m20C, and the
first sizing that kept the four gate edges (M3 1.5/0.25, M4 3/0.15, M5 4.5/0.25, M6 9/0.15)
loaded S with more gate and moved the sampled gain out at two corners, from +0.948 to +1.012 % at
ss_1v62_m20C and from -1.072 to -1.198 % at ff_1v98_85C (``dac_gain`` bench). Changing one device
at a time on the dac_gain deck showed the cause: the GATE_P side. A wider M5 holds GATE_P down
while S falls, and the hvt M6 starts later, so the PMOS of the switch turns off later against the
NMOS, and at both corners a later PMOS turn-off gives a larger gain error (a standard pfet of
9/0.15 for M6 alone, which turns it off earlier, gave -0.907 % at ff). The sizes kept give M6 the
width and M5 only what the turn-on edge needs:

========= =============================== ===============================
Device    before                          after
========= =============================== ===============================
M3        nfet_01v8 1/0.15                nfet_01v8 2/0.25
M4        pfet_01v8 2/0.15                pfet_01v8_hvt 4/0.15
M5        nfet_01v8 3/0.15                nfet_01v8 2/0.25
M6        pfet_01v8 6/0.15, two fingers   pfet_01v8_hvt 12/0.15, two fingers
========= =============================== ===============================

The hvt fingers are 4 and 6 um wide at 0.15 um, far from the ss bin of pfet_01v8_hvt at
W=0.42 um, L=0.5 um that conducts when off (design failure note on standby at the slow corner).
One switch alone, DC with S high and S low, draws 0.09 and 0.04 nA at ff_1v98_85C (268.9 and
95.5 nA before), 0.007 nA at tt_1v80_27C (1.09 and 0.43 nA before) and 0.005 nA at ss_1v62_m20C
(0.006 and 0.005 nA before).

Gate edges at ss_1v62_m20C, 10 to 90 %, on the switch of the p side with the real loads: the
dac_gain deck at that corner (two switches, S and SB from the kit's buf_2 as the logic drives them,
10 fF of wire on each), run to 470 ns with a 0.01 ns step. The sample edge is the fall of S at
400 ns; the turn-on edge the rise at 261 ns. Delays are from S crossing VDD/2 to the gate crossing
VDD/2 at the sample edge:

======================================= ========== ==========
Edge at ss_1v62_m20C (ns)               before     after
======================================= ========== ==========
GATE_P rise (M2 off, the sample edge)   0.103      0.086
GATE_N fall (M1 off, the sample edge)   0.145      0.124
GATE_P fall (M2 on)                     0.107      0.157
GATE_N rise (M1 on)                     0.248      0.178
S to GATE_P, sample edge                0.123      0.136
S to GATE_N, sample edge                0.147      0.180
======================================= ========== ==========

Both sample edges are sharper than before, and the M1 turn-on edge too; the M2 turn-on edge is
0.05 ns slower, small against any track time (CLK is high for 120 ns of each 500 ns in the sine
bench), and all four stay well under the 0.5 ns the old comment asked. The sample instant moves 0.01 to 0.03 ns
later. SAMPLE now sees 17.0 fF a switch and SAMPLE_B 8.5 fF, against 11.3 and 3.8 fF before
(charge of a 1 ns edge into one switch at tt_1v80_27C), about 0.13 uW more for the pair at
2 MS/s and 1.8 V.

Standby before (commit f9e94c6) and after (this change), ``signoff sim signoff/vetsar.toml standby
--corner C`` on the schematic, each corner a run of its own:

================== ====================== ====================== ======================
Standby (nA)       tt_1v80_27C            ss_1v62_m20C           ff_1v98_85C
                   CLK low / CLK high     CLK low / CLK high     CLK low / CLK high
================== ====================== ====================== ======================
before             4.63 / 4.95            2.53 / 1.92            206.75 / 554.53
after              3.73 / 2.77            2.55 / 1.92            15.88 / 17.76
================== ====================== ====================== ======================

The project row ``standby_fast_corner`` (at most 50 nA at ff_1v98_85C, the larger of the two
clock states) is met with 32 nA of margin. The figures at tt and ss are a few nA and move by about
2 nA between runs of designs that differ only in the switch (3.73 nA here, 6.70 nA with the first
sizing, at tt with CLK low), so they show no change. The deck with a VDD source for each block
gives 15.8 and 16.9 nA at ff_1v98_85C after the change, of which the switches are 0.08 and
0.18 nA, the logic 12.2 and 14.4 nA and the comparator core 3.0 and 1.5 nA.

What the change does to tracking and gain, before and after, ``signoff sim signoff/vetsar.toml
switch --corner ss_1v62_m20C`` and ``dac_gain --corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C``
(nominal devices, extracted comparator core, other blocks schematic):

====================================== ============ ============
Figure                                 before       after
====================================== ============ ============
``sampled_gain_error_pct``, tt, %      -0.188       -0.174
``sampled_gain_error_pct``, ss, %      +0.948       +0.906
``sampled_gain_error_pct``, ff, %      -1.072       -0.916
``injection_gain_pct``, ss, %          0.711        0.689
``tau_spread_ns``, ss                  2.868        2.873
``tau_max_ns`` / ``tau_min_ns``, ss    8.311/5.443  8.316/5.444
``ron_spread_ohm``, ss (67 to 740)     672.5        672.5
``track_settle_ns``, ss                49.75        49.77
``droop_lsb``, ss                      0            0
====================================== ============ ============

The sampled gain spans 1.82 % in place of 2.02 %, and the charge-injection gain of the switch
bench is a little lower; the track time constant and R_on are those of M1 and M2, which did not
change. The 906.25 kHz sine on transistors (``make sine`` at commit afb7e21, the table in Sine near
Nyquist on transistors) gives 49.15 dB SNDR, 7.87 bits, at tt_1v80_27C and 49.23 dB, 7.88 bits, at
ss_1v62_m20C, against 7.86 and 7.87 bits before, with the model within 1 LSB of every code at both
corners. The longest conversion of the ss record is 104.0 ns (101.1 ns before); the record's
samples fall near different transitions once the sample instant moves.

The standby bench at ff_1v98_85C takes 1 min 35 s and 95 CPU-seconds after the change, run
alone on a machine shared with other runs (1 min 41 s and 101 CPU-seconds before, three corners at
once), against its 10-minute limit.
