# Vetsar datasheet

Vetsar is an 8-bit asynchronous successive-approximation ADC hard macro for SKY130 at 1.8 V. It
converts a differential input at up to 2 MS/s for under 100 uW and draws about 5 nA at 1.8 V and
27 C when its sample clock stops, for baseband and biopotential signals on a wearable medical chip. The
input is sampled on the top plates of two binary MIM capacitor arrays, each bit is resolved by a
two-stage dynamic comparator, and every bit cycle starts when the previous decision is ready, so
the sample clock is the only timing input. The comparator offset is trimmed once in production
and held by five pins.

The design follows P. Harpe et al., "A 26 uW 8 bit 10 MS/s Asynchronous SAR ADC for Low Energy
Radios" (IEEE Journal of Solid-State Circuits, 2011), Sections II and III.

## Block diagram

```
            CLK     RST_N                                   TRIM[4:0]
             │        │                                          │
             ▼        ▼                                          ▼
        ┌─────────────────────┐ CLKC  ┌───────────────────────────────┐
        │ SAR logic, standby  ├──────►│ comparator core               │
        │ control (kit cells) │◄──────┤ double-tail comparator,       │
        │                     │ OUTP  │ 5-bit trim on Di+/Di-,        │
        │                     │◄──────┤ ready NOR                     │
        │                     │READY_N└──────▲─────────────▲──────────┘
        │                     │              │ TOPP        │ TOPN
        │                     │ SAMPLE ┌─────┴──┐       ┌──┴─────┐
        │                     ├───────►│ switch │◄─INP  │ switch │◄─INN
        │                     │        └─────┬──┘       └──┬─────┘
        │                     │ DACP/N ┌─────┴─────────────┴─────┐
        │                     ├───────►│ drivers, DAC arrays     │
        │                     │        │ 255 Cu + Ch each side,  │
        │                     │        │ 5 gain-trim groups in Ch│◄── GTRIM[4:0]
        │                     │◄──┐    └─────────────────────────┘
        └──┬──────────┬───────┘   │    ┌─────────────────────────┐
           │          │           └────┤ DAC-ready delay         │
       DATA[7:0]    DONE               └─────────────────────────┘
```

| Block | Contents |
|---|---|
| sampling switch | complementary transmission gate on each top plate, no bootstrapping |
| DAC | two arrays of cap_mim_m3_1 units of 1.5 um x 1.5 um, 255 binary units and an attenuation capacitor Ch on each side, bottom plates driven between VSS and VDD by inverters; Ch is 466 fixed units and five gain-trim groups of 1, 2, 4, 8 and 16 units (482 units at GTRIM = 16) |
| gain trim | each group on its own top plate, switched onto the array's top plate by an lvt transmission gate whose width scales with the group (x1 for 1 and 2 units, x2, x4 and x8 for 4, 8 and 16) and tied to VSS by a long NMOS when switched out; the gates' inverters use pfet_01v8_hvt and 0.5 um NMOS |
| comparator core | double-tail dynamic comparator with Di+/Di- precharged high and outputs precharged low, a 5-bit binary MOS-capacitor trim on Di+ and Di-, and a skewed NOR of the outputs (READY_N) |
| DAC-ready delay | replica of a driver and the Di precharge devices charging a MIM capacitor, so the re-arm delay tracks the DAC settling over corners |
| SAR logic | sequencer, successive-approximation and result registers, and standby control in sky130_fd_sc_hd cells, clocked by READY_N |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| INP, INN | analog input | differential input, common mode VDD/2 ± 0.1 V |
| CLK | digital input | sample clock; high tracks the input, the falling edge samples and starts a conversion |
| RST_N | digital input | asynchronous reset to standby, active low; clears DATA and DONE |
| TRIM[4:0] | digital input | comparator offset trim, static, from the production trim |
| GTRIM[4:0] | digital input | gain trim, static, from the production trim after TRIM; 16 is the untrimmed design |
| DATA[7:0] | digital output | offset-binary result, held until the next conversion completes |
| DONE | digital output | result valid; rises after DATA is loaded, cleared by CLK rising |

