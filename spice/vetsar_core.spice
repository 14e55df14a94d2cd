* vetsar comparator core: comparator, offset trim and ready detector

.subckt vetsar_core INP INN CLKC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN READY_N VDD VSS
xcmp INP INN CLKC OUTP OUTN LP LN DIP DIN VDD VSS vetsar_cmp
xtrim DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS vetsar_trim
xready OUTP OUTN READY_N VDD VSS vetsar_ready

* wire estimates between the leaves
* The floorplan stacks the trim array, the comparator and the ready detector on the comparator's
* axis with 1 um between cells. Di runs 9 um in metal4 from the comparator's lowest Di track
* (3.4 um above its edge) to the trim array's upper one (3.5 um below its edge), with a 0.8 um jog
* between their columns. OUTP and OUTN each run 24 um: 10.9 um in metal4 up from the latch track
* to the comparator's top, 9.7 um of metal3 across to the detector's gate column and 2.7 um up it.
* At 0.1 fF/um: 0.077 fF/um for 0.38 um of metal4 over substrate and 0.087 fF/um of metal3 (the
* kit's Magic extraction rules), rounded up for the tracks crossed.
cwire_dip DIP VSS 0.9f
cwire_din DIN VSS 0.9f
cwire_outp OUTP VSS 2.4f
cwire_outn OUTN VSS 2.4f
.ends
