# Simulation time

CI must pass on a machine of two cores within 100 minutes, so its cost is budgeted in CPU-minutes
(user plus system), which do not depend on the number of cores. The plan allows about 150
CPU-minutes for the whole of `.ci/run`.

## Whole runs

| Run | Commit | Cores | Wall time | CPU-minutes |
|---|---|---|---|---|
| idle | cfc66a2 | 8 | 31 min 47 s | 205 |
| two cores (`taskset -c 0,1`) | cfc66a2 | 2 | 117 min 14 s | |
| idle | 808d192 | 8 | 30 min 26 s | 191.3 |
| two cores (`taskset -c 0,1`) | ab0ab93 | 2 | 92 min 8 s | 178.5 |

Each run is `/usr/bin/time -v bash .ci/run` in a clean clone with an empty HOME and the lock
beside it. Commit ab0ab93 differs from 808d192 only in the pending list, which gives the DAC
configuration's row its entry. The run of 808d192 stopped after the DAC configuration, whose row
had no entry yet, so its figures leave out `make test` (about 10 s). The two-core run ended green:
SIGNOFF OPEN for the whole converter and the DAC, SIGNOFF PASS for the comparator core, 324 tests
passed. While it ran, the other six cores ran `make crossings` (four cores, its first 45 minutes),
a standby run and `make plots` (two cores, about 20 minutes), so the figure is of a two-core
machine whose neighbours were busy for half the run. On two cores the spec rows of the whole
converter took 68 min 11 s, the comparator core's 14 min 38 s and the DAC's 5 min 3 s. ngspice took
172.7 CPU-minutes there against 185.9 in the idle 8-core run (the trimmed bench 51.3 against 60.1),
because two busy cores share less than eight.

## CPU-minutes by bench

The table comes from the idle run of commit 808d192. The run had `scripts/cost/` first on PATH,
so every ngspice that signoff and the command benches started ran under `/usr/bin/time`, and
`scripts/cpu_by_bench.py` added the figures up by the run folder. Python's own work in the
command benches, Magic, Netgen, KLayout, Yosys, OpenROAD and signoff are the last line, the
whole run's CPU time less ngspice's.

| Configuration | Check | Bench | ngspice runs | CPU-minutes |
|---|---|---|---:|---:|
| vetsar | spec | trimmed | 54 | 60.1 |
| vetsar | spec | converter | 156 | 51.9 |
| vetsar_core | spec | offset | 63 | 28.0 |
| vetsar | spec | reset | 3 | 13.8 |
| vetsar_dac | spec | dac | 90 | 9.7 |
| vetsar | spec | power | 1 | 7.0 |
| vetsar | spec | sine | 5 | 6.8 |
| vetsar | spec | standby | 1 | 2.4 |
| vetsar_core | faults | trim_unit_wide | 3 | 1.4 |
| vetsar | spec | model | 15 | 1.4 |
| vetsar | faults | ch_short | 15 | 1.2 |
| vetsar | spec | dac_gain | 3 | 0.9 |
| vetsar | spec | noise | 6 | 0.6 |
| vetsar | spec | logic | 4 | 0.4 |
| vetsar | faults | capture_edge | 4 | 0.3 |
| all ngspice | | | 423 | 185.9 |
| everything else | | | | 5.4 |

The trimmed bench's nine runs (three mismatch samples at three corners) cost 6.7 CPU-minutes each,
most of it the eight back-to-back levels at the corner. The reset bench's three runs cost 4.6 each.

## What changed against commit cfc66a2

| Change | CPU-minutes | Coverage |
|---|---|---|
| the wide trim unit's fault aimed at the nominal row trim_step_nominal, three runs in place of sixty | about -33 (1.4 left) | none lost: the same fault, caught by the same step at every corner |
| the nominal back-to-back row function_sequence dropped, three trimmed runs | about -20 | the nominal sequence at each corner; the three mismatch samples of function_corners run the same deck at every corner |
| the 127/128 transition bisected at both common-modes and converted 1 uV above it, in place of code 127 at those common modes | about +10 | wider: the slowest first decision |
| trim_step_nominal's own three offset runs | +1.4 | |
| the 906 kHz sine, 8 samples at ss_1v62_m20C | +6.8 | new |
| the regeneration time constant in every offset run, 9 decisions | about +3.5 | new |
| the logic's routing in the build, and in the logic fault's build | +2.2 | |
| the routed wiring and the new switch on every whole-converter run | a few percent a run | |

A conversion is budgeted in time points, which do not depend on the host. The costliest one in
the converter bench at ss_1v62_m20C is the conversion 1 uV above the transition at VDD/2 - 0.1 V:
119.3 ns, 2,621 time points and 9,818 Newton iterations, against the plan's 2,300 points for a
101.5 ns conversion (3.7 iterations a point). The bench prints `conversion_timepoints` and
`conversion_iterations` of its costliest run.

## MSB searches

The transition searches of the converter bench and the production trim of the trimmed bench run
every conversion stopped at the MSB in one ngspice session a search. The netlist is read once,
the DC inputs and trim pins are altered between runs, and each run starts again from its own
operating point. A fresh ngspice spends about 3.5 s of each such run reading the kit's models and
expanding the macro, about as long as the run itself. Five runs at ss_1v62_m20C (VDD/2 - 0.1 V,
0 to 1 mV, schematic blocks, extracted core) gave the same decisions, time points and stop times in
a session as in fresh decks, in 27.8 s of CPU against 39.6 s.

These runs also track for 3 ns from the operating point, where a conversion of the converter
bench tracks for 10 ns. With CLK high at the operating point the top plates already hold the
input, so the longer start only adds points. A search of the 127/128 transition at VDD/2 - 0.1 V,
in one session each way, gave:

| Corner | Track | Transition | Runs | Time points | Newton iterations |
|---|---|---|---:|---:|---:|
| ss_1v62_m20C | 10 ns | -250.02 uV | 13 | 7,203 | 23,047 |
| ss_1v62_m20C | 3 ns | -250.02 uV | 13 | 5,398 | 18,758 |
| tt_1v80_27C | 10 ns | -332.16 uV | 13 | 5,092 | 16,668 |
| tt_1v80_27C | 3 ns | -333.31 uV | 13 | 3,260 | 12,013 |

At ss_1v62_m20C the 13 decisions are the same. At tt_1v80_27C they part at -333.0 uV, within the
band of about 1 uV where a noiseless transient decides from numerical error, so the two searches
end 1.15 uV apart (0.0002 LSB). The runs were made on the current design (commit f9e94c6) with the
signoff run's netlists and headers, outside signoff.

## Time limits

Every bench's `minutes` in the configurations is at least three times its longest run alone and
at least 1.5 times its CPU-minutes a run. The converter bench's 40 minutes cover 17.4 CPU-minutes
at ss_1v62_m20C (22 conversions and 26 first decisions, `VETSAR_JOBS=2`, 9 min 10 s alone, commit
d8433e6). The sine bench's 30 minutes cover its 6.8 CPU-minutes, one process. The trimmed bench's
30 minutes cover its 6.7 CPU-minutes a run.