## Transfer function

The range is ratiometric to VDD. One LSB is VDD/384 (4.69 mV at 1.8 V) and the full scale is
256 LSB, 1.2 V peak-to-peak differential at 1.8 V. The ideal code is

    DATA = floor((INP - INN) / LSB) + 128, clipped to 0 and 255

so the 127 to 128 transition lies at zero differential input. Inputs beyond the range give 0 or
255 (overrange is clipped, never wrapped).

## Timing

```
CLK      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾‾‾‾‾‾‾‾‾
                 track     │ sample edge                     │ DONE cleared
CLKC     _________________/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_____________
READY_N  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾‾‾‾‾‾‾‾‾‾‾‾
                             D7  D6  D5  D4  D3  D2  D1  D0
DATA     ==== old word =====================================X= new word ===
DONE     _________________________________________________________/‾‾‾‾‾\___
                           |<----- conversion time ------->|  >= 0.5 ns
```

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| CLK high (tracking) | 120 | | ns | settles a full-scale step to 0.25 LSB through 1 kohm |
| CLK low | 164 | | ns | at ss_1v62_m20C; 70 ns at tt_1v80_27C, 52 ns at ff_1v98_85C; see below |
| conversion time, sample edge to DONE | | 250 | ns | 119.7 ns at ss_1v62_m20C, see the electrical characteristics |
| DATA valid to DONE rising | 0.5 | | ns | |
| DONE width, if DONE starts | 1.0 | | ns | also when CLK rises near the end |
| sample rate | | 2 | MS/s | 250 ns high, 250 ns low |

A conversion is eight decisions. At the sample edge the switches open and CLKC rises. Each time
the comparator decides, one latch output rises and READY_N falls; READY_N clocks the register,
which stores OUTP in the bit under trial and sets the next trial bit in the DAC. CLKC falls from
the captured state, so the comparator resets only after the capture, and rises again when READY_N
is high and the DAC-ready delay has run out. After the eighth decision DATA is loaded, DONE rises,
CLKC stays low and the DAC returns to the tracking code.

A CLK rise during a conversion abandons it, so CLK must stay low until DONE. The conversion time
is longest when a decision sits on a transition, where the comparator's latch starts from almost
no imbalance. The converter bench bisects the 127 to 128 transition on transistors to 1 uV at
both common-mode extremes and converts 1 uV above and 1 uV below it. T(1 uV), the longest of
these four conversions, is 65.0 ns at tt_1v80_27C, 119.7 ns at ss_1v62_m20C and 50.1 ns at
ff_1v98_85C (CI run of commit b92961e, extracted core). A residue closer to a transition than
1 uV takes longer still, by the latch's regeneration time constant tau for every e-fold. The CLK
low minimum is therefore

    T(1 uV) + tau ln(4.7e-4 / P)

where 4.7e-4 is the share of conversions with a residue within 1 uV of some transition and P is
the chance that a conversion is abandoned, 1e-9 here, so the second term is 13.1 tau. The offset
bench decides at 1 mV, 100 uV and 10 uV on each side of the extracted core's flip point and fits
each side over that span, and tau is the slower side's fit. Over 20 mismatch samples it is
0.32 ns at tt_1v80_27C, 2.59 ns at ss_1v62_m20C and 0.12 ns at ff_1v98_85C (CI run of commit
b92961e), and 3.31 ns at ss_1v62_m20C with the common mode at VDD/2 + 0.1 V, below the flip
(3.26 ns above; offset bench with `--at vcm_shift=0.1`, own run on commit 44b1b33, whose core is
the same). The minimum takes that largest tau at ss. A noiseless transient resolves a decision on
its trip point from numerical error, so no simulation bounds a truly metastable decision. The
figure rests on the fitted tau, and the fit is not a single exponential: in the slowest sample at
ss_1v62_m20C the slope is 1.31 ns per e-fold from 1 mV to 100 uV and 5.31 ns from 100 uV to
10 uV, which would put the minimum near 190 ns, still inside a 2 MS/s low phase.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| input common mode | VDD/2 - 0.1 | VDD/2 | VDD/2 + 0.1 | V |
| source impedance, each input | | 1 | | kohm |
| load on DATA and DONE | | 5 | | fF |

