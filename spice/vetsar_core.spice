* vetsar comparator core: comparator, offset trim and ready detector

.subckt vetsar_core INP INN CLKC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN READY_N VDD VSS
xcmp INP INN CLKC OUTP OUTN LP LN DIP DIN VDD VSS vetsar_cmp
xtrim DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS vetsar_trim
xready OUTP OUTN READY_N VDD VSS vetsar_ready
.ends
