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

Every figure in this section comes from the CI run of commit 7b42594 (`signoff run` on both
configurations inside `.ci/run`, in a clean clone with an empty HOME; its `spec/table.md`,
`spec/values.csv` and the benches' logs), unless a line names another run. The comparator core
(comparator, trim array and ready detector) is the **extracted** layout, C only, in every bench
that holds it, which is every bench below. The switch, drivers, DAC array, DAC-ready delay and
logic are their **schematics** with estimated wire loads, the logic as kit cells. No figure comes
from a model, which is not built yet. signoff's own table labels the rows of the whole converter
"on the schematic", because that configuration still holds schematic blocks.

| Row | Limit | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | Status |
|---|---|---|---|---|---|
| function_typical: worst code error, 16 DC levels plus 6 at VDD/2 ± 0.1 V | ≤ 1 LSB | 0 | 1 (printed) | 1 (printed) | met; the row holds at tt alone |
| function_corners: worst code error, trimmed at tt and held, 8 levels back to back, 3 mismatch samples | ≤ 2 LSB | 0 | 1 | 1 | met |
| function_sequence (project row): the same, nominal devices | ≤ 2 LSB | 0 | 1 | 1 | met |
| conversion_time: sample edge to DONE, longest of 22 conversions | ≤ 250 ns | 62.7 | 102.5 | 48.6 | met |
| dnl_mid_sigma: 30 mismatch samples | ≤ 0.17 LSB | 0.038 | 0.036 | 0.040 | met |
| offset_trimmed: 20 samples, trimmed at tt, code held | ±1.5 LSB | 0.005 to 0.180 | -0.220 to 0.570 | -0.195 to 0.314 | met |
| trim_step: largest step, 20 samples | ≤ 0.5 LSB | 0.237 | 0.219 | 0.256 | met |
| input_noise: kT/C plus comparator, .noise estimate | ≤ 0.3 LSB rms | 0.026 | 0.025 | 0.026 | met |
| input_noise_high_common_mode: VDD/2 + 0.1 V, .noise estimate | ≤ 0.3 LSB rms | 0.027 | 0.023 | 0.027 | met |
| supply_power: 2 MS/s, eight conversions | ≤ 100 uW | 56.4 | | | met |
| standby_current: clock stopped low, then high | ≤ 500 nA | 4.1 | | | met |
| standby_current_stretch | ≤ 100 nA | 4.1 | | | met (stretch) |
| model_agreement | ≤ 1 LSB | | | | not measured: no model yet (pending) |
| enob_model | ≥ 7.7 bits | | | | not measured: no model yet (stretch) |
| logic_bench, logic_reset, flow rows | | | | | not measured: not built yet (pending) |
| capture_margin (project row) | ≥ 0.1 ns | 0.377 | 0.664 | 0.265 | met |
| setup_margin (project row) | ≥ 0.1 ns | 0.528 | 0.289 | 0.439 | met |
| settle_margin (project row) | ≥ 30 % | 85.3 | 68.1 | 43.7 | met |
| done_after_data (project row) | ≥ 0.5 ns | 1.13 | 0.85 | 0.82 | met |
| reset_clocks (project row): CLKC edges after RST_N is released with CLK low, after a supply ramp | 0 | 0 | 0 | 0 | met |
| reset_current (project row): supply current 1 us after that release | ≤ 500 nA | 1.8 | 227.7 | 14.8 | met |
| empty_select_current (project row): supply current after a start with the select register emptied by .ic | ≤ 500 nA | 3.0 | 228.6 | 15.3 | met |
| sampled_gain (project row): DAC gain as the comparator decides, nominal devices, `signoff sim signoff/vetsar.toml dac_gain --samples 0` on the design of commit 7b42594 | ±0.55 % | +0.00 | +0.60 | -0.67 | not met (pending) |

Notes on these figures:

- At ss_1v62_m20C and ff_1v98_85C the converter bench reads some end levels one code off, in
  opposite directions. This is gain: the top-plate parasitic does not follow the MIM corners, and
  the switch leaves a level-dependent charge on the top plates (design failure note on the gain
  across corners). function_typical holds at tt alone by its definition, and function_corners
  allows 2 LSB.
- The reset current at ss_1v62_m20C is the leakage of the kit's dlygate4sd3_1 delay cells, about
  38 nA each there. The standby row is stated at tt_1v80_27C, where the macro draws 4.1 nA.
- The conversion at ss_1v62_m20C grew from 82.0 ns on the previous design to 102.5 ns, because
  the extracted Di wiring slows the first stage and the sequencer now sees CLK a delay cell late.
- The sampled gain misses the plan's budget at ss_1v62_m20C and ff_1v98_85C (design failure note on
  the gain across corners). Its row has the dac_gain bench to itself, which runs at nominal
  devices, so that the 90 mismatch runs of the dac bench stop at 256 ns. Rerun that way
  (`signoff sim signoff/vetsar.toml dac`), dnl_mid_sigma gave the figures above to every printed
  digit.

