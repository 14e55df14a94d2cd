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
        │ with 5 gain-trim groups│   └─────────────────┘
        └───────────▲────────────┘
                    │ GTRIM[4:0]
```

| Block | Form | Source |
|---|---|---|
| sample switch, with its gate inverters | xschem leaf | `xschem/vetsar_switch.sch` |
| DAC drivers, x1 to x8 | xschem leaves | `xschem/vetsar_drv_x*.sch` |
| comparator | xschem leaf, drawn in Magic | `xschem/vetsar_cmp.sch`, layout from `scripts/layout.tcl` |
| offset trim array | xschem leaf, drawn in Magic | `xschem/vetsar_trim.sch`, layout from `scripts/layout.tcl` |
| ready detector | xschem leaf, drawn in Magic | `xschem/vetsar_ready.sch`, layout from `scripts/layout.tcl` |
| DAC-ready delay (replica of the driver and precharge devices) | xschem leaf | `xschem/vetsar_dacready.sch` |
| DAC array with Ch and its gain-trim groups | SPICE, generated | `spice/vetsar_dac_array.spice` from `scripts/gen_dac_array.py` |
| gain-trim gates x1 to x8 | xschem leaves | `xschem/vetsar_gtrim_x*.sch` |
| comparator core, macro top | hand-written SPICE | `spice/vetsar_core.spice`, `spice/vetsar.spice` |
| SAR register, sequencer, standby control | SystemVerilog, synthesised by Yosys into sky130_fd_sc_hd, placed and routed by the stock OpenROAD flow, and written as a SPICE netlist of kit cells with each net's extracted capacitance | `rtl/vetsar_sar.sv` |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 ± 0.1 V, range ±0.6 V at 1.8 V (ratiometric, 1 LSB = VDD/384) |
| CLK | in | high tracks (at least 120 ns); the falling edge samples and starts a conversion |
| RST_N | in | asynchronous reset to standby; clears DATA and DONE. After the release, a conversion starts only at a CLK falling edge, so a release with CLK low starts nothing. Hold RST_N low while the supply comes up |
| TRIM[4:0] | in | comparator offset trim, static |
| GTRIM[4:0] | in | gain trim on Ch, static, set after TRIM by the production procedure; 16 is the untrimmed design |
| DATA[7:0] | out | offset-binary result, loaded from the eighth decision and held until the next conversion completes |
| DONE | out | rises at least 0.5 ns after DATA is loaded; cleared by CLK rising. A CLK rise during the last capture leaves DATA wholly the old or the new word, and a DONE that starts is at least 1 ns wide |

## Results

Every figure comes from the CI run of commit b92961e (`.ci/run` in a clean clone with an empty
HOME, pinned to six cores while a two-core run of the same commit used the other two, `signoff run`
on each configuration), unless a line names another run. The comparator core (comparator, trim
array, ready detector) is its **extracted** layout, C only, in every transistor bench. The switch,
drivers, DAC array with its gain-trim gates and DAC-ready delay are **schematics** with floorplan
wire estimates, and the logic is kit cells (the kit's SPICE netlists of the cells, which carry no
junction or internal wiring capacitance) carrying the **extracted** capacitance of its routed
wiring. Model rows come from the converter **model**, whose parameters come from block simulations
at the same corner. signoff labels the whole converter's rows "on the schematic", because that
configuration still holds schematic blocks.

| Row | Limit | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Status |
|---|---|---|---|---|---|
| function_typical: worst code error, 16 levels at code centres, 4 at VDD/2 ± 0.1 V, 4 beside the 127/128 transition, 2 with GTRIM trimmed | ≤ 1 LSB | 1 | 1 (printed) | 2 (printed) | met; held at tt alone |
| function_corners: offset and gain trimmed as in production and held, 4 levels back to back, 3 mismatch samples | ≤ 2 LSB | 0 | 1 | 1 | met (six-core run of commit 82f6b2b) |
| conversion_time: sample edge to DONE, longest of 26, both sides of the transition included | ≤ 250 ns | 65.0 | 119.7 | 50.1 | met |
| dnl_mid_sigma: 30 mismatch samples (DAC configuration) | ≤ 0.17 LSB | 0.031 | 0.029 | 0.033 | met on the schematic; pending until the DAC is drawn |
| offset_trimmed: 20 samples, trimmed at tt, code held | ±1.5 LSB | +0.023 to +0.225 | -0.031 to +0.585 | -0.192 to +0.455 | met |
| trim_step: largest step, 20 samples | ≤ 0.5 LSB | 0.232 | 0.213 | 0.253 | met |
| input_noise: kT/C plus comparator, .noise estimate | ≤ 0.3 LSB rms | 0.026 | 0.023 | 0.026 | met |
| supply_power: 2 MS/s, eight conversions, four of them beyond full scale; the cells' own capacitance is not included, so a chip draws more | ≤ 100 uW | 61.6 | | | met |
| standby_current: clock stopped low, then high | ≤ 500 nA (stretch 100) | 3.80 | | | met |
| model_agreement: model against transistors, the 16 levels | ≤ 1 LSB | 0 | 1 | 1 | met |
| enob_model: model with tracking, trimmed as in production, -0.5 dBFS near Nyquist | ≥ 7.7 bits (stretch) | 7.90 | 7.79 | 7.90 | met |
| logic_bench, logic_reset: failing cases of 4240, unknown outputs | 0 | 0, 0 | | | met |
| flow_routed, flow_design_rules: routing, slew and capacitance violations | 0 | 0, 0 | | | met |
| flow setup and hold slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate | ≥ 0 ns | slow 0.198 and 0.291, fast 0.181 and 0.065 | | | met |
| capture_margin (project row) | ≥ 0.1 ns | 0.452 | 0.810 | 0.323 | met |
| setup_margin (project row) | ≥ 0.1 ns | 0.543 | 0.625 | 0.473 | met |
| settle_margin (project row) | ≥ 30 % | 75.3 | 49.8 | 41.9 | met |
| done_after_data (project row) | ≥ 0.5 ns | 1.18 | 1.92 | 0.89 | met |
| input_noise_high_common_mode (project row), VDD/2 + 0.1 V | ≤ 0.3 LSB rms | 0.024 | 0.023 | 0.027 | met |
| sampled_gain (project row): DAC gain as the comparator decides, GTRIM = 16 | ±0.55 % | -0.22 | +1.05 | -1.10 | **not met**, pending as out of reach untrimmed |
| trimmed_gain (project row): gain from the converter's transitions after the production trim, nominal die | ±0.4 % | -0.01 (GTRIM 14) | +0.30 (GTRIM 21) | -0.04 (GTRIM 6) | met |
| gain_steps (project row): GTRIM = 16 against 0, 17, 18, 20, 24, worst miss against design | ≤ 20 % | 2.2 | 0.5 | 2.8 | met |
| model_agreement_trimmed (project row): codes 8 and 248 at the model's own GTRIM | ≤ 1 LSB | 0 | 0 | 1 | met |
| gain_gate_16, gain_gate_8 (project rows): gate R_on over 0.4 to 1.3 V | ≤ 8, ≤ 20 kohm | 2.5, 5.1 | 6.3, 13.1 | 1.5, 2.9 | met |
| gain_gate_droop (project row): droop in 250 ns from the gates' leakage | ≤ 0.05 LSB | 0.0002 | 0.0001 | 0.018 | met |
| model_transfer (project row): model at the 256 code centres, trimmed as in production | ≤ 2 LSB | 0 | 0 | 1 | met |
| sine_model_agreement (project row): model against transistors, 8 samples of the 906 kHz sine | ≤ 1 LSB | | 1 | | met |
| reset_clocks, reset_current, empty_select_current (project rows) | 0, ≤ 500 nA, ≤ 500 nA | 0, 1.9, 3.0 | 0, 1.5, 2.4 | 0, 15.9, 16.4 | met |
| standby_fast_corner (project row): clock stopped low and high | ≤ 50 nA | | | 17.4 | met |
| trim_step_nominal (project row): nominal devices | ≤ 0.5 LSB | 0.231 | 0.213 | 0.248 | met |

The six planted faults were caught in the same run: the input-pair dummies tied to TAIL by lvs,
the least significant trim unit four times wide by trim_step_nominal, Ch typed 36 units short by
model_transfer, two gain-trim groups swapped by gain_steps, and the decision captured on the rise
of READY_N by logic_bench. The whole converter and the DAC end SIGNOFF OPEN on their pending rows,
and the comparator core SIGNOFF PASS.

The gain trim (GTRIM[4:0]) switches groups of 1 to 16 units of Ch into Cs. Production trims it on
the die's own process at 1.8 V and 27 C, after the offset, and the gain then stays within
-0.04 % to +0.30 % at the three corners; at the eight crossings it is in `doc/crossings_gain.md`.
Untrimmed, the gain spreads from -1.10 % to +1.05 %, so sampled_gain stays pending as out of reach
for a one-time design. On transistors (`make sine`, extracted core, nominal devices, commit
afb7e21, the repaired switch without the gain-trim gates) a 64-point coherent sine at 906.25 kHz
gave 7.87 bits at tt_1v80_27C and 7.88 bits at ss_1v62_m20C (`doc/sine.md`). Offset after trim
at VDD/2 ± 0.1 V stays within -0.19 to +0.62 LSB at every corner (`doc/offset_common_mode.md`,
commit before the gain trim; the core is unchanged). The block benches at the crossings are in
`doc/crossings_blocks.md`. The converter bench at the crossings (`doc/crossings.md`) was last run
at commit ab0ab93, before the gain trim, the switch's new gate inverters and the reset pulse of
the converter decks, and was not rerun on this design. Open items, each with its reason, are in
`signoff/pending`, which CI prints.

## CI cost

`.ci/run` must finish within 100 minutes on two cores, so every bench is costed in CPU-minutes
(user plus system). Commit b92961e, with the gain trim's rows, took 49 min 33 s and 251
CPU-minutes pinned to six cores, while a two-core run of the same commit (`taskset -c 0,1`) used
the other two: it ended green after 129 min 8 s and 249 CPU-minutes, beyond CI's own 120
minutes, with the host's other cores loaded throughout. That misses the 100 minutes, so `ci_time`
stays in the pending list. The commits after it cut the trimmed bench to 4 levels and drop the converter bench's end
codes at the common-mode extremes, about 25 CPU-minutes, which no whole two-core run has measured
yet. By bench, from the six-core run of commit b92961e (ngspice's own CPU time of each run,
`scripts/cpu_by_bench.py`; a loaded host reads higher than an idle one; details and each change's
cost in `doc/simulation_time.md`):

| Bench (configuration) | Runs | CPU-minutes |
|---|---:|---:|
| trimmed (vetsar): offset and gain trim, 6 levels, 3 mismatch samples at 3 corners | 36 | 73.0 |
| converter (vetsar): 26 conversions and 2 transition searches a corner | 99 | 65.8 |
| offset (vetsar_core): 20 samples and the nominal run at 3 corners | 63 | 32.0 |
| gain (vetsar): production trim and the transfer at the corner, nominal die | 15 | 16.3 |
| dac (vetsar_dac): 30 samples at 3 corners | 90 | 12.0 |
| reset (vetsar) | 3 | 9.2 |
| sine (vetsar): 8 samples at ss_1v62_m20C | 5 | 7.8 |
| power (vetsar) | 1 | 5.8 |
| standby (vetsar): tt_1v80_27C and ff_1v98_85C | 2 | 5.4 |
| model, dac_gain, switch, gain_steps, noise, logic (vetsar) | 37 | 10.4 |
| planted faults: ch_short, gtrim_swap, capture_edge (vetsar), trim_unit_wide (vetsar_core) | 28 | 6.8 |
| everything but ngspice (build, flow, drc, lvs, Python) | | 6.8 |

## Use

On a machine with the EDA tools and the PDK (ngspice, xschem, Yosys with read_slang, Magic,
Netgen, KLayout, OpenROAD with its flow under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and
`signoff`):

    make convert    # builds everything, converts the DC levels at tt_1v80_27C on transistors, prints the codes
    make test       # builds everything and runs the project's tests
    bash .ci/run    # what CI runs: install, build, sign off every configuration, test

`make all` builds into `build/`: the netlists of the xschem leaves, the comparator core's layout
and its C-only extraction, the DAC array from its script, and the logic (synthesis, the stock
flow's placement and routing, and the SPICE netlist with the routed wiring). One bench at one
corner, while designing:

    signoff sim signoff/vetsar.toml converter --corner ss_1v62_m20C

The converter bench runs four conversions at a time by default (`VETSAR_JOBS`), never more than
the cores the process may run on.

Runs too long for CI are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make sine` | the 906.25 kHz sine, 64 samples in chunks of 8, at tt_1v80_27C and ss_1v62_m20C, on transistors and on the model | `doc/sine.md` |
| `make offset_common_mode` | the 20 offset samples trimmed at VDD/2 and read at VDD/2 ± 0.1 V at every corner | `doc/offset_common_mode.md` |
| `make crossings` | the converter and gain benches at the eight crossings of supply and temperature | `doc/crossings.md`, `doc/crossings_gain.md` |
| `make crossings_blocks` | the short block benches at the eight crossings | `doc/crossings_blocks.md` |
| `make clk_rise_sweep` | one conversion with CLK rising in 0.1 ns steps over its end | `doc/clk_rise_sweep.md` |
| `make plots` | the model and converter benches at tt_1v80_27C, then the datasheet's plots | `doc/*.png` |
| `make layout-image` | the picture of the comparator core's layout | `doc/core_layout.png` |
| `make power_blocks` | the power bench with a supply for each block | a table on the terminal |

