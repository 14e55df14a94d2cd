# Converter model

`vetsar/model.py` holds one die of the converter at one corner. Each side has its eight binary
bits (1 to 128 units), Ch (495 units) and the top-plate parasitic. Every unit draws once from the
kit's MIM mismatch, sigma(C)/C = 0.47 % / sqrt((W + 0.15 um)(L + 0.15 um)), which is 0.285 % for
the 1.5 um unit, and Cs of a side is the sum of its units and its parasitic. A conversion follows
the macro's own sequence. The switch leaves the input scaled by the sampled gain, kT/C is added
once a sample. Each of the eight decisions compares

    v = (1 + g) Vdiff - VDD sum_i (P_i - T_i) C_Pi / Cs_P + VDD sum_i (N_i - ~T_i) C_Ni / Cs_N

plus comparator noise, drawn at every decision, with the comparator offset at the trim code. P is
the code under trial on the DACP lines, N = ~P on the DACN lines, and T = 1000 0000 the tracking
code. The drivers invert, so a DAC line that rises pulls its bottom plate to ground. The offset at
a trim code is the offset at TRIM = 16 plus the trim gain for every code away from 16.

The parameters are a JSON file (`model_parameters.json` in each run folder), written by
`vetsar/blocks.py` from simulations at the run's corner through signoff's header and netlist, and
read back before use. A missing, unknown or malformed entry stops the bench.

| Parameter | Source |
|---|---|
| units of each bit and of Ch, unit size | the DAC array netlist |
| unit capacitance | MSB step of the DAC deck against a known charge on the top plates |
| Cs, top-plate parasitic | the known charge's step with the comparator in reset, less the units |
| sampled gain g | residues of +127 LSB at code 255 and -128 LSB at code 0, read 1 ns into a decision |
| offset at TRIM = 16, trim gain | flip-point searches at TRIM = 16, 0 and 31 with the offset bench's deck and session, at the corner and, for the production trim, at tt_1v80_27C with the run's seed |
| comparator noise a decision, kT/C a sample | the noise bench's deck, .noise estimates |

Cs is the capacitance that holds the sampled charge and divides the DAC's steps, so it is taken
with the comparator in reset. The same charge read 1 ns into a decision reads 2.6 % larger at
tt_1v80_27C (4269 fF against 4162 fF), because the integrating input pair pulls the two top
plates together. That scales the comparator's input exactly as the offset bench sees it, so it
moves no threshold, and the model does not use it. The sampled gain is read in the deciding
state and carries the switch's channel charge.

Parameters from the model bench's runs (`signoff sim signoff/vetsar.toml model --corner C
--samples 0`, commit 92b66d7, extracted comparator core, other blocks schematic):

| Parameter | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| unit, fF | 5.446 | 6.795 | 4.306 |
| Cs a side, fF | 4162.1 | 5173.5 | 3307.2 |
| top-plate parasitic, fF | 77.4 | 77.5 | 77.5 |
| sampled gain g | +0.50 % | +0.27 % | +0.68 % |
| offset at TRIM = 16, LSB | -0.070 | -0.070 | -0.086 |
| trim gain, LSB a code | -0.220 | -0.202 | -0.239 |
| comparator noise, LSB rms (.noise estimate) | 0.023 | 0.023 | 0.023 |
| kT/C, LSB rms (.noise estimate) | 0.011 | 0.010 | 0.012 |

The gain that these give, (1 + g) Cs / 768 Cu, is 0.00 %, -0.59 % and +0.68 % in codes per volt,
against the dac bench's `sampled_gain_error_pct` of +0.00 %, +0.60 % and -0.67 % in LSB size.

The model bench draws one die (seed 1) and its noise (seed 2), trims it with the production
search on the model at tt_1v80_27C (a majority of 15 conversions a step, noise on) and holds the
code. At the corner it then converts a coherent record of 16384 samples with the tone in bin 8167
at -0.5 dBFS, a ramp of 57600 samples over +-144 LSB for the histogram, and the 256 code centres.
Every figure below is from the model, in the same runs:

| Figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| trim code, offset left after trim (LSB) | 15, +0.149 | 15, +0.132 | 15, +0.154 |
| SNDR, dB | 49.39 | 49.24 | 49.53 |
| SFDR, dB | 69.7 | 70.1 | 69.1 |
| ENOB, bits | 7.91 | 7.89 | 7.94 |
| worst DNL, LSB | +0.045 | +0.039 | +0.047 |
| worst INL, LSB | +0.048 | -0.036 | -0.041 |
| worst code at the code centres, LSB | 0 | 1 | 1 |

The converter bench builds the same parameters at its corner and converts its 16 levels on the
model at TRIM = 16, with nominal units and with noise and kT/C off, because the transient is
noiseless. Its `code_difference_lsb` was 0 at tt_1v80_27C (commit bd8d664) and 1 at ss_1v62_m20C
and ff_1v98_85C (commit 0235b30, whose converter bench and block code equal those of bd8d664);
each run was `signoff sim signoff/vetsar.toml converter --corner C --samples 0` with
`VETSAR_JOBS=2`. The parameters those runs wrote equal, to six digits, the ones in the table above.
The two levels that differ (code 56 at ss, code 184 at ff) sit 0.01 and 0.03 LSB
from a transition on the model, and in both the transistors read the higher code.

The planted fault `tests/faults/ch_short.patch` types Ch as 459 units. Run on a patched copy of
commit 6999c33, the model bench's worst code at the code centres was 6, 7 and 5 LSB at tt, ss and
ff against the 2 LSB of model_transfer. In the idle CI run of commit b217a0f signoff's faults
check caught it, and the capture-edge fault as well.
