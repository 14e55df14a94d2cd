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

All figures below are from the **schematic** (transistors with junction areas and estimated wire
loads, logic as kit cells), none from an extracted layout or a model: no block was drawn at that
commit and the model is not built. The comparator core has been drawn since, and its own figures
are in the section on its layout below. Unless a line says otherwise, the figures come from the CI run of commit
be4f777: `signoff run signoff/vetsar.toml` inside `.ci/run`, in a clean clone with an empty HOME
(its `spec/table.md`, `spec/values.csv` and the benches' logs). `signoff run` runs the mismatch
rows (function_corners, dnl_mid_sigma, offset_trimmed, trim_step) at tt_1v80_27C only.

| Row | Limit | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Status |
|---|---|---|---|---|---|
| function_typical: worst code error, 16 DC levels plus 6 at VDD/2 ± 0.1 V | ≤ 1 LSB | 0 | 1 (printed, see below) | 1 (printed) | met; the row holds at tt alone |
| function_corners: worst code error, trimmed, 8 levels back to back, 3 mismatch samples | ≤ 2 LSB | 1 | 1 (own run, see below) | 2 (own run, see below) | met |
| function_sequence (project row): the same 8 levels back to back, nominal devices, trimmed at tt | ≤ 2 LSB | 0 | 1 | 1 | met |
| conversion_time: sample edge to DONE, longest of 22 conversions | ≤ 250 ns | 52.3 | 82.0 | 40.8 | met |
| dnl_mid_sigma: 30 mismatch samples | ≤ 0.17 LSB | 0.040 | | | met |
| offset_trimmed: 20 samples, trimmed at tt, held | ±1.5 LSB | 0.02 to 0.34 | | | met |
| trim_step: largest step, 20 samples | ≤ 0.5 LSB | 0.394 | | | met |
| input_noise: kT/C plus comparator, .noise estimate | ≤ 0.3 LSB rms | 0.030 | 0.027 | 0.030 | met |
| input_noise_high_common_mode: VDD/2 + 0.1 V, .noise estimate | ≤ 0.3 LSB rms | 0.028 | 0.029 | 0.028 | met |
| supply_power: 2 MS/s, eight conversions | ≤ 100 uW | 46.2 | | | met |
| standby_current: clock stopped low, then high | ≤ 500 nA | 4.0 | | | met |
| standby_current_stretch | ≤ 100 nA | 4.0 | | | met (stretch) |
| model_agreement | ≤ 1 LSB | | | | not measured: no model yet (pending) |
| enob_model | ≥ 7.7 bits | | | | not measured: no model yet (stretch) |
| logic_bench, logic_reset, flow rows | | | | | not measured: not built yet (pending) |
| capture_margin (project row) | ≥ 0.1 ns | 0.379 | 0.665 | 0.265 | met |
| setup_margin (project row) | ≥ 0.1 ns | 0.248 | 0.244 | 0.124 | met |
| settle_margin (project row) | ≥ 30 % | 57.7 | 59.1 | 41.9 | met |
| done_after_data (project row) | ≥ 0.5 ns | 1.11 | 0.84 | 0.81 | met |

Notes on these figures:

- At ss_1v62_m20C and ff_1v98_85C the converter bench reads the end levels one code off, in
  opposite directions (ss: 9 for 8, 247 for 248; ff: 7 for 8, 249 for 248). This is gain: the
  top-plate parasitic does not follow the MIM corners. function_typical holds at tt alone by its
  definition, and function_corners allows 2 LSB.
- function_corners at ss_1v62_m20C and ff_1v98_85C comes from `signoff sim signoff/vetsar.toml
  trimmed --corner C` on the design of this table (the run of that command before commit be4f777,
  which changed only the configuration). The trim codes were 13, 18
  and 16 on the three samples. The worst code errors were 1, 1 and 1 LSB at ss_1v62_m20C, and 2, 1
  and 1 LSB at ff_1v98_85C. At ff, sample 1 read 6 for level 8: the gain's one code and the
  trimmed offset's residue add up, and the 2 LSB limit is met with nothing to spare.

Other figures printed by the benches in the same CI run (schematic, tt_1v80_27C unless named):

| Figure | Value | Bench |
|---|---|---|
| top-plate capacitance, one side | 4165 fF | dac |
| DAC gain error | +0.37 % (30 samples: +0.36 to +0.39 %) | dac |
| MSB settling to 0.25 LSB | 1.80 ns | dac |
| untrimmed offset, 20 samples | sigma 0.58 LSB, mean 0.04 LSB | offset |
| trim codes chosen, 20 samples | 12 to 18 | offset |
| trim gain | -0.35 | offset |
| comparator decision at 0.5 LSB overdrive | 2.15 ns at most | offset |
| noise parts, ff_1v98_85C | kT/C 0.012 LSB, comparator 0.027 LSB | noise |
| standby, clock low / clock high | 4.0 nA / 3.6 nA | standby |
| DAC error at each re-arm | 0.51 LSB (tt), 1.00 LSB (ss), 1.02 LSB (ff), gain included | converter |
| trimmed bench, trim codes of the 3 samples | 13, 18, 16 | trimmed |

Reset and end of conversion, from the **schematic**, on the logic of commit c04034a (the logic has
not changed since 8b19dca): the reset rows from `signoff sim signoff/vetsar.toml reset --corner C`,
and the converter figures from `signoff sim signoff/vetsar.toml converter --corner tt_1v80_27C`.
These are own runs, not the CI run of the table above.

| Row or figure | Limit | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|---|
| reset_clocks: CLKC edges after RST_N is released with CLK low, after a supply ramp | 0 | 0 | 0 | 0 |
| reset_current: supply current 1 us after that release | ≤ 500 nA | 2.6 | 228 | 15.8 |
| empty_select_current: supply current after a start with the select register emptied by .ic | ≤ 500 nA | 2.4 | 228 | 14.7 |
| converter: codes, conversion time, capture, setup, settling, DONE after DATA | | 22 of 22 ideal, 50.4 ns, 0.365 ns, 0.247 ns, 55.4 %, 1.13 ns | | |

The emptied start clocks the comparator once and then stands by. `make clk_rise_sweep` sweeps the
CLK rise over the end of one conversion at tt_1v80_27C and at ff, 1.98 V, -20 C, and writes
`doc/clk_rise_sweep.md`. Every point reads the old or the new word, and the narrowest DONE is
1.16 ns, at the fast crossing.

Open items, each with its reason, are in `signoff/pending`, which CI prints.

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

The picture is `make layout-image` on the GDS of this commit: vetsar_cmp, vetsar_trim and
vetsar_ready from left to right, labels hidden.

| Cell | Size, um | Area, um² |
|---|---|---|
| vetsar_cmp | 27.40 x 45.89 | 1,257.4 |
| vetsar_trim | 81.45 x 30.72 | 2,502.1 |
| vetsar_ready | 6.80 x 14.22 | 96.7 |
| core, sum | | 3,856.2 |

The sizes are the bounding boxes of the GDS, and the areas equal the figures that the LVS check
prints in `signoff run signoff/vetsar_core.toml --only drawn`.
That run passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex on all three cells.

The offset bench on the **extracted** core (C only), `signoff sim signoff/vetsar_core.toml offset
--corner C`, 20 mismatch samples, on the layout of commit 53a3465. The schematic columns are the
same bench in the CI run of commit be4f777 at tt_1v80_27C (see Results), and `--schematic` at
ss_1v62_m20C on commit ee5a7c0.

| Figure | tt, extracted | ss, extracted | ff, extracted | tt, schematic | ss, schematic |
|---|---|---|---|---|---|
| offset_trimmed, LSB | 0.005 to 0.180 | -0.220 to 0.570 (17 samples) | -0.195 to 0.314 | 0.02 to 0.34 | -0.189 to 0.461 |
| trim_step, LSB | 0.231 to 0.238 | 0.213 to 0.219 (17 samples) | 0.250 to 0.256 | 0.394 at most | 0.444 to 0.456 |
| untrimmed offset sigma, LSB | 0.75 | | 0.70 | 0.58 | 0.78 |
| trim codes chosen | 10 to 25 | 10 to 25 | 10 to 25 | 12 to 18 | 12 to 18 |
| decision at 0.5 LSB overdrive, ns | 2.85 to 3.03 | 4.14 to 4.41 | 2.47 to 2.60 | 2.15 at most | 2.05 to 2.15 |

At ss_1v62_m20C three samples of the extracted core stop the bench with no clean decision, so both
rows stay on the pending list. The wiring adds about 31 fF to each Di node in the comparator and
25 fF in the trim array, against the 4 fF that the schematic estimated, which lowers the trim step
and slows the decision. The design failure note on the drawn wiring gives the parts and the next
step. The extraction leaves 0.4 fF more on DIP than on DIN.

The converter bench with the extracted core and the other blocks from their schematics,
`signoff sim signoff/vetsar.toml converter --corner ff_1v98_85C` on commit 7c440e2, gave a code error of
1 LSB, a conversion time of 46.7 ns, capture margin 0.276 ns, setup margin 0.150 ns, settling
margin 37.9 % and DONE after DATA 0.81 ns, all within their rows.

## Sign-off

The project needs the `signoff` command (installed with the machine image at /usr/local/bin). It
judges what the project builds against the locked rows in `signoff/vetsar.limits.toml`, which
`signoff/vetsar.toml` includes. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. Today `signoff run signoff/vetsar.toml` ends **SIGNOFF OPEN**: every failing item is on the
pending list, and Vetsar is not signed off.

## Use

On a fresh machine with the EDA tools and the PDK (ngspice, xschem, Yosys with read_slang, the
sky130A kit under `$PDK_ROOT`, and `signoff`), two commands do all the set-up:

    make convert    # builds everything, converts the 16-level DC set at tt_1v80_27C on transistors, prints the codes
    make test       # builds everything and runs the project's tests

`make all` builds into `build/`: the netlists of the xschem leaves, the DAC array from its script,
and the logic. `.ci/run` installs what it uses, builds, checks that the committed DAC array equals
its generator's output, prints the pending list, runs `signoff run` on every configuration in
`signoff/`, and runs `make test`.

One bench at one corner, while designing:

    signoff sim signoff/vetsar.toml converter --corner ss_1v62_m20C

The converter bench runs its conversions in parallel, four at a time by default (`VETSAR_JOBS`).

`make crossings` runs the converter bench at the eight crossings of the supply and temperature
ranges, one after another with `signoff sim ... --at vdd=V --at temp=T` on the corner of the same
process, and writes `doc/crossings.md`. Every project margin row held at every crossing in the run
of commit 0310588 (schematic); the worst settling margin was 49.8 % at ss, 1.98 V, -20 C and the
smallest DONE-after-DATA gap 0.57 ns there.

## Simulation time

The plan budgets one conversion of the whole converter at 20 s of one core, so that all of CI
fits in 30 minutes on 8 cores. That budget is **not met**:

- One conversion at ss_1v62_m20C (code 127, common mode VDD/2 - 0.1 V, 10 ns of tracking and the
  conversion up to DONE) takes 7,735 Newton iterations. That was 15, 29, 32 and 30 s of one core
  in four runs of `ngspice -b` on the converter bench's deck, with nothing else running. The speed
  of this host varies that much from hour to hour, so the iteration count is the better measure.
- About 1,100 of the macro's 1,200 transistors are the logic's kit cells (83 cells), and each
  Newton iteration evaluates them all. The step that gives accurate margins is in the design
  failure note on the simulator's step.
- Four attempts and the next step are in the design failure note on run time. The item stands as
  `conversion_cost` in `signoff/pending`.

CI's wall time is 13 min 37 s for the whole of `.ci/run`, in a clean clone with an empty HOME on
this machine's 8 cores (`time bash .ci/run`, commit be4f777). The spec check of `signoff run` took
809 s of that, and the whole run used 86 min of CPU. The converter bench runs its 22 conversions
four at a time at each corner.

That run judged function_corners at tt_1v80_27C alone. With the row at all three corners the
trimmed bench runs twelve times (three samples and the nominal run of function_sequence at each
corner), so its back-to-back deck now holds the fine step only inside each conversion window (see
the design failure note on the back-to-back deck). CI has not been timed again since.

Each bench's time-out in `signoff/vetsar.toml` is at least three times its idle run, measured one
bench at a time with `signoff sim ... -j 1` at the bench's slowest corner (schematic, design of
commit 3205667). Other simulations shared the host during these runs (load average 1.5 to 5), so
the times are upper bounds of an idle run.

