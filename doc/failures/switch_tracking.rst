Tracking distortion near Nyquist
================================

A coherent sine of 906.25 kHz (29 cycles in 64 samples at 2 MS/s, about -0.5 dBFS, 1 kohm source
on each pin) converted on transistors with the extracted comparator core gave 43.2 dB SNDR, 6.89
bits, at ss_1v62_m20C, with the third harmonic at -44.6 dBc and code errors that followed the
input's slope. The same sine gave 7.82 bits at tt_1v80_27C, and a 94 kHz sine gave 7.80 bits at
ss_1v62_m20C. The model, which sampled the input as it stood at the sample edge, reported 7.89
bits at ss_1v62_m20C.

Cause. The switch was an lvt NMOS of 8/0.15 um and an lvt PMOS of 11/0.35 um. At 1.62 V and -20 C
the body effect lifts both thresholds so far that neither device conducts well in the middle of
the range: R_on is 172 ohm at 0.44 V, 1.77 kohm at 0.89 V and about 850 ohm at 1.18 V (the two
devices alone, DC sweep at ss_1v62_m20C). The track time constant (1 kohm + R_on) Cs, with Cs of
5.18 pF at cap high, moves from 6.1 ns to 14.3 ns across one side's input range, so the top plate
lags a fast input by an amount that depends on the level. The two sides sit symmetrically about
the common mode, so the even part of R_on(v) survives in the difference and multiplies the slope,
which gives the third harmonic. A still input settles fully, which is why the 94 kHz sine and the
static levels showed almost nothing.

The plan asks for R_on flat enough that the time constant moves by at most 0.5 ns over the range
(about 96 ohm at ss_1v62_m20C) without bootstrapping. Three ways to get there were simulated and
dropped:

- A native NMOS (nfet_03v3_nvt, 8/0.5 um) with the 11 um PMOS is flat to 65 ohm at
  ss_1v62_m20C, but with its gate at VSS it does not turn off: at ff_1v98_85C it leaks 87 nA with
  the source at 0.5 V and 1 uA at 0.4 V, against about 3 nA for 0.05 LSB of droop in 250 ns.
- lvt devices wide enough for the budget (NMOS 64/0.2 um, PMOS 264/0.35 um, 66 ohm) carry so
  much channel charge that the switch bench's injection gain reads 6.9 % at ss_1v62_m20C, 15 % at
  tt_1v80_27C and 24 % at ff_1v98_85C, far outside the gain trim's range.
- Half-width dummy devices on the top plate, switched in antiphase, took the injection gain of an
  NMOS 16 um and PMOS 36 um switch from 0.81 % to 0.19 % at ss_1v62_m20C on the switch bench, but
  the sampled gain as the comparator decides (dac_gain bench) became worse at every corner
  (-0.25 % to -0.71 % at ss, -2.89 % to -3.44 % at ff). The dummy channels hold charge that
  depends on the top-plate voltage, and they give it back when the DAC brings the top plate to the
  common mode.

The third harmonic depends on the shape of R_on(v), not only on its spread, so the candidates
were ranked with the model, which now tracks through the source and R_on(v). The table takes R_on
from a DC sweep of the two devices alone over one side's input range at ss_1v62_m20C (0.44 to
1.18 V), and the ENOB from the 64-point record on the model with the parameters of one
ss_1v62_m20C run of the sine bench, nominal units and noise off, with only R_on(v) changed:

==========================  ============  ===============  ==========
NMOS / PMOS (um)            R_on (ohm)    gate area (um2)  model ENOB
==========================  ============  ===============  ==========
8/0.15, 11/0.35 (old)       172 to 1765   5.0              7.25
8/0.15, 22/0.35             172 to 1020   8.9              7.18
16/0.15, 33/0.35            86 to 633     13.9             7.58
24/0.2, 24/0.35 (new)       67 to 739     13.2             7.77
32/0.2, 33/0.35             50 to 540     17.9             7.91
==========================  ============  ===============  ==========

A longer NMOS (0.2 um) has a lower threshold than the minimum length and carries the middle of the
range, where the PMOS is still weak, for less channel charge than a wider PMOS.

Fix. The switch is now an lvt NMOS of 24/0.2 um in four fingers and an lvt PMOS of 24/0.35 um in
two, each gate driven by its own inverter inside the cell, so that SAMPLE and SAMPLE_B see about
15 fF at most and the edge at the gates stays sharp. The plan's 0.5 ns budget is not met: at
ss_1v62_m20C R_on spans 67 to 740 ohm over the input range (switch bench, ``ron_spread_ohm``),
3.5 ns of time constant. The sine on transistors is what the budget stood for, and it now meets
the 7.7-bit aim: 49.15 dB SNDR, 7.87 bits, at ss_1v62_m20C, with the largest spur at -58.4 dBc
(531.25 kHz, the fifth harmonic), and 7.86 bits at tt_1v80_27C (``make sine`` on this change,
extracted comparator core, nominal devices; the codes are in Sine near Nyquist on transistors).
The longest conversion of the record is 101.1 ns at ss_1v62_m20C. The model bench's
``enob_bits`` at ss_1v62_m20C, now with tracking, is 7.79 (``signoff sim signoff/vetsar.toml
model --corner ss_1v62_m20C``).