Other figures printed by the benches in the same CI run (tt_1v80_27C unless named):

| Figure | Value | Bench |
|---|---|---|
| top-plate capacitance, one side | 4159 fF (own run, nominal) | dac |
| untrimmed offset, 20 samples | sigma 0.73 LSB, mean 0.21 LSB | offset |
| trim codes chosen, 20 samples | 10 to 25 | offset |
| comparator decision at 0.5 LSB overdrive | 2.84 to 3.03 ns tt, 4.10 to 4.40 ns ss, 2.47 to 2.60 ns ff | offset |
| DAC error at each re-arm, gain included | 0.70 LSB tt, 1.11 LSB ss, 0.15 LSB ff | converter |

The offset bench prints the untrimmed offset at tt_1v80_27C that its production trim sees, and
it reads the same 20 values in the runs at every corner, which shows that one seed draws the same
die in the corner header and in the typical header that the bench builds.

`make clk_rise_sweep` sweeps the CLK rise over the end of one conversion at tt_1v80_27C and at
ff, 1.98 V, -20 C, and writes `doc/clk_rise_sweep.md` (schematic core, logic of commit 4cd6f9b).
Every point read the old or the new word, and the narrowest DONE was 1.16 ns, at the fast crossing.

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

## Sign-off

The project needs the `signoff` command (installed with the machine image at /usr/local/bin). It
judges what the project builds against the locked rows in `signoff/vetsar.limits.toml` and
`signoff/vetsar_core.limits.toml`, which `signoff/vetsar.toml` (the whole converter, kind models)
and `signoff/vetsar_core.toml` (the drawn comparator core, kind analog) include. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. In the CI run of commit 7b42594,
`signoff run signoff/vetsar_core.toml` ended **SIGNOFF PASS** (drc, lvs, pex, the offset rows at
every corner and both planted faults caught), and `signoff run signoff/vetsar.toml` ended
**SIGNOFF OPEN**: every failing item there is on the pending list, so Vetsar is not signed off.

## Use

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

Runs too long for CI are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | the converter bench at the eight crossings of supply and temperature, with `signoff sim ... --at vdd=V --at temp=T` on the corner of the same process | `doc/crossings.md` |
| `make clk_rise_sweep` | one conversion with CLK rising at 0.1 ns steps over its end, at tt_1v80_27C and at ff, 1.98 V, -20 C | `doc/clk_rise_sweep.md` |
| `make layout-image` | the picture of the comparator core's layout | `doc/core_layout.png` |

In the crossings run of commit 11bb940 (comparator core extracted, other blocks schematic) every
project margin row held at every crossing. The tightest were DONE after DATA, 0.58 ns at ss,
1.98 V, -20 C, and settling, 43.7 % at ff, 1.98 V, 85 C. The longest conversion was 102.5 ns at ss,
1.62 V, -20 C. The worst code error was 1 LSB at every crossing, from the gain at the end levels.
The dac, noise and offset benches were also run once at each crossing (`doc/crossings_blocks.md`):
every row holds there, and the sampled gain reaches -0.68 % at ff, 1.62 V, 85 C.

## Simulation time

CI's wall time for the whole of `.ci/run`, in a clean clone with an empty HOME on this machine's
8 cores (`time bash .ci/run`, commit 7b42594 idle, commit 11bb940 loaded, which differs from it only in
documentation), was:

| Run | Wall time | CPU time |
|---|---|---|
| idle | 43 min 30 s | 251 min |
| loaded, see below | 53 min 8 s | 266 min |

In the loaded run, `make crossings` with four conversions at a time kept four cores busy for the
first 36 minutes. Nothing else ran for the next 10 minutes, and four `sha256sum /dev/zero`
processes kept four cores busy for the last 10 minutes. Both configurations ended as in the idle
run (SIGNOFF OPEN and SIGNOFF PASS), and no bench reached its time limit.

The idle run took 21 min for the spec rows of `signoff/vetsar.toml`, 4 min for the offset rows of
the drawn core, and 18 min for its two planted faults, of which the trim-unit fault reruns the
offset bench's 60 runs. The 30 minutes that CI aims at are **not met**, and the item stands as
`ci_time` in `signoff/pending`. The back-to-back deck of the trimmed bench holds its fine step only
inside each conversion window, which made a trimmed run 1.56 times cheaper (design failure note on
the back-to-back deck).

Four later changes cut the work without touching a circuit. The offset bench predicts each trim
code's offset from the bit weights (131 decisions a sample against 174, and 155 against 447 under
the planted wide unit). The dac bench's 90 mismatch runs end at 256 ns, and the sampled gain has
a nominal bench of its own. The trim search of the trimmed bench stops each conversion at the
MSB, and its conversion windows close at DONE (design failure notes on the offset sweep and on the
back-to-back deck). `.ci/run` has not been run whole since. An estimate scaled from the run
durations of the CI run of commit 7b42594, not a measurement, puts the spec rows of
`signoff/vetsar.toml` at about 14 min of the 8 cores, against 21 min.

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

| Bench | Corner | Run measured | Time | minutes |
|---|---|---|---|---|
| converter | ss_1v62_m20C | 22 conversions, `VETSAR_JOBS=2` | 4 min 11 s | 20 |
| trimmed | ss_1v62_m20C | nominal: trim search at tt to the MSB and 8 levels back to back, extracted core | 6 min 12 s to 7 min 50 s | 30 |
| power | tt_1v80_27C | 4.25 us | 4 min 14 s | 15 |
| reset | ss_1v62_m20C | power-up release and emptied start | 4 min 8 s | 15 |
| standby | tt_1v80_27C | clock stopped low, then high | 81 s | 5 |
| dac | ss_1v62_m20C | a mismatch sample, 256 ns, two one after the other | 7.9 s | 2 |
| dac_gain | ss_1v62_m20C | nominal, 700 ns | 17 to 27 s | 2 |
| noise | all three | both rows | 7.6 to 7.9 s | 2 |
| offset | ss_1v62_m20C | a sample, extracted core | 38 to 47 s | 20 |

The trimmed, dac, dac_gain and offset rows were measured on the design of commit 7b42594 with the
benches as they are now, once alone and once beside two other runs of the same bench. Other
simulations shared the host, and the alone runs were the slower ones, so the ranges give the
spread of the host rather than of the benches. Before this change a dac
mismatch run simulated 700 ns and took 18.3 s, an offset sample took 50 s, and a conversion of the
trim search ran to DONE in about 25 s, against 8 to 11 s now (design failure notes on the offset
sweep and on the back-to-back deck).

## Layout of the tree

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, each device with the reason for its size |
| `spice/` | hand-written levels above the leaves, and the generated DAC array |
| `rtl/` | the logic in SystemVerilog |
| `scripts/` | DAC array generator, Yosys script, gate-to-SPICE writer, layout script of the comparator core, crossings runner |
| `benches/` | ngspice decks and the command benches (converter, trimmed, offset), and the CLK-rise sweep of `make clk_rise_sweep` |
| `vetsar/` | measurement code: code extraction, ideal transfer, margins, settling, offset search, trim procedure |
| `tests/` | tests of the measurement code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the review's findings, fixes and covering runs |
| `doc/clk_rise_sweep.md`, `doc/crossings.md` | the tables that `make clk_rise_sweep` and `make crossings` write |
| `doc/crossings_blocks.md` | the block benches at the crossings, typed from their runs |
| `doc/core_layout.png` | the comparator core's layout, as `make layout-image` draws it |
| `doc/failures/` | one note per design failure met, with its cause and fix |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
