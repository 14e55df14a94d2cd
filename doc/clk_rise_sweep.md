# CLK rise near the end of a conversion

Made by `make clk_rise_sweep` on the schematic (transistors with estimated wire loads, logic as kit cells) at commit 4cd6f9b. DATA holds 200 when CLK falls to convert the centre of code 77, and CLK rises again at the time in the first column, taken at mid-supply and counted from the DONE rise of the same conversion left to finish. DATA is read at the end of each run, and a DONE pulse is measured at mid-supply. The sweep steps by 0.1 ns from 0.3 ns before the last comparator clock to 1.2 ns after DONE.

## tt_1v80_27C

Left to finish, the conversion reads 77 and DONE rises 48.35 ns after the sample edge. The eighth CLKC rise comes at -3.76 ns and the eighth READY_N fall at -2.12 ns from DONE.

Every one of the 54 points reads the old or the new word, and every DONE is at least 1.0 ns wide and comes with the new word.

| CLK rise from DONE (ns) | DATA after | DONE width (ns) |
|---|---|---|
| -4.16 | 200 (old) | none |
| -4.06 | 200 (old) | none |
| -3.96 | 200 (old) | none |
| -3.86 | 200 (old) | none |
| -3.76 | 200 (old) | none |
| -3.66 | 200 (old) | none |
| -3.56 | 200 (old) | none |
| -3.46 | 200 (old) | none |
| -3.36 | 200 (old) | none |
| -3.26 | 200 (old) | none |
| -3.17 | 200 (old) | none |
| -3.07 | 200 (old) | none |
| -2.97 | 200 (old) | none |
| -2.87 | 200 (old) | none |
| -2.77 | 200 (old) | none |
| -2.66 | 200 (old) | none |
| -2.56 | 200 (old) | none |
| -2.46 | 200 (old) | none |
| -2.36 | 200 (old) | none |
| -2.26 | 200 (old) | none |
| -2.16 | 200 (old) | none |
| -2.06 | 200 (old) | none |
| -1.96 | 200 (old) | none |
| -1.86 | 200 (old) | none |
| -1.76 | 200 (old) | none |
| -1.66 | 77 (new) | 1.75 |
| -1.56 | 77 (new) | 1.76 |
| -1.46 | 77 (new) | 1.76 |
| -1.36 | 77 (new) | 1.76 |
| -1.26 | 77 (new) | 1.76 |
| -1.16 | 77 (new) | 1.76 |
| -1.06 | 77 (new) | 1.76 |
| -0.96 | 77 (new) | 1.76 |
| -0.86 | 77 (new) | 1.76 |
| -0.76 | 77 (new) | 1.76 |
| -0.66 | 77 (new) | 1.75 |
| -0.56 | 77 (new) | 1.77 |
| -0.46 | 77 (new) | 1.75 |
| -0.36 | 77 (new) | 1.77 |
| -0.26 | 77 (new) | 1.76 |
| -0.16 | 77 (new) | 1.75 |
| -0.06 | 77 (new) | 1.75 |
| +0.04 | 77 (new) | 1.76 |
| +0.14 | 77 (new) | 1.76 |
| +0.24 | 77 (new) | 1.76 |
| +0.34 | 77 (new) | 1.77 |
| +0.44 | 77 (new) | 1.81 |
| +0.54 | 77 (new) | 1.91 |
| +0.64 | 77 (new) | 2.01 |
| +0.74 | 77 (new) | 2.11 |
| +0.84 | 77 (new) | 2.21 |
| +0.94 | 77 (new) | 2.31 |
| +1.04 | 77 (new) | 2.41 |
| +1.14 | 77 (new) | 2.51 |

## ff_1v98_m20C

Left to finish, the conversion reads 77 and DONE rises 32.25 ns after the sample edge. The eighth CLKC rise comes at -2.59 ns and the eighth READY_N fall at -1.44 ns from DONE.

Every one of the 42 points reads the old or the new word, and every DONE is at least 1.0 ns wide and comes with the new word.

| CLK rise from DONE (ns) | DATA after | DONE width (ns) |
|---|---|---|
| -3.01 | 200 (old) | none |
| -2.91 | 200 (old) | none |
| -2.81 | 200 (old) | none |
| -2.71 | 200 (old) | none |
| -2.60 | 200 (old) | none |
| -2.50 | 200 (old) | none |
| -2.40 | 200 (old) | none |
| -2.30 | 200 (old) | none |
| -2.20 | 200 (old) | none |
| -2.11 | 200 (old) | none |
| -2.01 | 200 (old) | none |
| -1.90 | 200 (old) | none |
| -1.81 | 200 (old) | none |
| -1.71 | 200 (old) | none |
| -1.61 | 200 (old) | none |
| -1.50 | 200 (old) | none |
| -1.40 | 200 (old) | none |
| -1.30 | 200 (old) | none |
| -1.20 | 200 (old) | none |
| -1.10 | 77 (new) | 1.17 |
| -1.00 | 77 (new) | 1.17 |
| -0.90 | 77 (new) | 1.17 |
| -0.80 | 77 (new) | 1.17 |
| -0.70 | 77 (new) | 1.17 |
| -0.60 | 77 (new) | 1.17 |
| -0.50 | 77 (new) | 1.17 |
| -0.40 | 77 (new) | 1.17 |
| -0.30 | 77 (new) | 1.17 |
| -0.20 | 77 (new) | 1.16 |
| -0.10 | 77 (new) | 1.17 |
| -0.00 | 77 (new) | 1.16 |
| +0.10 | 77 (new) | 1.16 |
| +0.20 | 77 (new) | 1.17 |
| +0.30 | 77 (new) | 1.21 |
| +0.40 | 77 (new) | 1.31 |
| +0.50 | 77 (new) | 1.41 |
| +0.60 | 77 (new) | 1.51 |
| +0.70 | 77 (new) | 1.60 |
| +0.80 | 77 (new) | 1.71 |
| +0.90 | 77 (new) | 1.80 |
| +0.99 | 77 (new) | 1.90 |
| +1.09 | 77 (new) | 2.00 |
