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
