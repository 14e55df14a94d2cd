# Vetsar

Vetsar is an 8-bit asynchronous SAR ADC hard macro for SKY130 at 1.8 V (1.62 to 1.98 V, -20 to
85 C), for a wearable medical chip. It converts a differential input of 1.2 V peak-to-peak at
2 MS/s for under 100 uW, and draws a few nanoamperes when its sample clock stops. Only the sample
clock comes from outside: each bit cycle starts when the comparator's previous decision is ready,
and the comparator's reset covers the DAC's settling. The comparator offset is trimmed once in
production and held by five pins.

The design follows P. Harpe et al., "A 26 uW 8 bit 10 MS/s Asynchronous SAR ADC for Low Energy
Radios" (IEEE Journal of Solid-State Circuits, 2011): the attenuated binary DAC of Section II-A,
the two-stage dynamic comparator with ready detection of Section II-D, and the asynchronous
control and standby of Section III. Vetsar uses the kit's MIM capacitors in place of custom
units, and kit standard cells in place of dynamic logic.

## Block diagram

```
                 CLK                                         RST_N
                  │                                            │
        ┌─────────▼──────┐ TOPP  ┌──────────────┐ OUTP  ┌──────▼─────────────┐
 INP ──►│ sample switch  ├──┬───►│ comparator   ├──────►│ SAR logic          ├──► DATA[7:0]
        └────────────────┘  │    │ (double tail)├──────►│ (sequencer, SAR    ├──► DONE
        ┌────────────────┐  │ ┌─►│              │ OUTN  │  and result        │
 INN ──►│ sample switch  ├┐ │ │  └─▲──▲──────┬─┘   │   │  registers,        │
        └────────────────┘│ │ │    │  │Di+/- │     │   │  standby control,  │
                     TOPN │ │ │    │ ┌┴─────┐│  ┌──▼─┐ │  sky130_fd_sc_hd)  │
                          │ │ │    │ │ trim ││  │NOR ├►│ READY_N            │
                          │ │ │    │ └──▲───┘│  └────┘ │                    │
                          │ │ │    │ TRIM[4:0]         │   phase   phase_d  │
                          │ │ │    │                   └─┬──┬─────┬────▲────┘
                          │ │ │    └──────── CLKC ───────┘  │     │    │
                          │ │ │                  DACP/DACN  │   ┌─▼────┴──────┐
                          │ │ │                     [7:0]   │   │ DAC-ready   │
        ┌─────────────────▼─▼─┴──┐   ┌─────────────────┐    │   │ delay       │
        │ DAC arrays P and N:    │◄──┤ DAC drivers     │◄───┘   │ (replica)   │
        │ 255 Cu binary + Ch     │   │ inverters x1-x8 │        └─────────────┘
        └────────────────────────┘   └─────────────────┘
```

| Block | Form | Source |
|---|---|---|
| sample switch | xschem leaf | `xschem/vetsar_switch.sch` |
| DAC drivers, x1 to x8 | xschem leaves | `xschem/vetsar_drv_x*.sch` |
| comparator | xschem leaf, drawn in Magic | `xschem/vetsar_cmp.sch`, layout from `scripts/layout.tcl` |
| offset trim array | xschem leaf, drawn in Magic | `xschem/vetsar_trim.sch`, layout from `scripts/layout.tcl` |
| ready detector | xschem leaf, drawn in Magic | `xschem/vetsar_ready.sch`, layout from `scripts/layout.tcl` |
| DAC-ready delay (replica of the driver and precharge devices) | xschem leaf | `xschem/vetsar_dacready.sch` |
| DAC array with Ch | SPICE, generated | `spice/vetsar_dac_array.spice` from `scripts/gen_dac_array.py` |
| comparator core, macro top | hand-written SPICE | `spice/vetsar_core.spice`, `spice/vetsar.spice` |
| SAR register, sequencer, standby control | SystemVerilog, synthesised by Yosys into sky130_fd_sc_hd and written as a SPICE netlist of kit cells | `rtl/vetsar_sar.sv` |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 ± 0.1 V, range ±0.6 V at 1.8 V (ratiometric, 1 LSB = VDD/384) |
| CLK | in | high tracks (at least 120 ns); the falling edge samples and starts a conversion |
| RST_N | in | asynchronous reset to standby; clears DATA and DONE. After the release, a conversion starts only at a CLK falling edge, so a release with CLK low starts nothing. Hold RST_N low while the supply comes up |
| TRIM[4:0] | in | comparator offset trim, static |
| DATA[7:0] | out | offset-binary result, loaded from the eighth decision and held until the next conversion completes |
| DONE | out | rises at least 0.5 ns after DATA is loaded; cleared by CLK rising. A CLK rise during the last capture leaves DATA wholly the old or the new word, and a DONE that starts is at least 1 ns wide |

