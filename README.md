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
