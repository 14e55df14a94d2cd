# Gain trim at the crossings

The gain bench was run at the eight crossings of the supply and temperature ranges, with nominal
devices, the comparator core extracted, the logic with its routed wiring and the other blocks
from their schematics, and the passives at the side of their process. The die is trimmed as in
production: offset at tt_1v80_27C, then gain at its own process, 1.8 V and 27 C (the 127/128
transition, then GTRIM at 119.92 LSB above it, one conversion a step), so both crossings of a
process start from the same code. With both trims held, the gain is then read at the crossing
from the converter's own 127/128 and 247/248 transitions, each to 1/32 LSB, as the width of a
code against ideal. The figures come from `make crossings` at commit aa306d9. The trimmed gain
must stay within -0.4 % to 0.4 %.

| process | VDD, V | temp, C | GTRIM | gain after trim, % | row |
|---|---:|---:| ---: | ---: |---|
| ss | 1.62 | -20 | 21 | +0.30 | met |
| ff | 1.98 | 85 | 6 | -0.04 | met |
| ss | 1.62 | 85 | 21 | -0.07 | met |
| ss | 1.98 | -20 | 21 | +0.01 | met |
| ss | 1.98 | 85 | 21 | -0.20 | met |
| ff | 1.62 | -20 | 6 | +0.25 | met |
| ff | 1.62 | 85 | 6 | +0.09 | met |
| ff | 1.98 | -20 | 6 | -0.12 | met |