The channel charge lowers the gain, so Ch was re-centred from 495 to 486 units between ss and ff.
What the new switch costs, against the old one with Ch at 495:

=====================================  =================  =================  =================
figure                                 tt_1v80_27C        ss_1v62_m20C       ff_1v98_85C
=====================================  =================  =================  =================
``sampled_gain_error_pct``, %          +0.00 to -0.19     +0.60 to +0.95     -0.67 to -1.07
``injection_gain_pct`` (switch), %     +0.60 to +1.46     +0.29 to +0.71     +0.89 to +2.34
Cs a side, fF                          4162 to 4125       5174 to 5125       3307 to 3280
non-MIM part of Cs, fF                 77.4 to 89.3       77.5 to 90.1       77.5 to 88.6
=====================================  =================  =================  =================

The new figures are from ``signoff sim signoff/vetsar.toml dac_gain switch --corner C --samples 0``
and the converter bench's model parameters at each corner (this change, extracted comparator core,
other blocks from their schematics). The old sampled gain and Cs are the README's model bench runs
at commit 92b66d7, and the old injection gain is from the note on the gain across corners.

The sampled gain now spans 2.0 %, against 1.27 % before and the plan's +-0.55 %, so the pending
sampled gain row moves further out and the gain trim must cover +-1.0 %. In the converter bench
(``signoff sim signoff/vetsar.toml converter --corner C``) the levels from 56 LSB off centre
outwards read one code towards mid-scale at ss_1v62_m20C, and the end levels two codes away from it
at ff_1v98_85C (codes 8 and 248 gave 6 and 250), where the function row is not judged; at
tt_1v80_27C every level read its own code. The trimmed bench at ff_1v98_85C (three mismatch
samples and the nominal run) reads a worst code of 2 LSB in every run, on its 2 LSB limit, so the
function rows at ff hold no margin until the gain trim exists. The margins of the converter runs:

====================  ===========  ============  ============
figure                tt_1v80_27C  ss_1v62_m20C  ff_1v98_85C
====================  ===========  ============  ============
capture, ns           0.377        0.663         0.264
setup, ns             0.529        0.289         0.439
settling, %           84.9         67.8          42.5
DONE after DATA, ns   1.130        0.848         0.820
conversion, ns        62.3         101.8         48.3
====================  ===========  ============  ============

About 12 fF of each top plate's 89 fF of non-MIM
capacitance is now the switch, and Cs is about 0.9 % smaller with the shorter Ch. The local
inverters and the wider gates draw 0.71 uW a switch at 2 MS/s and tt_1v80_27C, against 0.32 uW for
the old switch driven by the logic's buffers (one switch with its kit buffer, 2 us transient), so
0.8 uW for the pair. The settling of a full-scale
step to 0.25 LSB takes 50 ns at ss_1v62_m20C, the droop in 250 ns at ff_1v98_85C stays below
0.001 LSB, and the input noise (.noise estimate) is 0.025 to 0.027 LSB rms at the three corners. The standby
bench reads 4.9 nA at tt_1v80_27C, 2.5 nA at ss_1v62_m20C and 554.5 nA at ff_1v98_85C with the new
switch and the logic's new delay cells (commit ab0ab93), against 17.9 nA at ff_1v98_85C before.
The gate inverters are standard-threshold devices of 0.15 um, which leak at ff, 1.98 V, 85 C: one
switch alone draws 97 nA from VDD with CLK low, and 0.05 nA with a pfet_01v8_hvt and 0.25 um
NMOS in each inverter (a deck of one switch, outside CI). That change, checked for the gate edge
at ss_1v62_m20C, is the next step; the further 350 nA that the macro draws with CLK high at ff
has not been traced yet. Both were done later: the CLK-high current was M6, the standard
pfet of the GATE_P inverter, and the inverters are now hvt PMOS and 0.25 um NMOS (design failure
note on standby at the fast corner with the new switch).

The model takes R_on(v) from a switch simulation at the corner and tracks each side through
1 kohm + R_on(v) into its Cs for 100 ns before each sample edge. On 8 back-to-back samples of the
sine at ss_1v62_m20C it gives the transistor codes within 1 LSB (one sample of eight reads one code
apart), and that comparison is now a project row (``sine.model_difference_lsb``, at most 1 LSB).
Over the full records it differs by at most 1 LSB at both corners.
