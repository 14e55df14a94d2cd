* vetsar comparator core: comparator, offset trim and ready detector

.subckt vetsar_core INP INN CLKC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN READY_N VDD VSS
xcmp INP INN CLKC OUTP OUTN LP LN DIP DIN VDD VSS vetsar_cmp
xtrim DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS vetsar_trim
xready OUTP OUTN READY_N VDD VSS vetsar_ready

* wire estimates
cwdip DIP VSS 2f
cwdin DIN VSS 2f
cwoutp OUTP VSS 1f
cwoutn OUTN VSS 1f
cwready READY_N VSS 1f
.ends