## Results

Every figure in this section comes from the CI run of commit b217a0f (`signoff run` on both
configurations inside `.ci/run`, in a clean clone with an empty HOME; its `spec/table.md`,
`spec/values.csv` and the benches' logs), unless a line names another run. The comparator core
(comparator, trim array and ready detector) is the **extracted** layout, C only, in every bench
that holds it, which is every transistor bench below. The switch, drivers, DAC array, DAC-ready
delay and logic are their **schematics** with estimated wire loads, the logic as kit cells. The
model rows come from the converter **model**, whose parameters the model bench and the converter
bench take from block simulations at the same corner (see the converter model below). The logic
bench simulates the rtl inside the behavioural Verilog **model** of the analog blocks, the reset
test the gate netlist, and the flow rows time the routed logic with its **extracted** wiring.
signoff's own table labels the rows of the whole converter "on the schematic", because that
configuration still holds schematic blocks.

| Row | Limit | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Status |
|---|---|---|---|---|---|
| function_typical: worst code error, 16 DC levels plus 6 at VDD/2 ± 0.1 V | ≤ 1 LSB | 0 | 1 (printed) | 1 (printed) | met; the row holds at tt alone |
| function_corners: worst code error, trimmed at tt and held, 8 levels back to back, 3 mismatch samples | ≤ 2 LSB | 0 | 1 | 1 | met |
| function_sequence (project row): the same, nominal devices | ≤ 2 LSB | 0 | 1 | 1 | met |
| conversion_time: sample edge to DONE, longest of 22 conversions | ≤ 250 ns | 62.2 | 101.5 | 48.2 | met |
| dnl_mid_sigma: 30 mismatch samples | ≤ 0.17 LSB | 0.038 | 0.036 | 0.040 | met |
| offset_trimmed: 20 samples, trimmed at tt, code held | ±1.5 LSB | 0.005 to 0.190 | -0.213 to 0.574 | -0.198 to 0.308 | met |
| trim_step: largest step, 20 samples | ≤ 0.5 LSB | 0.235 | 0.216 | 0.253 | met |
| input_noise: kT/C plus comparator, .noise estimate | ≤ 0.3 LSB rms | 0.026 | 0.025 | 0.026 | met |
| input_noise_high_common_mode: VDD/2 + 0.1 V, .noise estimate | ≤ 0.3 LSB rms | 0.027 | 0.023 | 0.027 | met |
| supply_power: 2 MS/s, eight conversions | ≤ 100 uW | 56.6 | | | met |
| standby_current: clock stopped low, then high | ≤ 500 nA | 4.1 | | | met |
| standby_current_stretch | ≤ 100 nA | 4.1 | | | met (stretch) |
| model_agreement: model against transistors, the 16 DC levels | ≤ 1 LSB | 0 | 1 | 1 | met |
| enob_model: model, -0.5 dBFS near Nyquist | ≥ 7.7 bits | 7.91 | 7.89 | 7.94 | met (stretch) |
| model_transfer (project row): model, trimmed on the model, worst code at the 256 code centres | ≤ 2 LSB | 0 | 1 | 1 | met |
| sampled_gain (project row): DAC gain as the comparator decides, nominal devices (dac_gain bench) | ±0.55 % | +0.00 | +0.60 | -0.67 | **not met** (pending, three attempts) |
| logic_bench: failing cases of the logic bench, 4240 cases | 0 | 0 | | | met; one run, no corner bears on it |
| logic_reset: unknown outputs after reset, gate netlist in Icarus | 0 | 0 | | | met; one run |
| flow_routed: detailed routing violations | 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow: ss_100C_1v60, 5 % derate, extracted routing | ≥ 0 ns | setup 0.499, hold 0.291 | | | met |
| flow_setup_fast, flow_hold_fast: ff_n40C_1v95, 5 % derate, extracted routing | ≥ 0 ns | setup 0.244, hold 0.065 | | | met |
| flow_design_rules (project row): max slew and capacitance violations, both libraries | 0 | 0 | | | met |
| capture_margin (project row) | ≥ 0.1 ns | 0.375 | 0.662 | 0.264 | met |
| setup_margin (project row) | ≥ 0.1 ns | 0.527 | 0.289 | 0.439 | met |
| settle_margin (project row) | ≥ 30 % | 85.9 | 68.1 | 43.9 | met |
| done_after_data (project row) | ≥ 0.5 ns | 1.13 | 0.85 | 0.82 | met |
| reset_clocks (project row): CLKC edges after RST_N is released with CLK low, after a supply ramp | 0 | 0 | 0 | 0 | met |
| reset_current (project row): supply current 1 us after that release | ≤ 500 nA | 1.9 | 227.7 | 15.2 | met |
| empty_select_current (project row): supply current after a start with the select register emptied by .ic | ≤ 500 nA | 3.0 | 228.6 | 15.5 | met |

The four planted faults were caught in the same run: the input-pair dummies tied to TAIL by lvs,
the least significant trim unit four times wide by trim_step, Ch built with 459 units in place of
495 by model_transfer, and the decision captured on the rise of READY_N by logic_bench.

Notes on these figures:

- At ss_1v62_m20C and ff_1v98_85C the converter bench reads some end levels one code off, in
  opposite directions. This is gain: the top-plate parasitic does not follow the MIM corners, and
  the switch leaves a level-dependent charge on the top plates (design failure note on the gain
  across corners). function_typical holds at tt alone by its definition, and function_corners
  allows 2 LSB.
- The reset current at ss_1v62_m20C is the leakage of the kit's dlygate4sd3_1 delay cells, about
  38 nA each there. The standby row is stated at tt_1v80_27C, where the macro draws 4.1 nA.
- The conversion at ss_1v62_m20C is 101.5 ns, against 82.0 ns on the design before the core was
  drawn, because the extracted Di wiring slows the first stage and the sequencer sees CLK a delay
  cell late.
- The sampled gain misses the plan's budget at ss_1v62_m20C and ff_1v98_85C (design failure note on
  the gain across corners). Its row has the dac_gain bench to itself, which runs at nominal
  devices, so that the 90 mismatch runs of the dac bench stop at 256 ns. Rerun that way
  (`signoff sim signoff/vetsar.toml dac`), dnl_mid_sigma gave the figures above to every printed
  digit.

