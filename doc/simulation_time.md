# Simulation time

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
