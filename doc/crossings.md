# Converter at the crossings

The converter bench (16 DC levels at code centres and 6 at the common-mode extremes, nominal
devices) was run at the eight crossings of the supply and temperature ranges, with the comparator
core extracted and the other blocks from their schematics, and with
the passives at the side of their process: ss with res and cap high, ff with res and cap low.
The figures come from `make crossings` at commit ce5035e. The project's margin rows ask for capture at least 0.1, setup at least 0.1, settling at least 30, DONE after DATA at least 0.5,
and the conversion time is held to at most 250 ns.

| process | VDD, V | temp, C | worst code error, LSB | conversion, ns | capture, ns | setup, ns | settling, % | DONE after DATA, ns | margins |
|---|---:|---:| ---: | ---: | ---: | ---: | ---: | ---: |---|
| ss | 1.62 | -20 | 1 | 101.5 | 0.662 | 0.289 | 68.1 | 0.85 | met |
| ff | 1.98 | 85 | 1 | 48.2 | 0.264 | 0.439 | 43.9 | 0.82 | met |
| ss | 1.62 | 85 | 1 | 100.4 | 0.616 | 0.470 | 102.5 | 0.95 | met |
| ss | 1.98 | -20 | 1 | 58.7 | 0.391 | 0.234 | 59.4 | 0.58 | met |
| ss | 1.98 | 85 | 1 | 66.3 | 0.404 | 0.282 | 79.5 | 0.68 | met |
| ff | 1.62 | -20 | 1 | 62.5 | 0.391 | 0.542 | 68.4 | 1.23 | met |
| ff | 1.62 | 85 | 1 | 65.7 | 0.382 | 0.605 | 52.4 | 1.20 | met |
| ff | 1.98 | -20 | 1 | 41.1 | 0.264 | 0.365 | 55.7 | 0.75 | met |
