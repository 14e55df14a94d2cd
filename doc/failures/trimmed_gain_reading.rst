Trimmed gain read off the top plates
====================================

The first trimmed bench with the gain trim read the gain after trim as the dac_gain bench reads
the untrimmed gain: the top plates' residues after sampling +127 and -128 LSB and switching to
codes 255 and 0, in a deck of the arrays, switches, drivers and comparator core at the corner.
At ff_1v98_85C (schematic, three mismatch samples, own run on commit b99cb1e) it gave +0.33 %,
+0.38 % and +0.51 % for three dies that the production search had all trimmed to GTRIM = 6, so
one die missed the ±0.4 % of trimmed_gain.

Cause. The search equalises the converter's own 247/248 transition, which is set by the
comparator's decision at bit 3, while the residues leave the comparator out. The gap between the
two readings differed by die, up to about 0.25 % (0.3 LSB at 120 LSB), which the decision's own
offset at the fifth decision against the first, different for each mismatch draw, can explain;
full-scale codes against the 120 LSB span that the trim uses add a little more. A 1-unit group
that carries a whole gate also makes the steps around bit 0 about 0.22 % at ff, so any gap
between the two readings shows whole.

Fix. The trimmed bench reads the gain at the corner from the converter's own transitions, with
both trims held: the 127/128 transition by first decisions and the 247/248 transition by
conversions stopped after bit 3, each to 1/32 LSB as the production search finds the first. The
same three dies then read -0.09 %, -0.04 % and -0.04 % (own run of the
design of commit 682900d). The dac_gain bench keeps the residue reading for the untrimmed gain.
