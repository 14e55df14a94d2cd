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
| whole converter's configuration alone, two cores (`taskset -c 5,6`) | 0caf3fa | 2 | 65 min 40 s | 123.5 |
| six cores (`taskset -c 2-7`), beside the two-core run below | b92961e | 6 | 49 min 33 s | 251.2 |
| two cores (`taskset -c 0,1`), beside the six-core run above | b92961e | 2 | 129 min 8 s | 249.0 |
| six cores (`taskset -c 2-7`), beside crossing runs | 82f6b2b | 6 | 62 min 30 s | 248.8 |

The runs of commits b92961e and 82f6b2b carry the gain trim. The two-core run of b92961e shared the host with its six-core twin and, from its 50th minute, with `make crossings_blocks` and the gain bench at the crossings on the other six cores; its whole converter's configuration took 99 min 22 s of it. The six-core run of 82f6b2b shared its cores with those crossing runs.

Each run is `/usr/bin/time -v bash .ci/run` in a clean clone with an empty HOME and the lock
beside it, but that of commit 0caf3fa, which is `signoff run signoff/vetsar.toml` alone, in the
working tree. Commit ab0ab93 differs from 808d192 only in the pending list, which gives the DAC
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

The whole converter's configuration was run again alone on two cores of a busy host
(`taskset -c 5,6 signoff run signoff/vetsar.toml`, commit 0caf3fa, with `scripts/cost/` first on
PATH), after the changes below. A search's session counts as one ngspice run.

| Configuration | Check | Bench | ngspice runs | CPU-minutes |
|---|---|---|---:|---:|
| vetsar | spec | trimmed | 18 | 48.8 |
| vetsar | spec | converter | 84 | 44.5 |
| vetsar | spec | reset | 3 | 8.2 |
| vetsar | spec | sine | 5 | 7.2 |
| vetsar | spec | power | 1 | 4.7 |
| vetsar | spec | standby | 1 | 2.1 |
| vetsar | spec | model | 15 | 1.4 |
| vetsar | faults | ch_short | 10 | 0.9 |
| vetsar | spec | dac_gain | 3 | 0.8 |
| vetsar | spec | noise | 6 | 0.6 |
| vetsar | spec | logic | 4 | 0.3 |
| vetsar | faults | capture_edge | 4 | 0.3 |
| all ngspice | | | 159 | 120.2 |

With the comparator core's and the DAC's configurations and the build as in the idle run of
commit 808d192 (39.1 and 5.4 CPU-minutes), the whole of `.ci/run` comes to about 165 CPU-minutes,
against 178.5 in the two-core run of commit ab0ab93. That sum was not run as one.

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

## What changed against commit f9e94c6

| Change | CPU-minutes | Coverage |
|---|---|---|
| MSB-stopped searches (both transition searches of each converter run, the trim search of each trimmed run) in one ngspice session a search, tracking 3 ns | converter 51.9 to 44.5, trimmed 60.1 to 48.8 (see below) | none lost: the same runs and decisions |
| reset deck paced, 5 ns ceiling at rest | 13.8 to 8.2 | none lost |
| power deck paced, 5 ns ceiling while tracking a settled input and after DONE | 7.0 to 4.7 | none lost |

The figures before are from the idle 8-core run of commit 808d192 and those after from the two-core
run of commit 0caf3fa; two busy cores give lower CPU figures than eight idle ones (the trimmed bench
took 51.3 CPU-minutes in the two-core run of commit ab0ab93), so the trimmed bench's true saving is
nearer 2.5 than 11 CPU-minutes, and the counts in the sections below are the measure. In the two-
core run the converter bench's transitions, codes and margins at ss_1v62_m20C are those of the idle
run of commit 808d192 to the last printed digit (capture 0.811 ns, setup 0.625 ns, settling 50.8 %,
DONE after DATA 1.92 ns, 119.3 ns, 2,621 time points and 9,818 Newton iterations for the costliest
conversion). At tt_1v80_27C the transition at VDD/2 - 0.1 V came out 1.15 uV lower (see MSB
searches), and the conversion 1 uV above it, the slowest first decision, took 65.36 ns against 64.3
ns; at ff_1v98_85C the settling margin read 42.6 % against 42.1 %. Every other figure of the bench
agrees with the idle run to its printed digits. Each trimmed sample held the same trim code at all
three corners (20, 16 and 23), as its typical search draws the same die.

