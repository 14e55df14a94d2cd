# CLK rise near the end of a conversion

Made by `make clk_rise_sweep` on the schematic (transistors with estimated wire loads, logic as kit cells) at commit 49dd747. DATA holds 200 when CLK falls to convert the centre of code 77, and CLK rises again at the time in the first column, taken at mid-supply and counted from the DONE rise of the same conversion left to finish. DATA is read at the end of each run, and a DONE pulse is measured at mid-supply. The sweep steps by 0.1 ns from 0.3 ns before the last comparator clock to 1.2 ns after DONE.

## tt_1v80_27C

Left to finish, the conversion reads 77 and DONE rises 47.47 ns after the sample edge. The eighth CLKC rise comes at -3.54 ns and the eighth READY_N fall at -2.12 ns from DONE.

Every one of the 51 points reads the old or the new word, and every DONE is at least 1.0 ns wide and comes with the new word.

| CLK rise from DONE (ns) | DATA after | DONE width (ns) |
|---|---|---|
| -3.95 | 200 (old) | none |
| -3.85 | 200 (old) | none |
| -3.75 | 200 (old) | none |
| -3.65 | 200 (old) | none |
| -3.55 | 200 (old) | none |
| -3.45 | 200 (old) | none |
| -3.35 | 200 (old) | none |
| -3.25 | 200 (old) | none |
| -3.15 | 200 (old) | none |
| -3.05 | 200 (old) | none |
| -2.95 | 200 (old) | none |
| -2.85 | 200 (old) | none |
| -2.75 | 200 (old) | none |
| -2.65 | 200 (old) | none |
| -2.55 | 200 (old) | none |
| -2.45 | 200 (old) | none |
| -2.35 | 200 (old) | none |
| -2.25 | 200 (old) | none |
| -2.15 | 200 (old) | none |
| -2.05 | 200 (old) | none |
| -1.95 | 200 (old) | none |
| -1.85 | 200 (old) | none |
| -1.75 | 200 (old) | none |
| -1.65 | 77 (new) | 1.75 |
| -1.55 | 77 (new) | 1.75 |
| -1.45 | 77 (new) | 1.76 |
| -1.35 | 77 (new) | 1.78 |
| -1.25 | 77 (new) | 1.78 |
| -1.15 | 77 (new) | 1.78 |
| -1.05 | 77 (new) | 1.77 |
| -0.95 | 77 (new) | 1.78 |
| -0.85 | 77 (new) | 1.77 |
| -0.75 | 77 (new) | 1.77 |
| -0.65 | 77 (new) | 1.78 |
| -0.55 | 77 (new) | 1.77 |
| -0.45 | 77 (new) | 1.77 |
| -0.35 | 77 (new) | 1.77 |
| -0.25 | 77 (new) | 1.76 |
| -0.15 | 77 (new) | 1.75 |
| -0.05 | 77 (new) | 1.76 |
| +0.05 | 77 (new) | 1.76 |
| +0.15 | 77 (new) | 1.77 |
| +0.25 | 77 (new) | 1.77 |
| +0.35 | 77 (new) | 1.77 |
| +0.45 | 77 (new) | 1.82 |
| +0.55 | 77 (new) | 1.92 |
| +0.65 | 77 (new) | 2.03 |
| +0.75 | 77 (new) | 2.12 |
| +0.85 | 77 (new) | 2.22 |
| +0.95 | 77 (new) | 2.32 |
| +1.05 | 77 (new) | 2.42 |

## ff_1v98_m20C

Left to finish, the conversion reads 77 and DONE rises 32.49 ns after the sample edge. The eighth CLKC rise comes at -2.46 ns and the eighth READY_N fall at -1.46 ns from DONE.

Every one of the 41 points reads the old or the new word, and every DONE is at least 1.0 ns wide and comes with the new word.

| CLK rise from DONE (ns) | DATA after | DONE width (ns) |
|---|---|---|
| -2.88 | 200 (old) | none |
| -2.78 | 200 (old) | none |
| -2.68 | 200 (old) | none |
| -2.58 | 200 (old) | none |
| -2.48 | 200 (old) | none |
| -2.38 | 200 (old) | none |
| -2.28 | 200 (old) | none |
| -2.18 | 200 (old) | none |
| -2.08 | 200 (old) | none |
| -1.98 | 200 (old) | none |
| -1.88 | 200 (old) | none |
| -1.78 | 200 (old) | none |
| -1.68 | 200 (old) | none |
| -1.58 | 200 (old) | none |
| -1.48 | 200 (old) | none |
| -1.38 | 200 (old) | none |
| -1.28 | 200 (old) | none |
| -1.18 | 77 (new) | 1.18 |
| -1.08 | 77 (new) | 1.18 |
| -0.98 | 77 (new) | 1.19 |
| -0.88 | 77 (new) | 1.19 |
| -0.78 | 77 (new) | 1.17 |
| -0.68 | 77 (new) | 1.18 |
| -0.58 | 77 (new) | 1.18 |
| -0.48 | 77 (new) | 1.19 |
| -0.38 | 77 (new) | 1.19 |
| -0.28 | 77 (new) | 1.16 |
| -0.18 | 77 (new) | 1.19 |
| -0.08 | 77 (new) | 1.17 |
| +0.02 | 77 (new) | 1.16 |
| +0.12 | 77 (new) | 1.18 |
| +0.22 | 77 (new) | 1.18 |
| +0.32 | 77 (new) | 1.25 |
| +0.42 | 77 (new) | 1.34 |
| +0.52 | 77 (new) | 1.45 |
| +0.62 | 77 (new) | 1.53 |
| +0.72 | 77 (new) | 1.63 |
| +0.82 | 77 (new) | 1.73 |
| +0.92 | 77 (new) | 1.83 |
| +1.02 | 77 (new) | 1.93 |
| +1.12 | 77 (new) | 2.03 |
