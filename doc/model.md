# Converter model

`vetsar/model.py` holds one die of the converter at one corner. Each side has its eight binary
bits (1 to 128 units), the fixed part of Ch, five gain-trim groups of 1, 2, 4, 8 and 16 units and
the top-plate parasitic. Every unit draws once from the kit's MIM mismatch, sigma(C)/C = 0.47 % /
sqrt((W + 0.15 um)(L + 0.15 um)), which is 0.285 % for the 1.5 um unit. Cs of a side is

    Cs(GTRIM) = sum of the bits + Ch + sum_k GTRIM[k] G_k + C_par

where G_k is group k and C_par the parasitic, taken at GTRIM = 16 with the gates' own capacitance
in it. A group switched out adds nothing, so a higher GTRIM code adds to Cs and shrinks the DAC's
steps on the top plate. The code at a fixed input then rises, and the gain error, which is the
width of a code against ideal as the dac_gain bench reports it, falls by about 0.13 % a code, from
+2.1 % at GTRIM = 0 to -1.9 % at 31.

While CLK is high each top plate tracks its pin through the 1 kohm source and the switch,

    dv/dt = (v_source(t) - v) / ((R_s + R_on(v)) Cs)

integrated for 100 ns up to each sample instant, so a fast input is held with a lag that depends
on its level. R_on(v) is the switch's on-resistance against input voltage from a switch
simulation at the corner. The switch then leaves the held difference scaled by the sampled gain,
and kT/C is added once a sample. A conversion follows the macro's own sequence, and each of the
eight decisions compares

    v = (1 + g) Vdiff - VDD sum_i (P_i - T_i) C_Pi / Cs_P + VDD sum_i (N_i - ~T_i) C_Ni / Cs_N

plus comparator noise, drawn at every decision, with the comparator offset at the trim code. P is
the code under trial on the DACP lines, N = ~P on the DACN lines, and T = 1000 0000 the tracking
code. The drivers invert, so a DAC line that rises pulls its bottom plate to ground. The offset at
a trim code is the offset at TRIM = 16 plus the trim gain for every code away from 16. A DC level
has no lag, so DC conversions skip the tracking step.

The parameters are a JSON file (`model_parameters.json` in each run folder), written by
`vetsar/blocks.py` from simulations at the run's corner through signoff's header and netlist, and
read back before use. A missing, unknown or malformed entry stops the bench.

| Parameter | Source |
|---|---|
| units of each bit, of Ch and of each GTRIM bit's group, unit size | the DAC array netlist; a group is the units on one plate of its own, and its GTRIM bit is the one driving the gate between that plate and the top plate |
| unit capacitance | MSB step of the DAC deck against a known charge on the top plates |
| Cs, top-plate parasitic | the known charge's step with the comparator in reset at GTRIM = 16, less the units switched in |
| sampled gain g | residues of +127 LSB at code 255 and -128 LSB at code 0, read 1 ns into a decision |
| offset at TRIM = 16, trim gain | flip-point searches at TRIM = 16, 0 and 31 with the offset bench's deck and session, at the corner and, for the production trim, at tt_1v80_27C with the run's seed |
| comparator noise a decision, kT/C a sample | the noise bench's deck, .noise estimates |
| switch on-resistance against input voltage | a DC sweep of one switch over one side's input range |

Cs is the capacitance that holds the sampled charge and divides the DAC's steps, so it is taken
with the comparator in reset. The same charge read 1 ns into a decision reads 2.6 % larger at
tt_1v80_27C (4269 fF against 4162 fF), because the integrating input pair pulls the two top
plates together. That scales the comparator's input exactly as the offset bench sees it, so it
moves no threshold, and the model does not use it. The sampled gain is read in the deciding
state and carries the switch's channel charge.

## Production trim

The production trim (`vetsar/trim.py`) is one code with two back ends: the model, with a majority
of 15 conversions a step and noise on, and the transistors, with one conversion a step because a
transient is noiseless. A conversion outside 0 to 255, a result that is not a whole code (None,
NaN, a float) or a first decision that is not True or False stops the trim.

The offset is trimmed first, at tt_1v80_27C with the inputs shorted. TRIM[4:0] is searched from
the MSB for the 127/128 transition in five steps and held.

The gain follows with TRIM held, at the die's trim point: its own process and passive corner at
1.8 V and 27 C, with the run's mismatch seed. The 127/128 transition is first found with the gain
source, so the offset that TRIM leaves and the source's own cancel. From zero the search steps
outward by 0.5, 1, 2, 4 and 8 LSB until the first decision changes, bisects to a bracket of
1/32 LSB and takes its midpoint. That input plus 119.92 LSB is applied, and GTRIM[4:0] is searched
from the MSB: each bit is set in turn and kept while the code still reads 247 or below. The search
ends on a code that reads 247 next to one that reads 248, and the input's 0.08 LSB below 120 LSB
(half a gain step) centres the gain left within ±0.066 %.

| Transition from zero | First decisions | Conversions | Transistor runs |
|---|---:|---:|---:|
| within 0.5 LSB | 6 | 5 | 11 |
| 0.5 to 1 LSB | 7 | 5 | 12 |
| 1 to 2 LSB | 9 | 5 | 14 |
| 2 to 4 LSB | 11 | 5 | 16 |
| 4 to 8 LSB | 13 | 5 | 18 |

A transition further than 8 LSB from zero fails the trim. On the model every entry is 15
conversions.

