# Converter at the crossings

The converter bench (16 DC levels at code centres and 6 at the common-mode extremes, nominal
devices) was run at the eight crossings of the supply and temperature ranges, with the comparator
core extracted and the other blocks from their schematics, and with
the passives at the side of their process: ss with res and cap high, ff with res and cap low.
The figures come from `make crossings` at commit 11bb940. The project's margin rows ask for capture at least 0.1, setup at least 0.1, settling at least 30, DONE after DATA at least 0.5,
and the conversion time is held to at most 250 ns.

| process | VDD, V | temp, C | worst code error, LSB | conversion, ns | capture, ns | setup, ns | settling, % | DONE after DATA, ns | margins |
|---|---:|---:| ---: | ---: | ---: | ---: | ---: | ---: |---|
| ss | 1.62 | -20 | 1 | 102.5 | 0.664 | 0.288 | 68.1 | 0.85 | met |
| ff | 1.98 | 85 | 1 | 48.6 | 0.265 | 0.439 | 43.7 | 0.82 | met |
| ss | 1.62 | 85 | 1 | 101.2 | 0.615 | 0.471 | 102.8 | 0.96 | met |
| ss | 1.98 | -20 | 1 | 59.2 | 0.389 | 0.234 | 59.3 | 0.58 | met |
| ss | 1.98 | 85 | 1 | 66.7 | 0.404 | 0.282 | 79.5 | 0.68 | met |
| ff | 1.62 | -20 | 1 | 63.1 | 0.391 | 0.548 | 68.3 | 1.23 | met |
| ff | 1.62 | 85 | 1 | 66.2 | 0.382 | 0.605 | 52.9 | 1.20 | met |
| ff | 1.98 | -20 | 1 | 41.5 | 0.255 | 0.365 | 55.7 | 0.75 | met |
