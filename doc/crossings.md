# Converter at the crossings

The converter bench (16 DC levels at code centres, 4 at the common-mode extremes and 1 uV above
the 127/128 transition at both extremes, nominal devices) was run at the eight crossings of the
supply and temperature ranges, with the comparator core extracted, the logic with its routed
wiring and the other blocks from their schematics, and with
the passives at the side of their process: ss with res and cap high, ff with res and cap low.
The figures come from `make crossings` at commit ab0ab93. The project's margin rows ask for capture at least 0.1, setup at least 0.1, settling at least 30, DONE after DATA at least 0.5,
and the conversion time is held to at most 250 ns.

| process | VDD, V | temp, C | worst code error, LSB | conversion, ns | capture, ns | setup, ns | settling, % | DONE after DATA, ns | margins |
|---|---:|---:| ---: | ---: | ---: | ---: | ---: | ---: |---|
| ss | 1.62 | -20 | 1 | 119.3 | 0.811 | 0.625 | 50.8 | 1.92 | met |
| ff | 1.98 | 85 | 2 | 49.3 | 0.323 | 0.472 | 42.1 | 0.89 | met |
| ss | 1.62 | 85 | 1 | 107.6 | 0.754 | 0.715 | 83.0 | 1.79 | met |
| ss | 1.98 | -20 | 1 | 62.5 | 0.469 | 0.390 | 46.2 | 1.09 | met |
| ss | 1.98 | 85 | 1 | 69.4 | 0.480 | 0.414 | 66.4 | 1.15 | met |
| ff | 1.62 | -20 | 1 | 66.0 | 0.470 | 0.599 | 61.1 | 1.33 | met |
| ff | 1.62 | 85 | 2 | 68.5 | 0.454 | 0.647 | 50.8 | 1.30 | met |
| ff | 1.98 | -20 | 2 | 42.5 | 0.305 | 0.406 | 53.5 | 0.82 | met |
