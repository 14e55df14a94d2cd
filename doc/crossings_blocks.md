# Block benches at the crossings

The shortest bench of each block was run once at the eight crossings of the supply and temperature
ranges, with nominal devices, the comparator core extracted and the other blocks from their
schematics, and the passives at the side of their process (ss with res and cap high, ff with res
and cap low). Each figure comes from `signoff sim signoff/vetsar.toml dac|noise --corner C --at
vdd=V --at temp=T --samples 0` or `signoff sim signoff/vetsar_core.toml offset ...` on commit
8487483, where C is ss_1v62_m20C or ff_1v98_85C. The table is typed from those runs' logs.

| process | VDD, V | temp, C | sampled gain, % | MSB settling, ns | input noise, LSB rms | noise at VDD/2 + 0.1 V, LSB rms | trim step, LSB | trimmed offset, LSB | decision, ns |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss | 1.62 | -20 | +0.60 | 3.13 | 0.025 | 0.023 | 0.213 | 0.070 | 4.22 |
| ss | 1.62 | 85 | +0.47 | 2.85 | 0.034 | 0.035 | 0.275 | 0.095 | 4.62 |
| ss | 1.98 | -20 | +0.48 | 2.12 | 0.018 | 0.018 | 0.194 | 0.042 | 2.63 |
| ss | 1.98 | 85 | +0.46 | 2.17 | 0.024 | 0.026 | 0.244 | 0.058 | 3.23 |
| ff | 1.62 | -20 | -0.67 | 1.76 | 0.026 | 0.026 | 0.231 | 0.070 | 2.94 |
| ff | 1.62 | 85 | -0.68 | 1.61 | 0.035 | 0.036 | 0.294 | 0.108 | 3.39 |
| ff | 1.98 | -20 | -0.65 | 1.29 | 0.019 | 0.020 | 0.206 | 0.045 | 2.01 |
| ff | 1.98 | 85 | -0.67 | 1.29 | 0.026 | 0.027 | 0.250 | 0.070 | 2.52 |

Every figure meets its row: input noise at most 0.3 LSB, trim step at most 0.5 LSB, trimmed offset
within 1.5 LSB, and the decision at 0.5 LSB overdrive within the plan's 8 ns. The sampled gain
misses the plan's budget of +-0.55 % at ss, 1.62 V, -20 C and at every ff crossing, by up to 0.13 %
(`vetsar:spec:sampled_gain` in the pending list, now judged on the dac_gain bench). The converter at the same crossings is in the table of
`make crossings`.