The source impedance is that of every bench. A higher source impedance needs a longer CLK high
phase (tracking settles with 1 kohm and 4.2 pF in 120 ns).

## Electrical characteristics

Every figure names the run that made it and what it simulated: **extracted** means the comparator
core as extracted from its layout (C only) with the other analog blocks as schematics and the logic
as kit cells (the kit's SPICE netlists of the cells, which carry no junction or internal wiring
capacitance) with its routed wiring, and **model** the Python converter model with parameters from
block simulations at the same corner. "CI" is the CI run of commit b92961e (`signoff run` on each
configuration, nominal devices unless a row names mismatch samples), and "CI 82f6b2b" the run of
the commit that cut the trimmed bench to four levels.

| Parameter | Condition | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit | Source |
|---|---|---|---|---|---|---|
| resolution | | 8 | 8 | 8 | | bits |
| conversion time | sample edge to DONE, longest of 26 levels, 1 uV either side of the 127/128 transition included | 65.0 ns | 119.7 ns | 50.1 ns | ≤ 250 ns | CI, converter bench, extracted |
| code error | 16 levels at code centres, 4 at VDD/2 ± 0.1 V, 4 beside the transition, untrimmed gain | 1 LSB | 1 LSB | 2 LSB | ≤ 1 LSB at tt | CI, converter bench, extracted |
| code error, trimmed | 4 levels back to back, 3 mismatch samples, offset and gain trimmed as in production and held | 0 LSB | 1 LSB | 1 LSB | ≤ 2 LSB | CI 82f6b2b, trimmed bench, extracted |
| model against transistors | the 16 levels | 0 LSB | 1 LSB | 1 LSB | ≤ 1 LSB | CI, converter bench and model |
| model against transistors | codes 8 and 248 with GTRIM at the model's own trim (15, 22, 5) | 0 LSB | 0 LSB | 1 LSB | ≤ 1 LSB | CI, converter bench and model |
| model against transistors | 8 samples of a 906.25 kHz sine | | 1 LSB | | ≤ 1 LSB | CI, sine bench and model |
| SNDR, ENOB on transistors | 64-point sine at 906.25 kHz, -0.5 dBFS, 1 kohm source | 49.2 dB, 7.87 bits | 49.2 dB, 7.88 bits | | | `make sine` at commit afb7e21 (repaired switch, before the gain-trim gates), extracted |
| mid-code DNL, sigma | 30 mismatch samples of the DAC | 0.031 LSB | 0.029 LSB | 0.033 LSB | ≤ 0.17 LSB | CI, dac bench, schematic DAC, extracted core as the load |
| DNL, INL, worst | histogram of a ramp, one die trimmed as in production, noise on | +0.044, -0.043 LSB | +0.043, +0.039 LSB | +0.041, -0.034 LSB | | CI, model bench, model |
| SNDR, SFDR | 16384 samples, tone near Nyquist at -0.5 dBFS, tracked, noise on | 49.3, 64.5 dB | 48.7, 58.3 dB | 49.3, 69.2 dB | | CI, model bench, model |
| ENOB | same record | 7.90 bits | 7.79 bits | 7.90 bits | ≥ 7.7 bits (stretch) | CI, model bench, model |
| gain error, untrimmed | GTRIM = 16, sampled +127 and -128 LSB against codes 255 and 0, as the comparator decides | -0.22 % | +1.05 % | -1.10 % | ±0.55 % (plan) | CI, dac_gain bench, extracted |
| gain error, untrimmed, at the trim point | same, the corner's process at 1.8 V and 27 C | -0.22 % | +0.79 % | -1.49 % | | CI, dac_gain bench, extracted |
| gain error after trim | from the 127/128 and 247/248 transitions at the corner, trimmed as in production | -0.01 % (GTRIM 14) | +0.30 % (GTRIM 21) | -0.04 % (GTRIM 6) | ±0.4 % (plan) | CI, gain bench, extracted |
| gain steps | GTRIM = 16 against 0, 17, 18, 20, 24, worst miss against each step's design weight | 2.2 % | 0.5 % | 2.8 % | ≤ 20 % | CI, gain_steps bench, extracted |
| gain-trim gate R_on | 16-unit and 8-unit gates, 0.4 to 1.3 V | 2.5, 5.1 kohm | 6.3, 13.1 kohm | 1.5, 2.9 kohm | ≤ 8, ≤ 20 kohm | CI, switch bench, schematic |
| top-plate droop from the gain-trim gates | 250 ns, GTRIM = 16, smallest Cs | 0.0002 LSB | 0.0001 LSB | 0.018 LSB | ≤ 0.05 LSB | CI, switch bench, schematic |
| input-referred noise | kT/C plus comparator, .noise estimate | 0.026 LSB rms | 0.023 LSB rms | 0.026 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| input-referred noise | common mode VDD/2 + 0.1 V | 0.024 LSB rms | 0.023 LSB rms | 0.027 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| offset after trim, range | 20 samples, trimmed at tt and held | +0.023 to +0.225 LSB | -0.031 to +0.585 LSB | -0.192 to +0.455 LSB | ±1.5 LSB | CI, offset bench, extracted |
| offset after trim, range | same, common mode VDD/2 ± 0.1 V | +0.011 to +0.246 LSB | -0.070 to +0.620 LSB | -0.191 to +0.458 LSB | ±1.5 LSB | `make offset_common_mode`, extracted |
| trim step, largest | 20 samples | 0.232 LSB | 0.213 LSB | 0.253 LSB | ≤ 0.5 LSB | CI, offset bench, extracted |
| comparator decision | 0.5 LSB overdrive, nominal | 3.01 ns | 4.36 ns | 2.59 ns | | CI, offset bench, extracted |
| regeneration time constant | at the flip point, slower side, 20 samples | 0.19 to 0.32 ns | 1.09 to 2.59 ns | 0.10 to 0.12 ns | | CI, offset bench, extracted |
| supply power | 2 MS/s, eight conversions, four of them beyond full scale; the cells' own capacitance is not included, so a chip draws more | 61.6 uW | | | ≤ 100 uW | CI, power bench, extracted |
| standby current | CLK stopped low, then high, worst | 3.80 nA | 3.49 nA | 17.4 nA | ≤ 500 nA at tt, ≤ 50 nA at ff (plan) | CI at tt and ff, own run at ss, standby bench, extracted |
| standby current at 85 C | tt, 1.8 V, 85 C | 5.54 nA | | | | own run, standby bench, extracted |
| supply current after release | RST_N released with CLK low after power-up | 1.9 nA | 1.5 nA | 15.9 nA | ≤ 500 nA | CI, reset bench, extracted |
| comparator clocks after release | same | 0 | 0 | 0 | 0 | CI, reset bench, extracted |