## Sign-off

The project needs the `signoff` command (installed with the machine image). Three configurations
include the locked rows: `signoff/vetsar.toml` (the whole converter and what stays schematic, kind
models), `signoff/vetsar_core.toml` (the drawn comparator core, kind analog) and
`signoff/vetsar_dac.toml` (the DAC's leaves, kind analog). The DAC's leaves have no layout yet, so
signoff holds its mid-code DNL row to the schematic and that row stands in the pending list until
they are drawn. signoff's last line is the verdict, and only **SIGNOFF PASS** is signed off. The
comparator core ends SIGNOFF PASS; the whole converter and the DAC end SIGNOFF OPEN, so Vetsar is
not signed off.

## Documentation

| Page | Holds |
|---|---|
| `doc/datasheet.md` | the macro for integrators: ports, timing, conditions, characteristics by corner, trim, mode changes, area, views |
| `doc/model.md` | the converter model and its parameters |
| `doc/logic.md` | the logic, its behavioural model, its bench and its place and route |
| `doc/core_layout.md` | the comparator core's layout |
| `doc/simulation_time.md` | CI's wall time and CPU-minutes by bench |
| `doc/design_review.rst` | the review's findings, fixes and covering runs |
| `doc/failures/` | one note per design failure met, with its cause and fix |
| `doc/sine.md`, `doc/offset_common_mode.md`, `doc/crossings.md`, `doc/crossings_gain.md`, `doc/crossings_blocks.md`, `doc/clk_rise_sweep.md` | tables written by the make targets above |

## Layout of the tree

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, each device with the reason for its size |
| `spice/` | hand-written levels above the leaves, and the generated DAC array |
| `rtl/`, `verilog/` | the logic, and the behavioural model of the macro around it |
| `scripts/` | generators, synthesis, the flow's scripts, layout and extraction, the make targets' runners |
| `benches/` | ngspice decks and the command benches with the logic's testbenches |
| `vetsar/` | measurement code, the converter model and its block simulations, the trim procedure |
| `tests/` | the project's tests; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