## What changed with the gain trim

| Change | CPU-minutes | Coverage |
|---|---|---|
| trimmed bench: the production gain trim at the die's own process (6 first decisions and 5 conversions to bit 3, each search in one session) before its levels | about +2.5 a run, +22 in all | new: function_corners now holds the gain trim as production sets it |
| trimmed bench: 4 levels back to back (8, 248, 128, 120) in place of 8 | about -1.5 a run, -14 in all | removed: the near-end levels 24 and 232 and the mid-range levels 72 and 184, and their back-to-back steps; the full-scale step, the end-to-middle step and both ends stay |
| gain bench, nominal die at each corner: the production trim, then the 127/128 and 247/248 transitions at the corner to 1/32 LSB (about 25 first decisions and conversions to bit 3) | about +16 | new: trimmed_gain |
| converter bench: 1 uV below each transition as well as above, and the end levels with GTRIM at the model's own trim; transition searches tracked 10 ns as the conversions are | about +3.5 a corner | new: both sides of the transition, model_agreement_trimmed |
| converter bench: the end codes 8 and 248 at VDD/2 ± 0.1 V dropped | about -3 a corner | removed: the codes and margins of those four end levels at the common-mode extremes; the four conversions beside the transition still run at both extremes, and they are the slowest |
| dac_gain bench: the trim point's run; gain_steps bench: six runs of 210 ns; the gain-trim fault on gain_steps | about +6 | new: the trim points, gain_steps and its fault |
| model bench: the DAC deck at the trim point; switch bench: the gates' sweeps | about +1.5 | new |
| offset bench: decisions on both sides of the flip | about +1 | wider: tau on both sides |

The whole of `.ci/run` at commit b92961e, before the last two cuts, took 49 min 33 s and 251
CPU-minutes pinned to six cores while a two-core run of the same commit used the other two; the
CPU figures of a loaded run read higher than an idle one's. The two-core run of that commit is in
the section on whole runs.

## Power deck

The power deck converts eight levels in 4.25 us and reads the supply charge. It now holds the
0.5 ns step only from 2 ns before each sample edge for 130 ns and from 7 ns before each CLK rise
(where the input steps) to 14 ns after it, with a pacing network tuned for 0.5 ns (0.36 GHz).
While the macro tracks a settled input or rests after DONE the step may grow to 5 ns. Most of the
points stay in the conversions, where the loop's own events hold the step near 0.04 ns, so the
saving is modest.

| Corner | Step | Time points | Newton iterations | CPU | Supply power | Eighth DONE |
|---|---|---:|---:|---:|---:|---:|
| tt_1v80_27C | 0.5 ns ceiling (before, commit f9e94c6) | 22,486 | 92,774 | 300 s | 61.466 uW | 3805.63 ns |
| tt_1v80_27C | paced, 5 ns ceiling (now, commit 0caf3fa) | 17,965 | 79,013 | 339 s | 61.437 uW | 3805.71 ns |
| ss_1v62_m20C | 0.5 ns ceiling (before, commit f9e94c6) | 22,974 | 97,857 | 307 s | 50.722 uW | 3844.33 ns |
| ss_1v62_m20C | paced, 5 ns ceiling (now, commit 0caf3fa) | 18,051 | 82,864 | 251 s | 50.734 uW | 3844.37 ns |

The power moves by 0.05 % or less and every run has its eight DONE edges. The paced deck takes
15 % fewer Newton iterations at both corners; the CPU times were taken on a shared host.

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

## Reset deck