Standby is taken from a transient with CLK stopped low after a conversion and then stopped high.
At ff_1v98_85C the macro draws 16.3 nA with CLK stopped low and 17.4 nA with CLK stopped high (CI).
The sampling switches' gate inverters were the leakage there before (207 and 555 nA, commit
ab0ab93): they are now pfet_01v8_hvt and 0.25 um NMOS, and the two switches draw 0.2 nA together
(design failure note on the switch's standby). What remains at ff is mostly the logic's
flip-flops. The own runs at ss_1v62_m20C and at tt_1v80_27C with `--at temp=85` are `signoff sim
signoff/vetsar.toml standby` at commit 82f6b2b. The logic's delay cells no longer leak at ss
(design failure note on standby at the slow corner).

Timing margins of the self-timed loop and the logic (CI; the margins from the converter bench,
extracted; the logic rows from the logic bench on the behavioural model and the gate netlist, and
from the flow bench on the routed logic with extracted wiring):

| Parameter | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| capture margin: comparator reset after the capture edge plus hold | 0.452 ns | 0.810 ns | 0.323 ns | ≥ 0.1 ns |
| setup margin: OUTP at the register before its capture edge, less setup | 0.543 ns | 0.625 ns | 0.473 ns | ≥ 0.1 ns |
| settling margin: CLKC re-arm after DAC settling and Di recovery | 75.3 % | 49.8 % | 41.9 % | ≥ 30 % |
| DONE after the last DATA pin | 1.18 ns | 1.92 ns | 0.89 ns | ≥ 0.5 ns |
| failing cases of the logic bench (4240 cases) | 0 | | | 0 |
| unknown outputs after reset, gate netlist | 0 | | | 0 |
| routed logic: routing violations, slew and capacitance violations | 0, 0 | | | 0 |
| routed logic: setup and hold slack, ss_100C_1v60 with 5 % derate | 0.198 ns, 0.291 ns | | | ≥ 0 |
| routed logic: setup and hold slack, ff_n40C_1v95 with 5 % derate | 0.181 ns, 0.065 ns | | | ≥ 0 |
| worst code of the model at the 256 code centres, trimmed on the model as in production | 0 LSB | 0 LSB | 1 LSB | ≤ 2 LSB |

Power by block at 2 MS/s, tt_1v80_27C, on the design before the switch and the logic's wiring
changed (`make power_blocks`: the power bench's deck on a copy of the
top level whose blocks each draw from a supply of their own; comparator core extracted by
`make extract`, other blocks schematic; the cells' own capacitance is not included, so a chip
draws more; commit ce5035e):

| Block | Power, uW | Share |
|---|---|---|
| SAR logic and standby control (kit cells) | 19.6 | 35 % |
| DAC drivers and arrays | 14.0 | 25 % |
| comparator core | 18.9 | 33 % |
| DAC-ready delay | 4.1 | 7 % |
| sampling switches (bulk only; the logic drives their gates) | 0.0 | 0 % |
| macro | 56.7 | |

The blocks add up to the macro's supply current within 1 %, and the macro's 56.7 uW agrees with
the power bench's 56.6 uW in CI. The DAC's share is the charge its drivers move from VDD. With the
core's schematic and its wire estimates in place of the extraction, the same script gave 10.2 uW
for the core and 46.7 uW for the macro (commit 643a54f), so the drawn wiring of the core costs
about 9 uW at 2 MS/s.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
an estimate from .noise at two fixed bias points (noise bench). The sampling network is analysed
while tracking (kT/C on 4.2 pF, about 45 uV), and the comparator's first stage at its integration
bias, band-limited to its noise bandwidth. Of the 0.026 LSB rms at tt_1v80_27C (CI, noise bench,
extracted), the comparator gives 0.023 LSB rms a decision and kT/C 0.011 LSB rms a sample. The
model draws both at these levels, and its SNDR at tt_1v80_27C (49.4 dB at -0.5 dBFS) is within
0.1 dB of an ideal 8-bit quantiser's at the same level, so the noise costs almost nothing against
quantisation.

## Production trim

The offset of the comparator (0.75 LSB sigma before trim at tt_1v80_27C, extracted core, 20
mismatch samples) is trimmed once at 1.8 V and 27 C and then held by TRIM[4:0]:

1. Short INP to INN at VDD/2 and hold RST_N high.
2. Start from TRIM = 0. For each bit from TRIM[4] down to TRIM[0], set the bit, convert, and keep
   the bit if the code is 127 or below, clear it if the code is 128 or above. A higher TRIM code
   raises the code with the inputs shorted.
3. With noise, take a majority of 15 conversions at each step.
4. Store the five bits and drive them on TRIM[4:0].

The step between adjacent codes is 0.21 to 0.26 LSB over the corners and the range is about
±3.4 LSB (4.5 sigma). The procedure is Python (vetsar/trim.py), with a back end for the
transistor-level converter (one conversion a step, since transient simulation is noiseless) and
one for the model (15 conversions a step). With the inputs shorted only the first decision tells
128 and above from 127 and below, so the transistor back end stops each conversion once the MSB is
in the code register and reads it there.

### Gain trim

The gain is trimmed after the offset, with TRIM held, on the die's own process at 1.8 V and 27 C,
and then held by GTRIM[4:0]. Each GTRIM bit switches a group of 1, 2, 4, 8 or 16 MIM units of Ch
onto the top plate, so a higher code adds to Cs and gives more codes per volt. Code 16 is the
untrimmed design. The tester needs a differential source whose span and ratio to VDD are
calibrated to 0.03 %.

1. With the gain source, find the differential input at which the code turns from 127 to 128,
   by bisection to 1/32 LSB from zero, stepping out by 0.5, 1, 2, 4 and 8 LSB until the code
   changes. This cancels the offset TRIM leaves and the source's own.
2. Apply that input plus 119.92 LSB (120 LSB less half a gain step).
3. Start from GTRIM = 0. For each bit from GTRIM[4] down to GTRIM[0], set the bit and convert.
   Keep the bit if the code is 247 or below, clear it if the code is 248 or above.
4. With noise, take a majority of 15 conversions at each step of both searches.
5. Store the five bits and drive them on GTRIM[4:0].

Only the decision of bit 3 tells 247 from 248 once bits 7 to 4 are set, so the transistor back
end of `vetsar/trim.py` stops each conversion of the GTRIM search there. The procedure takes 6 to
13 conversions for the transition, depending on how far it lies from zero, and 5 for GTRIM.

The trim point is fixed by the die's process, while supply and temperature move afterwards. The
sampling switch's channel charge, and with it the gain, follows them, so a one-time trim leaves
the drift from 1.8 V and 27 C to the operating point. The dac_gain bench reads it as the change of
the untrimmed gain from the trim point to the corner: 0 % at tt_1v80_27C, +0.26 % at ss_1v62_m20C
and +0.39 % at ff_1v98_85C (CI), and the model carries the same drift (+0.27 % and +0.39 %). With
half a gain step (0.07 to 0.11 %, the 1-unit group being the largest step) and the source's
calibration (0.03 %), it sets the ±0.4 % that the trimmed gain is held to. Read from the
converter's own transitions after trim, the gain is -0.01 %, +0.30 % and -0.04 % at the three
corners (CI, gain bench) and stays within -0.20 % to +0.30 % at the eight crossings
(`doc/crossings_gain.md`).

The trim costs no extra MIM: the 31 units of the groups come out of Ch. Each gate is an lvt
transmission gate with its own inverter and a tie to VSS, 5 devices and 0.7 to 2.2 um² of gate
area a group. A group switched in brings its gate's channel onto the top plate, 0.54, 0.93, 1.70
and 3.24 units for the x1, x2, x4 and x8 gates at tt_1v80_27C (dac gain-steps bench), and the
gates' top-side junctions, switched in or out, took about 4 units of Cs, which the fixed part of
Ch gave back. Off, the gates leak at most 0.018 LSB of droop in 250 ns at ff_1v98_85C, and their
static inverters add well under 1 nA to the standby current there.

## Mode changes

| Event | Behaviour |
|---|---|
| CLK rises during a conversion | the conversion is abandoned, the logic returns to standby, DATA keeps the last result and DONE stays low |
| CLK rises near the end of a conversion | DATA becomes wholly the old or wholly the new word, and DONE is either absent or at least 1 ns wide |
| RST_N low | asynchronous return to standby; DATA and DONE are cleared, CLKC is held low |
| RST_N released with CLK low | nothing starts; a conversion starts only at a CLK falling edge that follows a CLK high phase seen since the release |
| power-up | hold RST_N low while VDD rises; with RST_N released and CLK low the macro draws leakage only (supply current after release in the table above) |
| overrange input | the code clips at 0 or 255 |
| CLK stopped, high or low | every block is static and the macro draws leakage only |

## Known limitations

- Untrimmed (GTRIM = 16), the gain as the comparator decides spreads from about +1.1 % at
  ss_1v62_m20C to -1.3 % at ff_1v98_85C, against the design budget of ±0.55 %, because the switch's
  channel charge and the top plate's non-MIM capacitance do not follow the MIM corners. The gain
  trim takes it to within ±0.4 %. What a one-time trim leaves is half a gain step, the source's
  calibration and the drift of the switch's charge with supply and temperature from the trim
  point, which no one-time trim removes; a tighter gain needs a sampling scheme whose held charge
  does not follow supply and temperature.
- The switch's on-resistance still moves from 68 to 740 ohm over the input range at
  ss_1v62_m20C, 2.9 ns of track time constant against the plan's 0.5 ns. The sine near Nyquist
  that the budget stands for reaches 7.87 bits there on transistors.
- Near its flip point the comparator's latch regenerates slowly at ss_1v62_m20C (tau up to
  3.3 ns), because the cross-coupled high-threshold PMOS devices have little more than their
  threshold across them. The CLK low minimum carries that.