Other figures printed by the benches in the same CI run (tt_1v80_27C unless named):

| Figure | Value | Bench |
|---|---|---|
| top-plate capacitance, one side | 4159 fF (own run, nominal) | dac |
| untrimmed offset, 20 samples | sigma 0.75 LSB, mean 0.21 LSB | offset |
| trim codes chosen, 20 samples | 10 to 25 | offset |
| comparator decision at 0.5 LSB overdrive | 2.85 to 3.03 ns tt, 4.09 to 4.41 ns ss, 2.47 to 2.60 ns ff | offset |
| DAC error at each re-arm, gain included | 0.70 LSB tt, 1.11 LSB ss, 0.37 LSB ff | converter |

The offset bench prints the untrimmed offset at tt_1v80_27C that its production trim sees, and
it reads the same 20 values in the runs at every corner, which shows that one seed draws the same
die in the corner header and in the typical header that the bench builds.

`make clk_rise_sweep` sweeps the CLK rise over the end of one conversion at tt_1v80_27C and at
ff, 1.98 V, -20 C, and writes `doc/clk_rise_sweep.md` (schematic core, logic of commit 49dd747,
with the sequencer clear's buffer). Every one of the 92 points read the old or the new word, and
the narrowest DONE was 1.16 ns.

Open items, each with its reason, are in `signoff/pending`, which CI prints.

## Converter model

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

## Comparator core layout

The three leaves of the comparator core are drawn by `scripts/layout.tcl` (`make layout`, into
`build/layout/`), with the kit's devices from Magic's sky130 generators. Every device is a single
finger with its gate contact below, and its three terminals drop on metal2 into a channel of metal3
tracks under its row. Metal4 columns join the tracks of one net across channels and reach the tap
strips. The input pair is split into 6 units of W=6 um a side, placed in common centroid over two
rows (A B B A A B above B A A B B A), with a dummy at both ends of each row. The trim array has the
DIN units on the left and the DIP units mirrored on the right, each bit repeated from one unit of
W=0.5 um, L=0.4 um. The latch and the output buffers are mirrored about the same axis, and DIP and
DIN share one track line in each channel of the comparator and the trim array.

![comparator core layout](doc/core_layout.png)

The picture is `make layout-image` on the GDS of this layout: vetsar_cmp, vetsar_trim and
vetsar_ready from left to right, labels hidden.

| Cell | Size, um | Area, um² |
|---|---|---|
| vetsar_cmp | 27.40 x 45.89 | 1,257.4 |
| vetsar_trim | 81.45 x 30.72 | 2,502.1 |
| vetsar_ready | 6.80 x 14.22 | 96.7 |
| core, sum | | 3,856.2 |

The sizes are the bounding boxes of the GDS, and the areas equal the figures that signoff prints
for the drawn configuration. In the CI run, `signoff run signoff/vetsar_core.toml` passed drc (the
kit's KLayout deck and Magic's full rules), lvs and pex on all three cells, and the spec rows
above. The wiring adds about 31 fF to each Di node, against the 4 fF the schematic estimated, which
lowers the trim step from 0.41 LSB (schematic) to 0.24 LSB and slows the decision (design failure
note on the drawn wiring). A redraw with less Di load was tried and not kept (design failure note
on latch regeneration).

## Logic

The SAR register, sequencer and standby control (`rtl/vetsar_sar.sv`) are synthesised once by
`scripts/synth_logic.ys` (`make logic`). That one Yosys run writes the JSON from which
`scripts/gates_to_spice.py` types the transistor netlist of kit cells, and the gate-level Verilog
(`build/logic/vetsar_sar.v`) that the reset test simulates and the flow places and routes.

### Behavioural model

`verilog/vetsar.sv` is a Verilog model of the macro for integrators. Its ports are those of the
macro, with INP and INN as `real` values in volts. It instantiates `rtl/vetsar_sar.sv` unchanged
and puts behavioural analog blocks around it:

| Block | Behaviour |
|---|---|
| sampling switch | the top plates follow INP and INN while SAMPLE is high and hold them, with the DAC code of the moment, when SAMPLE falls |
| DAC | each top plate moves by weight × VDD / Cs for every bottom plate that its driver switches, `dac_settle_ns` after DACP or DACN changes |
| comparator | decides at the rise of CLKC from the top-plate difference plus offset plus trim step × (TRIM − 15.5), in LSB of VDD/384; OUTP or OUTN rises `decision_ns` later (longer below 0.5 LSB of overdrive by `regeneration_ns` per e-fold), READY_N falls `ready_ns` after that, and all three return `reset_ns` after CLKC falls |
| DAC-ready delay | SETTLE_END follows SETTLE_START after `dac_ready_ns` |

The parameters are read at time zero from a text file of `name value` lines (`+vetsar_parameters=FILE`,
default `vetsar_model.par`): vdd, cs_units, weight0 to weight7 (in units), offset_lsb,
trim_step_lsb, decision_ns, regeneration_ns, ready_ns, reset_ns, dac_settle_ns and dac_ready_ns.
A missing, repeated, unknown or unreadable entry stops the simulation. The kit's Verilog models of
the cells that the rtl instantiates have no delays, so the model also takes an SDF of those cells
(`+vetsar_sdf=FILE`). Without it DONE rises together with DATA, and the logic bench fails. Compile with Icarus:

    iverilog -g2012 -gspecify -DUNIT_DELAY=#1 -s TOP your_bench.sv verilog/vetsar.sv rtl/vetsar_sar.sv \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

The logic bench (`benches/logic.py`) writes the parameter file and the SDF into its run folder.
It takes the static parameters from the converter model at tt_1v80_27C, built from the same block
simulations as the model bench (`vetsar/blocks.py`, nominal units): the bit weights and Cs with the
sampled gain folded in, the offset and the trim step, turned into the behavioural model's sign
convention. The production trim then runs on that model (15 conversions a step, noise on, fixed
seed), and the bench holds the code it finds. The converter model has no timing, so the delays are
round figures of the transistor runs: the offset bench's decision at 0.5 LSB overdrive (3.0 ns),
ready 0.2 ns, reset 0.3 ns, DAC settling 2.0 ns and the DAC-ready delay 3.0 ns. The SDF is
OpenSTA's, from the tt_025C_1v80 library and the gate netlist, for the cells that the rtl names at
its top level. The bench's expected code is the ideal transfer with the trim residue and the
model's Cs, so a random level a few microvolts from a transition is judged as the model converts
it. With these a conversion takes at most 59.1 ns from the sample edge to DONE, against 62.7 ns
on transistors at tt_1v80_27C.

### Logic bench and reset test

`benches/logic.py` is the `logic` command bench. It compiles and runs two Icarus simulations and
prints `failures` and `unknown_outputs`. The self-checking bench (`benches/logic_tb.sv`) drives
the model and checks DATA and DONE against the ideal transfer of the trimmed converter,
floor((Vdiff / LSB + residual offset) Cs / 768 Cu) + 128 clipped to 0 and 255, with the offset
left by the trim code and the model's Cs. Each case that fails is printed by name.

| Cases | Count | Checks |
|---|---:|---|
| release_clk_low | 1 | RST_N released with CLK low after power-up: no CLKC edge in 300 ns, DONE low, DATA 0 |
| level_00 to level_47 | 48 | ±0.62 V, the centres of codes 0, 127, 128 and 255, and 42 random levels up to ±0.65 V: DATA equals the ideal code, DONE rises within 300 ns and at least 0.5 ns after DATA, and falls within 5 ns of CLK rising |
| abandoned, after_abandoned | 2 | CLK rises 20 ns after the sample edge: the comparator stops, DONE stays low, DATA keeps the old word; the next conversion is right |
| reset_mid_conversion, after_reset | 2 | RST_N low 20 ns into a conversion clears DATA and DONE and stops CLKC; its release with CLK low starts nothing; the next conversion is right |
| late_rise_-8.0ns to late_rise_+1.0ns | 91 | CLK rises in 0.1 ns steps from 8 ns before to 1 ns after the time of DONE, converting 0xAA after 0x55: DATA is wholly the old or the new word, a DONE that starts is at least 1 ns wide, and DONE never comes with the old word |
| state_sel00_phase0_fin0_rphase0_armed0 and on | 4096 | every state of the sequencer's flops (select, phase, fin, reset seen, armed), with a random code, set with CLK low: at most 8 comparator clocks and none in the last 200 ns of 400, then a right conversion |

The reset test (`benches/logic_reset_tb.sv`) simulates the gate netlist with the kit's Verilog
models (`-DFUNCTIONAL -DUNIT_DELAY=#1`), in which every flop powers up unknown. It reads all 29
output bits in reset with CLK low and high, and after releases with CLK low and high, and counts
every X or Z.

In the idle CI run of commit b217a0f (model and gate netlist), all 4240 cases passed and no
output was unknown. The converter model at tt_1v80_27C gave Cs of 768.0 units with the sampled
gain, an offset of -0.039 LSB and a trim step of 0.219 LSB in the behavioural model's terms, and
the production trim on the model held TRIM = 15. Of the 91 late rises, 62
left the old word and 29 loaded the new one, and the narrowest DONE was 2.14 ns. A power-up
state made at most 8 comparator clocks. With the planted fault (`tests/faults/capture_edge.patch`,
the capture driver a buffer, so the registers capture at the rise of READY_N) 4238 cases failed.

### Place and route

`benches/flow.py` is the `flow` command bench. It runs the kit's OpenROAD flow ($FLOW_HOME,
platform sky130hd) through routing in its run folder (`$SIGNOFF_DIR/flow`, or `build/flow`), then
extracts the routing with OpenRCX and times it once with ss_100C_1v60 and once with ff_n40C_1v95,
with the constraints of `scripts/flow/vetsar_sar.sdc` and a 5 % derate. The flow uses CORNERS =
slow fast and a hold margin of 0.05 ns, and skips timing repair after the clock stage as the
sign-off tool's notes advise.

