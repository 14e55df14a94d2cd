# Comparator core layout

The three leaves of the comparator core are drawn by `scripts/layout.tcl` (`make layout`, into
`build/layout/`), with the kit's devices from Magic's sky130 generators. Every device is a single
finger with its gate contact below, and its three terminals drop on metal2 into a channel of metal3
tracks under its row. Metal4 columns join the tracks of one net across channels and reach the tap
strips. The input pair is split into 6 units of W=6 um a side, placed in common centroid over two
rows (A B B A A B above B A A B B A), with a dummy at both ends of each row. The trim array has the
DIN units on the left and the DIP units mirrored on the right, each bit repeated from one unit of
W=0.5 um, L=0.4 um. The latch and the output buffers are mirrored about the same axis, and DIP and
DIN share one track line in each channel of the comparator and the trim array.

![comparator core layout](core_layout.png)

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

The three cells are joined in `spice/vetsar_core.spice`, whose capacitors stand for the wiring
between them until the core is placed as one cell: 0.9 fF on each Di node and 2.4 fF on OUTP and
OUTN, from a floorplan with the trim array, the comparator and the ready detector stacked on the
comparator's axis 1 um apart (metal3 and metal4 at 0.1 fF/um). They moved the trim step by under
0.01 LSB (offset bench at the three corners, nominal devices).