- Only the comparator core is drawn. The other blocks are simulated as schematics with estimated
  wire loads, and the logic with the extracted wiring of its own routing.

## Area

The comparator core is drawn in Magic by `scripts/layout.tcl` (`make layout`). Its three cells
are 3,856 um² together, from the GDS bounding boxes that signoff reads (CI, drc and lvs clean):

| Cell | Size, um | Area, um² |
|---|---|---|
| vetsar_cmp (comparator) | 27.40 x 45.89 | 1,257.4 |
| vetsar_trim (offset trim) | 81.45 x 30.72 | 2,502.1 |
| vetsar_ready (ready detector) | 6.80 x 14.22 | 96.7 |

The DAC arrays with their gain-trim gates, switches, drivers, DAC-ready delay and logic are not
drawn, so the area of the whole macro is not yet known. The DAC arrays hold 1,504 MIM units of
1.5 um x 1.5 um (2 x 752, the gain-trim groups included), which at the kit's 0.84 um spacing
between MIM plates (capm.2a) need at least 1,504 x (1.5 + 0.84)² = 8,200 um², and more where the bottom plates of different bits must stand 1.2 um
apart (capm.2b). This is an estimate, not a layout. The logic is 94 cells of sky130_fd_sc_hd, 1,105 um² of cells, which the flow
bench places at 30 % utilisation in a block of 3,929 um² (own run of the flow bench at commit 24bb7f2).