The flow places the netlist of the project's own synthesis (`SYNTH_NETLIST_FILES`) and does not
synthesise again. Every cell and net is kept (`scripts/flow/keep_cells.tcl`), ports are not
buffered, and no clock tree is built, because the capture, result and sample clocks run through
the delay cells and drivers that the rtl instantiates and the self-timing margins were measured on
exactly those paths. The routed netlist therefore holds the same 94 cells, with the same names and
types and on nets the flow may not change, as `build/logic/vetsar_sar.spice`, which the transistor benches simulate (the
bench compares them and prints `cells_changed`, 0 in the run below). The flow adds 46 tap cells
and filler, which carry no logic. What differs is the wiring. The transistor benches simulate the logic's cells with no
wiring inside the logic and only the few wire estimates of the macro's top level, while the flow
times the extracted routing.

| Figure (run `signoff sim signoff/vetsar.toml flow --corner tt_1v80_27C`) | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|
| setup slack, ns | 0.499 | 0.244 |
| hold slack, ns | 0.291 | 0.065 |
| max slew and max capacitance violations | 0 | 0 |
| detailed routing violations | 0 | |

The tightest setup path at both corners is OUTP into the code register's MSB through the mux,
checked on the same READY_N fall that clocks it through the capture delay cell. The tightest hold
is a code flop into a result flop, whose clock comes later through the result clock gate. The
first run found 22 slew and capacitance violations at ss_100C_1v60, all on the sequencer clear,
which a nor2_1 drove into 19 flop resets and the CLKC gate. The clear now has a hand-placed buf_4
(design failure note on the sequencer clear), and the run in the table is on that netlist.

