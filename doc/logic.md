# Logic

The SAR register, sequencer and standby control (`rtl/vetsar_sar.sv`) are synthesised once by
`scripts/synth_logic.ys` (`make logic`). That one Yosys run writes the JSON from which
`scripts/gates_to_spice.py` types the transistor netlist of kit cells, and the gate-level Verilog
(`build/logic/vetsar_sar.v`) that the reset test simulates and the flow places and routes.

## Behavioural model

`verilog/vetsar.sv` is a Verilog model of the macro for integrators. Its ports are those of the
macro, with INP and INN as `real` values in volts. It instantiates `rtl/vetsar_sar.sv` unchanged
and puts behavioural analog blocks around it:

| Block | Behaviour |
|---|---|
| sampling switch | the top plates follow INP and INN while SAMPLE is high and hold them, with the DAC code of the moment, when SAMPLE falls |
| DAC | each top plate moves by weight × VDD / Cs for every bottom plate that its driver switches, `dac_settle_ns` after DACP or DACN changes; Cs is cs_units plus the gain-trim groups that GTRIM[4:0] switches in |
| comparator | decides at the rise of CLKC from the top-plate difference plus offset plus trim step × (TRIM − 15.5), in LSB of VDD/384; OUTP or OUTN rises `decision_ns` later (longer below 0.5 LSB of overdrive by `regeneration_ns` per e-fold), READY_N falls `ready_ns` after that, and all three return `reset_ns` after CLKC falls |
| DAC-ready delay | SETTLE_END follows SETTLE_START after `dac_ready_ns` |

The parameters are read at time zero from a text file of `name value` lines (`+vetsar_parameters=FILE`,
default `vetsar_model.par`): vdd, cs_units (Cs with every gain-trim group out), weight0 to weight7
and group0 to group4 (in units, group k switched in by GTRIM[k]), offset_lsb, trim_step_lsb,
decision_ns, regeneration_ns, ready_ns, reset_ns, dac_settle_ns and dac_ready_ns.
A missing, repeated, unknown or unreadable entry stops the simulation. The kit's Verilog models of
the cells that the rtl instantiates have no delays, so the model also takes an SDF of those cells
(`+vetsar_sdf=FILE`). Without it DONE rises together with DATA, and the logic bench fails. Compile with Icarus:

    iverilog -g2012 -gspecify -DUNIT_DELAY=#1 -s TOP your_bench.sv verilog/vetsar.sv rtl/vetsar_sar.sv \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

The logic bench (`benches/logic.py`) writes the parameter file and the SDF into its run folder.
It takes the static parameters from the converter model at tt_1v80_27C, built from the same block
simulations as the model bench (`vetsar/blocks.py`, nominal units): the bit weights, Cs and the
gain-trim groups with the sampled gain folded in, the offset and the trim step, turned into the
behavioural model's sign convention. The production trim then runs on that model (15 conversions a
step, noise on, fixed seed), offset first and then gain, and the bench holds both codes. At
tt_1v80_27C the gain's trim point is the bench's own corner. The converter model has no timing, so the delays are
round figures of the transistor runs: the offset bench's decision at 0.5 LSB overdrive (3.0 ns),
ready 0.2 ns, reset 0.3 ns, DAC settling 2.0 ns and the DAC-ready delay 3.0 ns. The regeneration
constant is 1.55 ns per e-fold, the offset bench's fit at the flip point at ss_1v62_m20C (nominal
devices, extracted core), the slowest corner, so that decisions near a transition take as long as
they can on transistors. The SDF is
OpenSTA's, from the tt_025C_1v80 library and the gate netlist, for the cells that the rtl names at
its top level. The bench's expected code is the ideal transfer with the trim residue and the
model's Cs, so a random level a few microvolts from a transition is judged as the model converts
it. With these a conversion takes at most 68.7 ns from the sample edge to DONE (logic bench, commit
dfc797a), against 64.3 ns
on transistors at tt_1v80_27C.

## Logic bench and reset test

`benches/logic.py` is the `logic` command bench. It compiles and runs two Icarus simulations and
prints `failures` and `unknown_outputs`. The self-checking bench (`benches/logic_tb.sv`) drives
the model and checks DATA and DONE against the ideal transfer of the trimmed converter,
floor((Vdiff / LSB + residual offset) Cs / 768 Cu) + 128 clipped to 0 and 255, with the offset
left by the trim code and the model's Cs at the held GTRIM code. Each case that fails is printed by name.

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

In `signoff sim signoff/vetsar.toml logic --corner tt_1v80_27C` on commit dfc797a (model and
gate netlist), all 4240 cases passed and no output was unknown. The converter model at
tt_1v80_27C gave Cs of 753.4 units with the sampled gain and every gain-trim group out, an offset
of -0.038 LSB and a trim step of 0.214 LSB in the behavioural model's terms. The production trim on
the model held TRIM = 15 and GTRIM = 14, which took the gain error from -0.213 % to +0.051 %. Of
the 91 late rises, 64 left the old word and 27 loaded the new one, and the narrowest DONE was
1.86 ns. A power-up state made at most 8 comparator clocks, and the longest conversion took
68.7 ns. In the idle CI run of commit 808d192, with the planted fault
(`tests/faults/capture_edge.patch`, the capture driver a buffer, so the registers capture at the
rise of READY_N), 4238 cases failed.

## Place and route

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
exactly those paths. The routed netlist therefore holds the same cells, with the same names and
types and on the same nets, as the synthesis (the bench compares them and prints `cells_changed`,
0 in the run below). The flow adds tap cells and filler, which carry no logic.

`make logic` runs the same placement and routing in the build (`scripts/flow/route.py`), extracts
the routing with OpenRCX into `build/logic/vetsar_sar.spef`, and `scripts/gates_to_spice.py` writes
each net's lumped capacitance as a capacitor to VSS in the transistor netlist. A net of the netlist
with no SPEF entry, a SPEF net the netlist lacks, or an unreadable SPEF stops the build. The
largest loads are `fin` (15.1 fF), the capture clock (14.8 fF) and the sequencer clear (14.4 fF).
The flow bench routes on its own again, because signoff's benches share no results. Every
transistor bench of the whole converter therefore simulates the logic with its routed wiring
(design failure note on the logic simulated without its wiring).

The six delay cells are clkdlybuf4s50_2. The kit's dlygate4sd3_1 holds a pfet_01v8_hvt bin
(W=0.42, L=0.5) that fails BSIM4's parameter check at ss and leaks 38 nA at -20 C there, which
made the standby at ss_1v62_m20C 228 nA; clkdlybuf4s50_2's devices lie outside that bin (design
failure note on standby at the slow corner).

| Figure (idle CI run of commit 808d192) | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|
| setup slack, ns | 0.198 | 0.181 |
| hold slack, ns | 0.291 | 0.065 |
| max slew and max capacitance violations | 0 | 0 |
| detailed routing violations | 0 | |

The tightest setup path at both corners is OUTP into the code register's MSB through the mux,
checked on the same READY_N fall that clocks it through the capture delay cell. The tightest hold
is a code flop into a result flop, whose clock comes later through the result clock gate. The
first run found 22 slew and capacitance violations at ss_100C_1v60, all on the sequencer clear,
which a nor2_1 drove into 19 flop resets and the CLKC gate. The clear now has a hand-placed buf_4
(design failure note on the sequencer clear), and the run in the table is on that netlist. The
setup slack fell from 0.499 ns to 0.198 ns at the slow corner with the clkdlybuf4s50_2 delay cells,
whose capture delay the kit's Liberty gives shorter than dlygate4sd3_1's.