![comparator core layout](core_layout.png)

## Views

| View | Where | Note |
|---|---|---|
| macro SPICE netlist | `spice/vetsar.spice`, `spice/vetsar_core.spice`, `spice/vetsar_dac_array.spice`, the leaves from `make netlists` (build/netlist/) and the logic from `make logic` (build/logic/vetsar_sar.spice) | schematic level, kit cells for the logic |
| extracted comparator core | `make extract` writes build/extract/*.spice | Magic, C only, from the layout of `scripts/layout.tcl` |
| layout of the comparator core | `make layout` writes build/layout/*.gds | the three leaves only; the DAC, switch, drivers and logic are not drawn |
| Verilog behavioural model | `verilog/vetsar.sv`, with `rtl/vetsar_sar.sv` and the kit's cell models | ports as the macro, INP and INN as `real`; parameters from a text file and kit cell delays from an SDF; the logic testbench runs it |

## Plots

The plots are made by `make plots` (commit 50e9224): the model bench and the converter bench at
tt_1v80_27C, then `scripts/plot_model.py` and `scripts/plot_conversion.py`.

Transfer, DNL and INL of the model bench's die at tt_1v80_27C, trimmed on the model and held, with
noise, from a ramp of 57,600 samples over ±144 LSB (model):

![transfer, DNL and INL](linearity.png)

Spectrum of the same die, 16,384 samples with the tone in bin 8,167 at -0.5 dBFS, tracked through
the source and the switch (model):

![spectrum](spectrum.png)

One conversion of the converter bench at tt_1v80_27C, code 200 (extracted core, other blocks
schematic). The run stops as DONE rises:

![one conversion](conversion.png)