The reset deck runs two whole macros for 2.2 us, and most of that time both rest: the figures
are an average current from 1.4 to 1.9 us and counts of CLKC edges. The step is held under 0.5 ns
by a pacing network, as in the back-to-back deck, only through the emptied start (to 40 ns), from
5 ns before the release of RST_N to 50 ns after it, through the CLK rise, and from the sample edge
until DONE. Elsewhere, the supply ramp included, trtol=1 sets the step under a 5 ns ceiling.
Device bypass was tried as well and dropped: at ss_1v62_m20C it moved the two idle currents from
1.44 to 1.62 nA and from 2.32 to 3.22 nA.

The clock counts are now rounded to whole edges. The count is the number of time points times a
mean, and with other step control it came out a rounding error away from 8, so the deck left out
reset_clocks and reset_current (both rows would have failed as not measured).

Runs of the deck on the current design (commit f9e94c6 for the 0.5 ns and 0.25 ns ceilings,
commit 98dd84e for the paced deck), schematic blocks with the extracted core:

| Corner | Step | Time points | Newton iterations | CPU | Power-up clocks | Power-up current | Emptied-start current | First DONE |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ss_1v62_m20C | 0.25 ns ceiling (reference) | 10,523 | 28,941 | 315 s | 0 | 1.4415 nA | 2.3172 nA | 2124.59 ns |
| ss_1v62_m20C | 0.5 ns ceiling (before) | 6,356 | 20,130 | 215 s | 0 | 1.4419 nA | 2.3071 nA | 2122.39 ns |
| ss_1v62_m20C | paced, 5 ns ceiling (now) | 3,008 | 13,322 | 153 s | 0 | 1.4417 nA | 2.3163 nA | 2123.79 ns |
| tt_1v80_27C | 0.5 ns ceiling (before) | 6,350 | 19,774 | 260 s | 0 | 2.7299 nA | 3.8179 nA | 2081.33 ns |
| tt_1v80_27C | paced, 5 ns ceiling (now) | 2,876 | 12,225 | 157 s | 0 | 2.7331 nA | 3.8176 nA | 2081.17 ns |

Every run counted 8 CLKC edges in the conversion and one after the emptied start. Against the
0.25 ns reference the paced deck moves the currents by at most 0.001 nA, less than the 0.5 ns deck
did. The CPU times were taken on a shared host and move by a third from run to run; the counts
do not. The paced deck takes about 35 % fewer Newton iterations at both corners.

## Time limits

A bench's `minutes` is a time-out for each of its runs. On two cores signoff runs two runs of a
configuration side by side, and a converter run starts two ngspice processes of its own, so a
run's wall time there can be twice its CPU time. Every bench's limit is at least three times the
longest wall time of its runs in the two-core run of commit b92961e (`taskset -c 0,1 bash
.ci/run` in a clean clone, the other six cores running the six-core run of the same commit,
`make crossings` and block benches at the crossings for most of the time). The walls are taken
from each run folder's first and last files.

| Bench | Runs | Longest run on two cores | minutes |
|---|---:|---:|---:|
| converter | 3 | 25.8 min | 80 (was 60) |
| trimmed | 9 | 12.0 min (6 levels) | 45 (was 30) |
| power | 1 | 8.0 min | 30 (was 25) |
| sine | 1 | 9.0 min | 30 |
| gain | 3 | 6.9 min | 25 (new) |
| reset | 3 | 3.1 min | 20 |
| standby | 2 | 2.9 min | 12 (was 10) |
| flow | 1 | 1.2 min | 10 |
| switch | 3 | 1.0 min | 6 (was 2) |
| model | 3 | 0.9 min | 6 (was 3) |
| gain_steps | 3 | 0.8 min | 10 (new) |
| dac_gain | 3 | 0.7 min | 6 (was 2) |
| logic | 1 | 0.6 min | 4 |
| noise | 6 | 0.3 min | 2 |

In the same run the comparator core's offset bench took 62 s a run at most (limit 20 minutes) and
the DAC bench 11 s (limit 2 minutes).