| Bench | Corner | Run measured | Time | minutes |
|---|---|---|---|---|
| converter | ss_1v62_m20C | 22 conversions, `VETSAR_JOBS=2` | 4 min 11 s | 20 |
| trimmed | ss_1v62_m20C | nominal: trim search at tt and 8 levels back to back | 5 min 19 s | 20 |
| power | tt_1v80_27C | 4.25 us | 4 min 14 s | 15 |
| standby | tt_1v80_27C | clock stopped low, then high | 81 s | 5 |
| dac | ss_1v62_m20C | two mismatch samples | 9.5 s | 2 |
| noise | all three | both rows | 7.6 to 7.9 s | 2 |

## Layout of the tree

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, each device with the reason for its size |
| `spice/` | hand-written levels above the leaves, and the generated DAC array |
| `rtl/` | the logic in SystemVerilog |
| `scripts/` | DAC array generator, Yosys script, gate-to-SPICE writer |
| `benches/` | ngspice decks and the command benches (converter, trimmed, offset), and the CLK-rise sweep of `make clk_rise_sweep` |
| `vetsar/` | measurement code: code extraction, ideal transfer, margins, settling, offset search, trim procedure |
| `tests/` | tests of the measurement code; inputs in `tests/cases/` |
| `doc/design_review.rst` | the review's findings, fixes and covering runs |
| `doc/clk_rise_sweep.md` | the CLK-rise sweep's table, as `make clk_rise_sweep` writes it |
| `doc/failures/` | one note per design failure met, with its cause and fix |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