The midpoint of a 1/32 LSB bracket lies within 1/64 LSB of the transition, which is 0.013 % of gain
over 120 LSB. The after-trim budget of ±0.4 % holds half a gain step (0.066 %), the source's
calibration (0.03 %) and the drift to the corner (up to 0.27 % on the dac_gain bench) and leaves
0.034 %. A 1/16 LSB bracket would take 0.026 % of that to save one transistor run.

## Gain drift

A die is trimmed on a model built from its trim point's parameters and converts on one built from
the corner's with the same die seed, so every unit keeps its draw. `blocks.trim_point` runs the DAC
deck at the trim point for the unit, the parasitic and the sampled gain there. The comparator's
figures stay the corner's, because the transition search cancels the offset. The gain's drift from
the trim point to the corner is then the corner's sampled gain and parasitic against the trim
point's. Most of it is the switch's channel charge, which follows supply and temperature and which
no one-time trim removes. The model measures gain over the 120 LSB from the 127/128 to the 247/248
transition, as the trim sees it.

## Figures

Parameters from `signoff sim signoff/vetsar.toml model` at each corner on commit dfc797a
(extracted comparator core, other blocks schematic, nominal devices):

| Parameter | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| units of Ch, of the groups | 466, 1 to 16 | 466, 1 to 16 | 466, 1 to 16 |
| unit, fF | 5.448 | 6.796 | 4.307 |
| Cs a side at GTRIM = 16, fF | 4127.0 | 5117.8 | 3286.1 |
| top-plate parasitic, fF | 111.9 | 109.5 | 112.1 |
| sampled gain g | +1.60 % | +0.88 % | +2.02 % |
| offset at TRIM = 16, LSB | -0.070 | -0.070 | -0.086 |
| trim gain, LSB a code | -0.218 | -0.201 | -0.237 |
| comparator noise, LSB rms (.noise estimate) | 0.023 | 0.021 | 0.023 |
| kT/C, LSB rms (.noise estimate) | 0.011 | 0.010 | 0.013 |
| switch on-resistance over the input range, ohm | 62 to 326 | 68 to 740 | 59 to 240 |
| at the trim point (1.8 V, 27 C): unit, parasitic, g | as above | 6.796 fF, 111.4 fF, +1.15 % | 4.306 fF, 112.0 fF, +2.00 % |

The model bench draws one die (seed 1) and its noise (seed 2). It trims the offset on the model at
tt_1v80_27C and the gain at the die's trim point (noise seed 3), holds both codes, and at the
corner converts a coherent record of 16384 samples at 2 MS/s with the tone in bin 8167 at
-0.5 dBFS, tracked through the source and the switch, a ramp of 57600 samples over +-144 LSB for
the histogram, and the 256 code centres. Every figure below is from the model, in the same runs:

| Figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| TRIM, offset left after trim (LSB) | 15, +0.147 | 15, +0.130 | 15, +0.152 |
| 127/128 transition found, noiseless (LSB) | +0.141, +0.145 | +0.109, +0.129 | +0.141, +0.149 |
| GTRIM | 14 | 22 | 6 |
| gain error at the trim point, GTRIM = 16 and trimmed | -0.219 %, +0.045 % | +0.771 %, -0.024 % | -1.329 %, -0.018 % |
| gain error at the corner, GTRIM = 16 and trimmed | -0.219 %, +0.045 % | +1.076 %, +0.278 % | -1.349 %, -0.038 % |
| drift from the trim point, trimmed | 0 | +0.303 % | -0.020 % |
| SNDR, dB | 49.30 | 48.63 | 49.35 |
| SFDR, dB | 64.4 | 58.4 | 69.7 |
| ENOB, bits | 7.90 | 7.79 | 7.91 |
| worst DNL, LSB | +0.045 | +0.047 | +0.040 |
| worst INL, LSB | +0.037 | -0.041 | +0.044 |
| worst code at the code centres, LSB | 0 | 1 | 0 |

The transition found at ss lies 0.019 LSB from the noiseless one, more than the 1/64 LSB of the
search, because the model decides with noise on and a majority of 15 leaves part of it. The drift
at ss_1v62_m20C (+0.30 %) is above the 0.27 % that the dac_gain bench gave over the grid of
supply and temperature, and the trimmed gain there is +0.28 %, inside ±0.4 %. In the run of
commit 808d192, before the gain trim, the worst code at ff_1v98_85C was 2 LSB off. The model was
not run at the crossings.

Tracking costs 0.1 bit at ss_1v62_m20C, where the model gave 7.89 bits without it on the earlier
switch. On the 64-point sine of `make sine` the model's codes match the transistors' within 1 LSB
at tt_1v80_27C and ss_1v62_m20C (`doc/sine.md`), and the row sine_model_agreement compares them on
8 samples at ss_1v62_m20C in CI.

The converter bench builds the same parameters at its corner and converts its 16 levels on the
model at TRIM = 16, with nominal units and with noise and kT/C off, because the transient is
noiseless. Its `code_difference_lsb` (model_agreement) was 0, 0 and 1 LSB at tt_1v80_27C,
ss_1v62_m20C and ff_1v98_85C in the idle CI run of commit 808d192.

The planted fault `tests/faults/ch_short.patch` types Ch as 450 units in place of 486. In the same
CI run signoff's faults check caught it with model_transfer, and the capture-edge fault with the
logic bench.
