Back-to-back deck too slow for CI
=================================

A mismatch run of the trimmed bench reached its 30-minute limit while other work shared the cores,
and CI failed. Once function_corners named all three corners, nine such runs and the three of
function_sequence had to fit in CI.

Cause. The deck of eight conversions back to back held a 0.1 ns step ceiling through all 2 us,
although the loop decides in only about 75 ns of each 250 ns period. Tracking took 8,480 of its
24,163 time points at ss_1v62_m20C. ngspice has one ceiling for a whole transient, and a breakpoint
cuts the following step tenfold, so a dense train of breakpoints costs more than the ceiling it
replaces.

Fix. The deck now runs with a 1 ns ceiling and trtol=1, and a pacing network holds the step under
0.1 ns from 2 ns before each sample edge to 100 ns after it, and for 12 ns after each CLK rise.
The network is two 1 pF capacitors on nodes of their own, driven by behavioural sources at 10 V
plus a 1.8 GHz sine and cosine that ramp in over 2 ns. Their truncation error holds the step
under 0.1 ns at every phase of the sine (the largest step from a sample edge to DONE was 0.093 to
0.097 ns in the run below). Nothing of the macro connects to them. The trimmed bench
measures the largest step from each sample edge to DONE and fails above 0.11 ns, and fails a
conversion that ends outside its window.

The three settings were compared on the same deck of the schematic (the design of commit
bdf5757): ss_1v62_m20C, nominal devices, trim code 15, the eight levels of the trimmed bench with CLK high for 120 ns. Margins are the worst
of the eight conversions, taken with the register setup of the ss_n40C_1v60 Liberty (0.352 ns).

======================================  ===========  ======  ==========  =======  =====  ========  ==========
step                                    time points  wall    conversion  capture  setup  settling  DONE after
                                                     time    ns          ns       ns     %         DATA, ns
======================================  ===========  ======  ==========  =======  =====  ========  ==========
0.05 ns ceiling throughout (reference)  41,603       11.2 m  74.73       0.680    0.248  60.1      0.841
0.1 ns ceiling throughout (before)      24,163       5.9 m   74.66       0.667    0.242  59.5      0.827
0.1 ns paced, 1 ns outside (now)        15,749       3.3 m   74.75       0.670    0.240  58.9      0.823
======================================  ===========  ======  ==========  =======  =====  ========  ==========

All three read the same eight codes (9, 247, 128, 25, 231, 120, 72 and 183). Against the reference,
level by level, the paced deck moves the conversion time by at most 0.09 ns, the capture, setup and
DONE-after-DATA margins by at most 0.02 ns, and the settling margin by at most 2.7 points; the
deck before it moved them by 0.07 ns, 0.02 ns and 2.1 points. Other simulations shared the host
during all three runs, most heavily during the reference, so the wall times compare only roughly.
The time points do not depend on the host. The paced sequence took 83,539 Newton iterations. With the trim search at typical (five
single conversions of about 5,400 iterations each) a nominal trimmed run at ss_1v62_m20C took
5 min 19 s, against 8 min 17 s before (``signoff sim signoff/vetsar.toml trimmed --corner
ss_1v62_m20C --samples 0``).

Most of the remaining points are the conversions themselves (11,000 of 15,749), where the
loop's own events set the step. A coarser step there costs the margins their accuracy (see the note
on the simulator's step), so no more is saved on this deck.

The power bench keeps its 0.5 ns ceiling with trtol=1 through 4.25 us, because it reads charge,
not codes or margins. Its nominal run at tt_1v80_27C takes 4 min 14 s and gives 44.2 uW with all
eight DONE edges.

In the CI run of commit 7b42594 the trimmed bench's runs still took 380 to 550 s each under load,
and the whole spec check 21 minutes. Two parts of a run served no row. At tt_1v80_27C and
ff_1v98_85C the conversion window stayed fine for 40 to 53 ns after DONE, which was 24 % and 31 %
of the deck's time points. The production trim before it ran five whole conversions of about 1,430
time points each, every one of them paying the several seconds that the kit's ``.lib`` statement
costs, although with the inputs shorted only the MSB tells 127 and below from 128 and above.

Second fix. Each conversion window now closes as DONE rises: the pacing sources read DONE, and the
fine step holds until DONE passes half of VDD and fades out by three quarters. Nothing of the macro
is loaded by this. The window still ends 100 ns after the sample edge at the latest, and the
bench still fails a conversion whose DONE comes later. The windows after each CLK rise are kept.
Each conversion of the trim search now stops 1 ns after the first capture, once DACP6 has risen
for the second trial, and reads the MSB on DACP7; it keeps the 0.05 ns step throughout. Its
header is the kit's typical section written out with the run's seed, as the offset bench builds
it.

The nominal runs of the bench before (CI run of commit 7b42594) and now (``signoff sim
signoff/vetsar.toml trimmed --samples 0 -j 3``, on the same design) compare as follows. Both chose
trim code 15 at every corner, and the five steps of the search gave the same answers.

=============  ================  ================  ============  =========  =========  =========  ==========
corner         time points of    Newton            conversion    capture    setup      settling   DONE after
               the levels        iterations        ns            ns         ns         %          DATA, ns
=============  ================  ================  ============  =========  =========  =========  ==========
tt_1v80_27C    21,672 to 17,228  83,784 to 71,642  60.21, 60.17  0.377,     0.534,     85.1,      1.128,
                                                                 0.376      0.530      85.8       1.126
ss_1v62_m20C   19,990 to 19,684  81,178 to 80,431  97.43, 97.48  0.661,     0.293,     68.5,      0.836,
                                                                 0.666      0.287      69.0       0.836
ff_1v98_85C    22,114 to 16,254  83,772 to 67,869  47.27, 47.17  0.265,     0.442,     42.8,      0.826,
                                                                 0.265      0.442      43.3       0.827
=============  ================  ================  ============  =========  =========  =========  ==========

All 24 codes are the same. The margins move by at most 0.006 ns and 0.7 points, less than the
paced deck moved them against the reference above. Mismatch samples 1 and 2 at ff_1v98_85C
(``--samples 2``) kept their trim codes (15 and 12, the second found through TRIM 16, 8, 12, 14
and 13 as before, which shows that the written-out section draws the same die as the ``.lib``
statement) and all 16 codes. Their levels took 68,630 and 68,353 Newton iterations against 84,447
and 84,449, and their margins moved by at most 0.006 ns and 0.63 points. A conversion of the trim search fell from
1,434 time points and 5,905 Newton iterations to 358 to 370 points and about 1,280 iterations,
and from about 25 s to 8 to 11 s of one core, of which about 4 s is reading the netlist. At
ss_1v62_m20C a nominal run now takes about 45 s for the search and 5.4 min for the levels, with
three runs side by side on a shared host.

Dropping the windows after each CLK rise as well saved only 3.5 to 4.3 % more iterations, with
the same codes, and was not kept, because nothing has shown what the tracking start needs.
