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
| CLK low | 162 | | ns | at ss_1v62_m20C; 69 ns at tt_1v80_27C, 51 ns at ff_1v98_85C; see below |
| conversion time, sample edge to DONE | | 250 | ns | 119.3 ns at ss_1v62_m20C, see the electrical characteristics |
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
both common-mode extremes and converts 1 uV above it: T(1 uV) is 64.3 ns at tt_1v80_27C, 119.3 ns
at ss_1v62_m20C and 49.3 ns at ff_1v98_85C (idle CI run of commit 808d192, extracted core). A
residue closer to a transition than 1 uV takes longer still, by the latch's regeneration time
constant tau for every e-fold. The CLK low minimum is therefore

    T(1 uV) + tau ln(4.7e-4 / P)

where 4.7e-4 is the share of conversions with a residue within 1 uV of some transition and P is
the chance that a conversion is abandoned, 1e-9 here, so the second term is 13.1 tau. tau is the
largest fitted in the offset bench at the extracted core's flip point (decisions 1 mV, 100 uV and
10 uV above it): 0.31 ns at tt_1v80_27C and 0.12 ns at ff_1v98_85C over 20 mismatch samples
(CI), and 3.27 ns at ss_1v62_m20C over the same samples with the common mode at VDD/2 + 0.1 V
(`make offset_common_mode`), against 2.59 ns at VDD/2. A noiseless transient resolves a decision
on its trip point from numerical error, so no simulation bounds a truly metastable decision: the
figure rests on the fitted tau, and at ss_1v62_m20C the fit is not a single exponential (0.88 ns
per e-fold from 1 mV to 100 uV, 2.21 ns from 100 uV to 10 uV, nominal devices).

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
core as extracted from its layout (C only) with the other analog blocks as schematics and the
logic as kit cells with its routed wiring, and **model** the Python converter model with
parameters from block simulations at the same corner. "CI" is the idle CI run of commit 808d192
(`signoff run` on each configuration, nominal devices unless a row names mismatch samples).

| Parameter | Condition | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit | Source |
|---|---|---|---|---|---|---|
| resolution | | 8 | 8 | 8 | | bits |
| conversion time | sample edge to DONE, longest of 22 levels, 1 uV above the 127/128 transition included | 64.3 ns | 119.3 ns | 49.3 ns | ≤ 250 ns | CI, converter bench, extracted |
| code error | 16 levels at code centres, 4 at VDD/2 ± 0.1 V, 2 on the transition | 1 LSB | 1 LSB | 2 LSB | ≤ 1 LSB at tt | CI, converter bench, extracted |
| code error, trimmed | 8 levels back to back, 3 mismatch samples, trimmed at tt and held | 0 LSB | 2 LSB | 2 LSB | ≤ 2 LSB | CI, trimmed bench, extracted |
| model against transistors | the 16 levels | 0 LSB | 0 LSB | 1 LSB | ≤ 1 LSB | CI, converter bench and model |
| model against transistors | 8 samples of a 906.25 kHz sine | | 1 LSB | | ≤ 1 LSB | CI, sine bench and model |
| SNDR, ENOB on transistors | 64-point sine at 906.25 kHz, -0.5 dBFS, 1 kohm source | 49.1 dB, 7.86 bits | 49.2 dB, 7.87 bits | | | `make sine`, extracted |
| mid-code DNL, sigma | 30 mismatch samples of the DAC | 0.033 to 0.037 LSB over the corners | | | ≤ 0.17 LSB | CI, dac bench, schematic DAC, extracted core as the load |
| DNL, INL, worst | histogram of a ramp, one die, noise on | +0.042, -0.043 LSB | +0.045, +0.039 LSB | -0.039, -0.046 LSB | | CI, model bench, model |
| SNDR, SFDR | 16384 samples, tone near Nyquist at -0.5 dBFS, tracked, noise on | 49.2, 64.6 dB | 48.7, 58.4 dB | 49.4, 69.4 dB | | CI, model bench, model |
| ENOB | same record | 7.88 bits | 7.79 bits | 7.91 bits | ≥ 7.7 bits (stretch) | CI, model bench, model |
| gain error | sampled +127 and -128 LSB against codes 255 and 0, as the comparator decides | -0.19 % | +0.95 % | -1.07 % | ±0.55 % (plan) | CI, dac_gain bench, extracted |
| input-referred noise | kT/C plus comparator, .noise estimate | 0.026 LSB rms | 0.023 LSB rms | 0.026 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| input-referred noise | common mode VDD/2 + 0.1 V | 0.024 LSB rms | 0.023 LSB rms | 0.027 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| offset after trim, range | 20 samples, trimmed at tt and held | +0.023 to +0.225 LSB | -0.031 to +0.585 LSB | -0.192 to +0.455 LSB | ±1.5 LSB | CI, offset bench, extracted |
| offset after trim, range | same, common mode VDD/2 ± 0.1 V | +0.011 to +0.246 LSB | -0.070 to +0.620 LSB | -0.191 to +0.458 LSB | ±1.5 LSB | `make offset_common_mode`, extracted |
| trim step, largest | 20 samples | 0.232 LSB | 0.213 LSB | 0.253 LSB | ≤ 0.5 LSB | CI, offset bench, extracted |
| comparator decision | 0.5 LSB overdrive, nominal | 3.01 ns | 4.36 ns | 2.59 ns | | CI, offset bench, extracted |
| regeneration time constant | at the flip point, 20 samples | 0.18 to 0.31 ns | 1.09 to 2.59 ns | 0.09 to 0.12 ns | | CI, offset bench, extracted |
| supply power | 2 MS/s, eight conversions | 61.5 uW | | | ≤ 100 uW | CI, power bench, extracted |
| standby current | CLK stopped low, then high, worst | 4.95 nA | 2.5 nA | 554.5 nA | ≤ 500 nA at tt | CI at tt, own runs at ss and ff, standby bench, extracted |
| standby current at 85 C | tt, 1.8 V, 85 C | 54.0 nA | | | | own run, standby bench, extracted |
| supply current after release | RST_N released with CLK low after power-up | 2.7 nA | 1.4 nA | 206.5 nA | ≤ 500 nA | CI, reset bench, extracted |
| comparator clocks after release | same | 0 | 0 | 0 | 0 | CI, reset bench, extracted |

