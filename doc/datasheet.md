# Vetsar datasheet

Vetsar is an 8-bit asynchronous successive-approximation ADC hard macro for SKY130 at 1.8 V. It
converts a differential input at up to 2 MS/s for under 100 uW and draws a few nanoamperes when
its sample clock stops, for baseband and biopotential signals on a wearable medical chip. The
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
        │                     │        │ 255 Cu + Ch each side   │
        │                     │◄──┐    └─────────────────────────┘
        └──┬──────────┬───────┘   │    ┌─────────────────────────┐
           │          │           └────┤ DAC-ready delay         │◄── phase
       DATA[7:0]    DONE               └─────────────────────────┘
```

| Block | Contents |
|---|---|
| sampling switch | complementary transmission gate on each top plate, no bootstrapping |
| DAC | two arrays of cap_mim_m3_1 units of 1.5 um x 1.5 um, 255 binary units and an attenuation capacitor Ch of 495 units on each side, bottom plates driven between VSS and VDD by inverters |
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
| CLK low | conversion time | | ns | a CLK rise during a conversion abandons it |
| conversion time, sample edge to DONE | | 250 | ns | 102.5 ns at ss_1v62_m20C, see the electrical characteristics |
| DATA valid to DONE rising | 0.5 | | ns | |
| DONE width, if DONE starts | 1.0 | | ns | also when CLK rises near the end |
| sample rate | | 2 | MS/s | 250 ns high, 250 ns low |

A conversion is eight decisions. At the sample edge the switches open and CLKC rises. Each time
the comparator decides, one latch output rises and READY_N falls; READY_N clocks the register,
which stores OUTP in the bit under trial and sets the next trial bit in the DAC. CLKC falls from
the captured state, so the comparator resets only after the capture, and rises again when READY_N
is high and the DAC-ready delay has run out. After the eighth decision DATA is loaded, DONE rises,
CLKC stays low and the DAC returns to the tracking code.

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
core as extracted from its layout (C only) with the other blocks as schematics, **schematic** that
no drawn block takes part, and **model** the Python converter model with parameters from block
simulations at the same corner. "CI" is the CI run of commit @@CI (`signoff run` on both
configurations, nominal devices unless a row names mismatch samples).

| Parameter | Condition | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit | Source |
|---|---|---|---|---|---|---|
| resolution | | 8 | 8 | 8 | | bits |
| conversion time | sample edge to DONE, longest of 22 levels | @@CT | | | ≤ 250 ns | CI, converter bench, extracted |
| code error | 16 levels at code centres, and 6 at VDD/2 ± 0.1 V | @@CE | | | ≤ 1 LSB at tt | CI, converter bench, extracted |
| code error, trimmed | 8 levels back to back, 3 mismatch samples, trimmed at tt and held | @@CT2 | | | ≤ 2 LSB | CI, trimmed bench, extracted |
| model against transistors | the 16 levels | @@MA | | | ≤ 1 LSB | CI, converter bench and model |
| mid-code DNL, sigma | 30 mismatch samples of the DAC | @@DNL | | | ≤ 0.17 LSB | CI, dac bench, schematic |
| DNL, INL, worst | histogram of a ramp, one die, noise on | @@LIN | | | | CI, model bench, model |
| SNDR, SFDR | 16384 samples, tone near Nyquist at -0.5 dBFS, noise on | @@SNDR | | | | CI, model bench, model |
| ENOB | same record | @@ENOB | | | ≥ 7.7 bits (stretch) | CI, model bench, model |
| gain error | sampled +127 and -128 LSB against codes 255 and 0, as the comparator decides | @@GAIN | | | ±0.55 % (plan) | CI, dac_gain bench, extracted |
| input-referred noise | kT/C plus comparator, .noise estimate | @@NZ | | | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| input-referred noise | common mode VDD/2 + 0.1 V | @@NZ2 | | | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| offset before trim, sigma (mean) | 20 mismatch samples | @@OFS | | | | CI, offset bench, extracted |
| offset after trim, range | 20 samples, trimmed at tt and held | @@OFT | | | ±1.5 LSB | CI, offset bench, extracted |
| trim step, largest | 20 samples | @@TS | | | ≤ 0.5 LSB | CI, offset bench, extracted |
| trim range | TRIM 0 to 31 | @@TR | | | | CI, offset bench, extracted |
| comparator decision | 0.5 LSB overdrive, 20 samples | @@DEC | | | | CI, offset bench, extracted |
| supply power | 2 MS/s, eight conversions | @@PW | | | ≤ 100 uW | CI, power bench, extracted |
| standby current | CLK stopped low, then high, worst | @@SB | @@SBSS | @@SBFF | ≤ 500 nA at tt | CI and own runs, standby bench, extracted |
| standby current at 85 C | tt, 1.8 V, 85 C | @@SB85 | | | | own run, standby bench, extracted |
| supply current after release | RST_N released with CLK low after power-up | @@RC | | | ≤ 500 nA | CI, reset bench, extracted |
| comparator clocks after release | same | 0 | 0 | 0 | 0 | CI, reset bench, extracted |

Power by block at 2 MS/s, tt_1v80_27C (`make power_blocks`: the power bench's deck on a copy of the
top level whose blocks each draw from a supply of their own; comparator core extracted by
`make extract`, other blocks schematic; commit @@PBC):

@@PB

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
an estimate from .noise at two fixed bias points (noise bench). The sampling network is analysed
while tracking (kT/C on 4.2 pF, about 45 uV), and the comparator's first stage at its integration
bias, band-limited to its noise bandwidth. Of the 0.026 LSB rms at tt_1v80_27C (CI, noise bench,
extracted), the comparator gives 0.023 LSB rms a decision and kT/C 0.011 LSB rms a sample. The
model draws both at these levels, which leaves the ENOB 0.09 bit below that of an ideal 8-bit
quantiser.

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
one for the model (15 conversions a step).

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

- The sampled gain, as the comparator decides, is +0.60 % at ss_1v62_m20C and -0.67 % at
  ff_1v98_85C against the design budget of ±0.55 %. It moves the end codes by up to one code at
  those corners. The switch's level-dependent channel charge and about 75 fF of top-plate
  capacitance that is not MIM make the spread.
- Near its flip point the comparator's latch regenerates slowly at ss_1v62_m20C, because the
  cross-coupled high-threshold PMOS devices have little more than their threshold across them. A
  decision within microvolts of the flip point can still be resolving 1 ns after READY_N falls.
- Only the comparator core is drawn. The other blocks are simulated as schematics with estimated
  wire loads.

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
which at the kit's 0.84 um spacing between MIM plates need at least 1,500 x (1.5 + 0.84)² =
8,200 um² (an estimate, not a layout). The logic is 94 cells of sky130_fd_sc_hd, 1,105 um² of cells, which the flow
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

The plots are made by `make plots` (commit @@PLC): the model bench and the converter bench at
tt_1v80_27C, then `scripts/plot_model.py` and `scripts/plot_conversion.py`.

Transfer, DNL and INL of the model bench's die at tt_1v80_27C, trimmed on the model and held, with
noise, from a ramp of 57,600 samples over ±144 LSB (model):

![transfer, DNL and INL](linearity.png)

Spectrum of the same die, 16,384 samples with the tone in bin 8,167 at -0.5 dBFS (model):

![spectrum](spectrum.png)

One conversion of the converter bench at tt_1v80_27C, code 200 (extracted core, other blocks
schematic). The run stops as DONE rises:

![one conversion](conversion.png)
