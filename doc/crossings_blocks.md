# Block benches at the crossings

The short bench of each block was run once at the eight crossings of the supply and temperature
ranges, with nominal devices, the comparator core extracted and the other blocks from their
schematics, and the passives at the side of their process (ss with res and cap high, ff with res
and cap low). Each figure comes from `signoff sim signoff/CONFIG.toml BENCH --corner C --at vdd=V
--at temp=T --samples 0`, where C is ss_1v62_m20C or ff_1v98_85C, run by `make crossings_blocks`
at commit 82f6b2b, which writes this table. A dash marks a figure that its run did not print.

| process | VDD, V | temp, C | sampled gain at GTRIM = 16, % | worst gain step against design, % | 16-unit gate R_on, kohm | gate droop, LSB | MSB settling, ns | input noise, LSB rms | noise at VDD/2 + 0.1 V, LSB rms | trim step, LSB | trimmed offset, LSB | decision, ns |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss | 1.62 | -20 | +1.05 | +0.5 | 6.33 | 0.0001 | 3.09 | 0.023 | 0.023 | 0.213 | 0.070 | 4.36 |
| ff | 1.98 | 85 | -1.10 | +2.8 | 1.48 | 0.0184 | 1.28 | 0.026 | 0.027 | 0.248 | 0.063 | 2.59 |
| ss | 1.62 | 85 | +0.83 | +0.6 | 4.16 | 0.0009 | 2.82 | 0.034 | 0.035 | 0.270 | 0.091 | 4.75 |
| ss | 1.98 | -20 | +0.75 | +3.4 | 2.58 | 0.0001 | 2.11 | 0.018 | 0.019 | 0.192 | 0.041 | 2.71 |
| ss | 1.98 | 85 | +0.56 | +0.7 | 2.51 | 0.0007 | 2.15 | 0.024 | 0.026 | 0.238 | 0.057 | 3.32 |
| ff | 1.62 | -20 | -1.24 | +3.7 | 2.75 | 0.0002 | 1.75 | 0.026 | 0.026 | 0.222 | 0.073 | 3.04 |
| ff | 1.62 | 85 | -1.46 | +1.4 | 2.53 | 0.0356 | 1.61 | 0.035 | 0.036 | 0.290 | 0.105 | 3.48 |
| ff | 1.98 | -20 | -1.17 | +5.4 | 1.62 | 0.0001 | 1.28 | 0.019 | 0.020 | 0.200 | 0.048 | 2.08 |