## Sign-off

The project needs the `signoff` command (installed with the machine image at /usr/local/bin). It
judges what the project builds against the locked rows in `signoff/vetsar.limits.toml` and
`signoff/vetsar_core.limits.toml`, which `signoff/vetsar.toml` (the whole converter, kind models)
and `signoff/vetsar_core.toml` (the drawn comparator core, kind analog) include. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. In the CI run of commit b217a0f,
`signoff run signoff/vetsar_core.toml` ended **SIGNOFF PASS** (drc, lvs, pex, the offset rows at
every corner and both planted faults caught), and `signoff run signoff/vetsar.toml` ended
**SIGNOFF OPEN**: its one failing item, the sampled gain, is on the pending list, so Vetsar is not
signed off.

## Use

The datasheet, `doc/datasheet.md`, describes the macro for integrators: ports, timing, operating
conditions, electrical characteristics at each corner, production trim, behaviour at mode
changes, area and the views that come with it.

On a fresh machine with the EDA tools and the PDK (ngspice, xschem, Yosys with read_slang, Magic,
Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`), two commands do all the set-up:

    make convert    # builds everything, converts the 16-level DC set at tt_1v80_27C on transistors, prints the codes
    make test       # builds everything and runs the project's tests

`make all` builds into `build/`: the netlists of the xschem leaves, the layout of the comparator
core, the DAC array from its script, and the logic. `.ci/run` installs what it uses, builds,
checks that the committed DAC array equals its generator's output, prints the pending list, runs
`signoff run` on every configuration in `signoff/`, and runs `make test`.

One bench at one corner, while designing:

    signoff sim signoff/vetsar.toml converter --corner ss_1v62_m20C

The converter bench runs its conversions in parallel, four at a time by default (`VETSAR_JOBS`).

The model bench (`signoff sim signoff/vetsar.toml model --corner C`) takes under a minute of one
core and leaves the model's parameters in `model_parameters.json` in its run folder, which
`vetsar.model.load` reads for longer studies on the model.

Runs too long for CI are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | the converter bench at the eight crossings of supply and temperature, with `signoff sim ... --at vdd=V --at temp=T` on the corner of the same process | `doc/crossings.md` |
| `make clk_rise_sweep` | one conversion with CLK rising at 0.1 ns steps over its end, at tt_1v80_27C and at ff, 1.98 V, -20 C | `doc/clk_rise_sweep.md` |
| `make layout-image` | the picture of the comparator core's layout | `doc/core_layout.png` |
| `make plots` | the model bench and the converter bench at tt_1v80_27C, then the datasheet's plots | `doc/linearity.png`, `doc/spectrum.png`, `doc/conversion.png` |
| `make power_blocks` | the power bench's deck on a copy of the top level with a supply for each block, core extracted | a table on the terminal, typed into the datasheet |
| `make extract` | C-only netlists of the three drawn cells, for integrators | `build/extract/*.spice` (not committed) |

In the crossings run of commit ce5035e (comparator core extracted, other blocks schematic), made
as the load of the loaded CI run below, every project margin row held at every crossing. The
tightest were DONE after DATA, 0.58 ns at ss, 1.98 V, -20 C, setup, 0.234 ns at the same crossing,
and settling, 43.9 % at ff, 1.98 V, 85 C. The longest conversion was 101.5 ns at ss, 1.62 V,
-20 C. The worst code error was 1 LSB at every crossing, from the gain at the end levels. The dac,
noise and offset benches were run once at each crossing on an earlier design of the same blocks
(`doc/crossings_blocks.md`): every row holds there, and the sampled gain reaches -0.68 % at ff,
1.62 V, 85 C.

## Simulation time

CI's wall time for the whole of `.ci/run`, in a clean clone with an empty HOME on this machine's
8 cores (`time bash .ci/run`), was:

| Run | Commit | Wall time | CPU time |
|---|---|---|---|
| idle | b217a0f | 38 min 52 s | 246 min |
| loaded, see below | ce5035e | 44 min 23 s | 227 min |

The loaded run's commit differs from the idle run's only in a design failure note and in one deck
writer that writes the same decks. In the loaded run, `make crossings` with four conversions at a
time kept four cores busy for the first 41 min 51 s, and nothing else ran in the last 2 min 32 s. Both configurations ended as in the idle run (SIGNOFF OPEN
and SIGNOFF PASS), and no bench reached its time limit. The longest runs were a trimmed run of
13 min 5 s (limit 30), the converter bench at ss_1v62_m20C at 9 min 17 s (limit 25) and the power
bench at 8 min 24 s (limit 15).

In the idle run the spec rows of `signoff/vetsar.toml` took 24 min 51 s and its two planted faults
37 s, and the drawn core's offset rows took 4 min 3 s and its two planted faults 9 min 3 s. The 30
minutes that CI aims at are **not met**, and the item stands as `ci_time` in `signoff/pending`
with its three attempts. The back-to-back deck of the trimmed bench holds its fine step only
inside each conversion window, which made a trimmed run 1.56 times cheaper (design failure note on
the back-to-back deck). The offset bench predicts each trim code's offset from the bit weights (131
decisions a sample against 174, and 155 against 447 under the planted wide unit), the dac bench's
90 mismatch runs end at 256 ns with the sampled gain in a nominal bench of its own, and the trim
search of the trimmed bench stops each conversion at the MSB while its conversion windows close at
DONE (design failure notes on the offset sweep and on the back-to-back deck). The drawn core's
faults fell from 18 min to 9 min. The model, logic and flow benches, the model's block simulations
in the converter bench and the two new faults came in the same time, so the whole of CI fell from
43 min 30 s (commit 7b42594) to 38 min 52 s. Running the two configurations side by side was
tried and dropped (design failure note on running the sign-off configurations side by side).

The plan also budgets one conversion of the whole converter at 20 s of one core. On the design of
commit 8afb38f, one conversion at ss_1v62_m20C (code 127, common mode VDD/2 - 0.1 V) took 7,735
Newton iterations, 15 to 32 s of one core. About 1,100 of the macro's 1,200 transistors are the
logic's kit cells, and each Newton iteration evaluates them all. Four attempts are in the design
failure note on run time, and the item stands as `conversion_cost` in `signoff/pending`.

Each bench's time-out in `signoff/vetsar.toml` is at least three times its idle run, measured one
bench at a time with `signoff sim ... -j 1` at the bench's slowest corner (design of commit
3205667, schematic core). Other simulations shared the host during these runs (load average 1.5 to
5), so the times are upper bounds of an idle run. The reset bench took 3 min 31 s to 4 min 8 s at
the three corners, and the offset bench about 45 s a sample at ss_1v62_m20C on the extracted core. On the drawn core the trimmed bench's runs took up to
9 min 14 s in the idle CI run, where they shared the cores with the rest of the spec check, so its
limit is 30 minutes.

| Bench | Corner | Run measured | Time | Longest run in the idle CI run | minutes |
|---|---|---|---|---|---|
| converter | ss_1v62_m20C | 22 conversions and the model's block simulations, `VETSAR_JOBS=2`, host shared (load average 5), commit 0235b30 | 8 min 12 s | 8 min 49 s | 25 |
| model | ss_1v62_m20C | block simulations at the corner and at typical, trim, spectrum and ramp on the model, commit 92b66d7, host shared | 40 s | 43 s | 3 |
| trimmed | ss_1v62_m20C | nominal: trim search at tt to the MSB and 8 levels back to back, extracted core | 6 min 12 s to 7 min 50 s | 10 min 57 s (ff, a mismatch sample) | 30 |
| power | tt_1v80_27C | 4.25 us | 4 min 14 s | 7 min 33 s | 15 |
| reset | ss_1v62_m20C | power-up release and emptied start | 4 min 8 s | 5 min 13 s | 15 |
| standby | tt_1v80_27C | clock stopped low, then high | 81 s | 2 min 56 s | 10 |
| dac | ss_1v62_m20C | a mismatch sample, 256 ns, two one after the other | 7.9 s | 30 s | 2 |
| dac_gain | ss_1v62_m20C | nominal, 700 ns | 17 to 27 s | 20 s | 2 |
| noise | all three | both rows | 7.6 to 7.9 s | 15 s | 2 |
| offset | ss_1v62_m20C | a sample, extracted core | 38 to 47 s | 44 s | 20 |
| logic | none | the model's block simulations at tt, 4240 cases and the reset test | 61 s | 47 s | 4 |
| flow | none | place, route, extraction and two timing runs, 2 cores | 57 s | 68 s | 10 |

In the idle CI run a bench shares the 8 cores with up to seven others, and each converter run
starts four conversions of its own, so its runs are longer than the idle runs of the fourth
column. The logic bench was timed with `signoff sim signoff/vetsar.toml logic --corner
tt_1v80_27C -j 1` at commit 526a97b while the CI run of commit 5008dee loaded the host; the
flow bench with `-j 2` while other work kept the load average at 4.5 to 6. The trimmed, dac,
dac_gain and offset rows were measured on the design of commit 7b42594 with the benches as they
are now, once alone and once beside two other runs of the same bench. Other simulations shared the
host, and the alone runs were the slower ones, so the ranges give the spread of the host rather
than of the benches. Before this change a dac mismatch run simulated 700 ns and took 18.3 s, an
offset sample took 50 s, and a conversion of the trim search ran to DONE in about 25 s, against 8
to 11 s now (design failure notes on the offset sweep and on the back-to-back deck).

## Layout of the tree

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, each device with the reason for its size |
| `spice/` | hand-written levels above the leaves, and the generated DAC array |
| `rtl/` | the logic in SystemVerilog |
| `verilog/` | the behavioural model of the macro, around the rtl |
| `scripts/` | DAC array generator, Yosys script, gate-to-SPICE writer, layout script of the comparator core, crossings runner |
| `scripts/flow/` | the logic's constraints and the flow's step scripts |
| `benches/` | ngspice decks, the command benches (converter, trimmed, offset, model, logic, flow) with the logic's testbenches, and the CLK-rise sweep of `make clk_rise_sweep` |
| `vetsar/` | measurement code: code extraction, ideal transfer, margins, settling, offset search, trim procedure; the converter model, its block simulations, and linearity and spectrum figures |
| `tests/` | tests of the measurement code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the review's findings, fixes and covering runs |
| `doc/clk_rise_sweep.md`, `doc/crossings.md` | the tables that `make clk_rise_sweep` and `make crossings` write |
| `doc/crossings_blocks.md` | the block benches at the crossings, typed from their runs |
| `doc/core_layout.png` | the comparator core's layout, as `make layout-image` draws it |
| `doc/failures/` | one note per design failure met, with its cause and fix |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