The own standby runs are `signoff sim signoff/vetsar.toml standby --corner C` at commit ab0ab93
(at tt_1v80_27C with `--at temp=85`). At ff_1v98_85C the macro draws 206.7 nA with CLK stopped low
and 554.5 nA with CLK stopped high. With CLK low nearly all of it is the leakage of the sampling
switches' gate inverters, standard-threshold devices of 0.15 um length: one switch alone draws
97 nA from VDD there, and 0.05 nA with high-threshold PMOS and 0.25 um NMOS in those inverters (a
deck of one switch at ff, 1.98 V, 85 C, outside CI). The further 350 nA with CLK high has not been
traced to its devices yet. The logic's delay cells no longer leak at ss (design failure note on
standby at the slow corner).

Timing margins of the self-timed loop and the logic (CI; the margins from the converter bench,
extracted; the logic rows from the logic bench on the behavioural model and the gate netlist, and
from the flow bench on the routed logic with extracted wiring):

| Parameter | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| capture margin: comparator reset after the capture edge plus hold | 0.452 ns | 0.811 ns | 0.323 ns | ≥ 0.1 ns |
| setup margin: OUTP at the register before its capture edge, less setup | 0.543 ns | 0.625 ns | 0.473 ns | ≥ 0.1 ns |
| settling margin: CLKC re-arm after DAC settling and Di recovery | 73.1 % | 50.8 % | 42.1 % | ≥ 30 % |
| DONE after the last DATA pin | 1.18 ns | 1.92 ns | 0.89 ns | ≥ 0.5 ns |
| failing cases of the logic bench (4240 cases) | 0 | | | 0 |
| unknown outputs after reset, gate netlist | 0 | | | 0 |
| routed logic: routing violations, slew and capacitance violations | 0, 0 | | | 0 |
| routed logic: setup and hold slack, ss_100C_1v60 with 5 % derate | 0.198 ns, 0.291 ns | | | ≥ 0 |
| routed logic: setup and hold slack, ff_n40C_1v95 with 5 % derate | 0.181 ns, 0.065 ns | | | ≥ 0 |
| worst code of the model at the 256 code centres, trimmed on the model | 0 LSB | 1 LSB | 2 LSB | ≤ 2 LSB |

Power by block at 2 MS/s, tt_1v80_27C, on the design before the switch and the logic's wiring
changed (`make power_blocks`: the power bench's deck on a copy of the
top level whose blocks each draw from a supply of their own; comparator core extracted by
`make extract`, other blocks schematic; commit ce5035e):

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

The DAC arrays, switches, drivers, DAC-ready delay and logic are not drawn, so the area of the
whole macro is not yet known. The DAC arrays hold 1,500 MIM units of 1.5 um x 1.5 um (2 x 750),
which at the kit's 0.84 um spacing between MIM plates (capm.2a) need at least 1,500 x
(1.5 + 0.84)² = 8,200 um², and more where the bottom plates of different bits must stand 1.2 um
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
