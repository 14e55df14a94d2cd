# Converter at the crossings

The converter bench (16 DC levels at code centres and 6 at the common-mode extremes, nominal
devices) was run on the schematic at the eight crossings of the supply and temperature ranges, with
the passives at the side of their process: ss with res and cap high, ff with res and cap low.
The figures come from `make crossings` at commit 0310588. The project's margin rows ask for capture at least 0.1, setup at least 0.1, settling at least 30, DONE after DATA at least 0.5,
and the conversion time is held to at most 250 ns.

| process | VDD, V | temp, C | worst code error, LSB | conversion, ns | capture, ns | setup, ns | settling, % | DONE after DATA, ns | margins |
|---|---:|---:| ---: | ---: | ---: | ---: | ---: | ---: |---|
| ss | 1.62 | -20 | 1 | 85.2 | 0.666 | 0.243 | 66.4 | 0.84 | met |
| ff | 1.98 | 85 | 1 | 39.6 | 0.270 | 0.414 | 52.0 | 0.81 | met |
| ss | 1.62 | 85 | 1 | 82.5 | 0.622 | 0.416 | 90.6 | 0.93 | met |
| ss | 1.98 | -20 | 1 | 48.8 | 0.391 | 0.203 | 49.8 | 0.57 | met |
| ss | 1.98 | 85 | 1 | 54.0 | 0.407 | 0.244 | 67.5 | 0.66 | met |
| ff | 1.62 | -20 | 1 | 51.9 | 0.405 | 0.516 | 73.6 | 1.21 | met |
| ff | 1.62 | 85 | 1 | 53.9 | 0.389 | 0.569 | 57.4 | 1.18 | met |
| ff | 1.98 | -20 | 1 | 34.1 | 0.259 | 0.347 | 65.9 | 0.75 | met |
