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
            CLK ─┬──────────────────────────────────────────────┐
                 │                                              │
        ┌────────▼───────┐  TOPP   ┌──────────────┐  OUTP ┌─────▼──────────────┐
 INP ──►│ sample switch  ├────┬───►│  comparator  ├──────►│ SAR logic          │──► DATA[7:0]
        └────────────────┘    │    │  (double     │  OUTN │ (sequencer, SAR    │──► DONE
        ┌────────────────┐    │ ┌─►│   tail)      ├──┐    │  and result        │
 INN ──►│ sample switch  ├──┐ │ │  └──▲────▲──────┘  │    │  registers, DAC-   │◄── RST_N
        └────────────────┘  │ │ │     │    │Di+/Di-  │    │  ready delay,      │
                      TOPN  │ │ │ CLKC│ ┌──┴─────┐ ┌─▼──┐ │  standby control)  │
                            │ │ │     │ │ trim   │ │NOR │ │  sky130_fd_sc_hd   │
                            │ │ │     │ │ array  │ │    ├►│ READY_N            │
                            │ │ │     │ └──▲─────┘ └────┘ └──┬──────┬──────────┘
                            │ │ │     │  TRIM[4:0]           │CLKC  │DACP/DACN[7:0]
                            │ │ │     └──────────────────────┘      │
        ┌───────────────────▼─▼─┴──┐   ┌──────────────────┐       │
        │ DAC arrays P and N:      │◄──┤ DAC drivers      │◄──────┘
        │ 255 Cu binary + Ch each  │   │ (inverters x1-x8)│
        └──────────────────────────┘   └──────────────────┘
```

| Block | Form | Source |
|---|---|---|
| sample switch | xschem leaf | `xschem/vetsar_switch.sch` |
| DAC drivers, x1 to x8 | xschem leaves | `xschem/vetsar_drv_x*.sch` |
| comparator | xschem leaf | `xschem/vetsar_cmp.sch` |
| offset trim array | xschem leaf | `xschem/vetsar_trim.sch` |
| ready detector | xschem leaf | `xschem/vetsar_ready.sch` |
| DAC array with Ch | SPICE, generated | `spice/vetsar_dac_array.spice` from `scripts/gen_dac_array.py` |
| comparator core, macro top | hand-written SPICE | `spice/vetsar_core.spice`, `spice/vetsar.spice` |
| SAR register, sequencer, standby control | SystemVerilog, synthesised by Yosys into sky130_fd_sc_hd and written as a SPICE netlist of kit cells | `rtl/vetsar_sar.sv` |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 ± 0.1 V, range ±0.6 V at 1.8 V (ratiometric, 1 LSB = VDD/384) |
| CLK | in | high tracks (at least 120 ns); the falling edge samples and starts a conversion |
| RST_N | in | asynchronous reset to standby; clears DATA and DONE |
| TRIM[4:0] | in | comparator offset trim, static |
| DATA[7:0] | out | offset-binary result, loaded from the eighth decision and held until the next conversion completes |
| DONE | out | rises at least 0.5 ns after DATA is loaded; cleared by CLK rising |

## Results

All figures below are from the **schematic** (transistors with junction areas and estimated wire
loads, logic as kit cells), none from an extracted layout or a model: no block is drawn yet and
the model is not built. RESULTS_SOURCE

RESULTS_TABLE

Open items, each with its reason, are in `signoff/pending`, which CI prints.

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

## Simulation time

COST_TEXT

## Layout of the tree

| Path | Holds |
|---|---|
| `xschem/` | leaf schematics, each device with the reason for its size |
| `spice/` | hand-written levels above the leaves, and the generated DAC array |
| `rtl/` | the logic in SystemVerilog |
| `scripts/` | DAC array generator, Yosys script, gate-to-SPICE writer |
| `benches/` | ngspice decks and the command benches (converter, trimmed, offset) |
| `vetsar/` | measurement code: code extraction, ideal transfer, margins, settling, offset search, trim procedure |
| `tests/` | tests of the measurement code; inputs in `tests/cases/` |
| `doc/design_review.rst` | the review's findings, fixes and covering runs |
| `doc/failures/` | one note per design failure met, with its cause and fix |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
