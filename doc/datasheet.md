# Vetsar datasheet

Vetsar is an 8-bit asynchronous successive-approximation ADC hard macro for SKY130 at 1.8 V. It
converts a differential input at up to 2 MS/s for under 100 uW and draws about 4 nA at 1.8 V and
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
        │                     │        │ 255 Cu + Ch each side   │
        │                     │◄──┐    └─────────────────────────┘
        └──┬──────────┬───────┘   │    ┌─────────────────────────┐
           │          │           └────┤ DAC-ready delay         │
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
| conversion time, sample edge to DONE | | 250 | ns | 101.5 ns at ss_1v62_m20C, see the electrical characteristics |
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
simulations at the same corner. "CI" is the CI run of commit b217a0f (`signoff run` on both
configurations, nominal devices unless a row names mismatch samples).

| Parameter | Condition | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit | Source |
|---|---|---|---|---|---|---|
| resolution | | 8 | 8 | 8 | | bits |
| conversion time | sample edge to DONE, longest of 22 levels | 62.2 ns | 101.5 ns | 48.2 ns | ≤ 250 ns | CI, converter bench, extracted |
| code error | 16 levels at code centres, and 6 at VDD/2 ± 0.1 V | 0 LSB | 1 LSB | 1 LSB | ≤ 1 LSB at tt | CI, converter bench, extracted |
| code error, trimmed | 8 levels back to back, 3 mismatch samples, trimmed at tt and held | 0 LSB | 1 LSB | 1 LSB | ≤ 2 LSB | CI, trimmed bench, extracted |
| model against transistors | the 16 levels | 0 LSB | 1 LSB | 1 LSB | ≤ 1 LSB | CI, converter bench and model |
| mid-code DNL, sigma | 30 mismatch samples of the DAC | 0.038 LSB | 0.036 LSB | 0.040 LSB | ≤ 0.17 LSB | CI, dac bench, extracted core as the load |
| DNL, INL, worst | histogram of a ramp, one die, noise on | +0.045, +0.048 LSB | +0.039, -0.036 LSB | +0.047, -0.041 LSB | | CI, model bench, model |
| SNDR, SFDR | 16384 samples, tone near Nyquist at -0.5 dBFS, noise on | 49.4, 69.7 dB | 49.2, 70.1 dB | 49.5, 69.1 dB | | CI, model bench, model |
| ENOB | same record | 7.91 bits | 7.89 bits | 7.94 bits | ≥ 7.7 bits (stretch) | CI, model bench, model |
| gain error | sampled +127 and -128 LSB against codes 255 and 0, as the comparator decides | +0.00 % | +0.60 % | -0.67 % | ±0.55 % (plan) | CI, dac_gain bench, extracted |
| input-referred noise | kT/C plus comparator, .noise estimate | 0.026 LSB rms | 0.025 LSB rms | 0.026 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| input-referred noise | common mode VDD/2 + 0.1 V | 0.027 LSB rms | 0.023 LSB rms | 0.027 LSB rms | ≤ 0.3 LSB rms | CI, noise bench, extracted |
| offset before trim, sigma (mean) | 20 mismatch samples | 0.75 (+0.21) LSB | 0.84 (+0.24) LSB | 0.69 (+0.18) LSB | | CI, offset bench, extracted |
| offset after trim, range | 20 samples, trimmed at tt and held | +0.005 to +0.190 LSB | -0.213 to +0.574 LSB | -0.198 to +0.308 LSB | ±1.5 LSB | CI, offset bench, extracted |
| trim step, largest | 20 samples | 0.235 LSB | 0.216 LSB | 0.253 LSB | ≤ 0.5 LSB | CI, offset bench, extracted |
| trim range | TRIM 0 to 31 | 6.8 LSB | 6.3 LSB | 7.4 LSB | | CI, offset bench, extracted |
| comparator decision | 0.5 LSB overdrive, 20 samples | 2.85 to 3.03 ns | 4.09 to 4.41 ns | 2.47 to 2.60 ns | | CI, offset bench, extracted |
| supply power | 2 MS/s, eight conversions | 56.6 uW | | | ≤ 100 uW | CI, power bench, extracted |
| standby current | CLK stopped low, then high, worst | 4.1 nA | 228.8 nA | 17.9 nA | ≤ 500 nA at tt | CI at tt, own runs at ss and ff, standby bench, extracted |
| standby current at 85 C | tt, 1.8 V, 85 C | 5.4 nA | | | | own run, standby bench, extracted |
| supply current after release | RST_N released with CLK low after power-up | 1.9 nA | 227.7 nA | 15.2 nA | ≤ 500 nA | CI, reset bench, extracted |
| comparator clocks after release | same | 0 | 0 | 0 | 0 | CI, reset bench, extracted |

The own standby runs are `signoff sim signoff/vetsar.toml standby --corner C` at commit ce5035e
(at tt_1v80_27C with `--at temp=85`). At ss_1v62_m20C nearly all of the standby current is the
leakage of the logic's dlygate4sd3_1 delay cells, about 38 nA each there.

Timing margins of the self-timed loop and the logic (CI; the margins from the converter bench,
extracted; the logic rows from the logic bench on the behavioural model and the gate netlist, and
from the flow bench on the routed logic with extracted wiring):

| Parameter | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| capture margin: comparator reset after the capture edge plus hold | 0.375 ns | 0.662 ns | 0.264 ns | ≥ 0.1 ns |
| setup margin: OUTP at the register before its capture edge, less setup | 0.527 ns | 0.289 ns | 0.439 ns | ≥ 0.1 ns |
| settling margin: CLKC re-arm after DAC settling and Di recovery | 85.9 % | 68.1 % | 43.9 % | ≥ 30 % |
| DONE after the last DATA pin | 1.13 ns | 0.85 ns | 0.82 ns | ≥ 0.5 ns |
| failing cases of the logic bench (4240 cases) | 0 | | | 0 |
| unknown outputs after reset, gate netlist | 0 | | | 0 |
| routed logic: routing violations, slew and capacitance violations | 0, 0 | | | 0 |
| routed logic: setup and hold slack, ss_100C_1v60 with 5 % derate | 0.499 ns, 0.291 ns | | | ≥ 0 |
| routed logic: setup and hold slack, ff_n40C_1v95 with 5 % derate | 0.244 ns, 0.065 ns | | | ≥ 0 |
| worst code of the model at the 256 code centres, trimmed on the model | 0 LSB | 1 LSB | 1 LSB | ≤ 2 LSB |

Power by block at 2 MS/s, tt_1v80_27C (`make power_blocks`: the power bench's deck on a copy of the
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

The plots are made by `make plots` (commit b14eec4): the model bench and the converter bench at
tt_1v80_27C, then `scripts/plot_model.py` and `scripts/plot_conversion.py`.

Transfer, DNL and INL of the model bench's die at tt_1v80_27C, trimmed on the model and held, with
noise, from a ramp of 57,600 samples over ±144 LSB (model):

![transfer, DNL and INL](linearity.png)

Spectrum of the same die, 16,384 samples with the tone in bin 8,167 at -0.5 dBFS (model):

![spectrum](spectrum.png)

One conversion of the converter bench at tt_1v80_27C, code 200 (extracted core, other blocks
schematic). The run stops as DONE rises:

![one conversion](conversion.png)
