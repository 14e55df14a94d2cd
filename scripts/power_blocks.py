#!/usr/bin/env python3
"""Supply power of each block at 2 MS/s, tt_1v80_27C: the comparator core extracted (make extract),
the other blocks schematic.

The power bench's deck is run on a copy of the top level in which every block draws from a supply
of its own, each held at VDD by a zero-volt source, so the average current of each source is the
block's share. The copy and the deck are written into build/power_blocks and never committed.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import measure, ngspice  # noqa: E402
from vetsar.blocks import KIT_CELLS, LIBRARY, ROOT  # noqa: E402

VDD = 1.8
DRAWN = ("vetsar_cmp", "vetsar_trim", "vetsar_ready")

# instance name prefix to block; the first match wins
BLOCKS = [
    ("xlogic", "logic"), ("xoutnload", "logic"),
    ("xdacready", "dacready"),
    ("xswitch", "switch"),
    ("xdrv", "drivers"), ("xdacp", "drivers"), ("xdacn", "drivers"),
    ("xcore", "core"),
]
NAMES = {"logic": "SAR logic and standby control (kit cells)", "drivers": "DAC drivers and arrays",
         "core": "comparator core", "switch": "sampling switches", "dacready": "DAC-ready delay"}


def split_top(text):
    """The top level as subcircuit vetsar_split, whose blocks each have a supply port VDD_<block>."""
    joined = re.sub(r"\n\+", " ", text)
    lines = []
    for line in joined.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "vetsar"]:
            ports = [field for field in fields[2:] if field != "VDD"]
            supplies = [f"VDD_{block.upper()}" for block in NAMES]
            lines.append(" ".join([".subckt", "vetsar_split", *ports, *supplies]))
            continue
        if fields and fields[0][0].lower() == "x":
            block = next((block for prefix, block in BLOCKS if fields[0].lower().startswith(prefix)), None)
            if block is None and "VDD" in fields:
                raise measure.MeasureError(f"instance {fields[0]} belongs to no block")
            fields = [f"VDD_{block.upper()}" if field == "VDD" else field for field in fields]
            line = " ".join(fields)
        elif "VDD" in fields:
            raise measure.MeasureError(f"a device outside the blocks is on VDD: {line}")
        lines.append(line.replace(".ends vetsar", ".ends vetsar_split"))
    return "\n".join(lines) + "\n"


def deck(folder):
    power = (ROOT / "benches/power.sp").read_text()
    body = re.sub(r"(?m)^\.include\s+(\S+)$", lambda match: f'.include "{ROOT / match[1]}"', power)
    body = body.replace(".include \"" + str(ROOT / "spice/vetsar.spice") + "\"", f'.include "{folder / "split.spice"}"')
    dut = "+ data0 data1 data2 data3 data4 data5 data6 data7 done vdd 0 vetsar"
    if dut not in body:
        raise measure.MeasureError("the power deck's macro instance has changed")
    supplies = " ".join(f"vdd_{block}" for block in NAMES)
    body = body.replace(dut, f"+ data0 data1 data2 data3 data4 data5 data6 data7 done 0 {supplies} vetsar_split")
    sources = [f"vblock_{block} vdd vdd_{block} 0" for block in NAMES]
    body = body.replace(".save i(vsupply)", ".save " + " ".join(f"i(vblock_{block})" for block in NAMES) + " i(vsupply)")
    meas = [f".meas tran {block}_current avg i(vblock_{block}) from=250n to=4250n" for block in NAMES]
    header = [*ngspice.library_section(LIBRARY, "tt"), ".temp 27", f".param vdd={VDD}"]
    leaves = []
    for path in sorted((ROOT / "build/netlist").glob("*.spice")):
        if path.stem in DRAWN:
            path = ROOT / "build/extract" / path.name
            if not path.is_file():
                raise measure.MeasureError(f"no extracted netlist {path}: run make extract")
        leaves.append(f'.include "{path}"')
    lines = body.splitlines()
    return "\n".join([lines[0], *header, *leaves, f'.include "{KIT_CELLS}"', *lines[1:-1], *sources, *meas,
                      ".end"]) + "\n"


def main():
    folder = ROOT / "build/power_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split_top((ROOT / "spice/vetsar.spice").read_text()))
    (folder / "deck.sp").write_text(deck(folder))
    log = ngspice.run(folder / "deck.sp", timeout_minutes=30)
    found = ngspice.measures(log)
    total = -found["supply_current"] * VDD * 1e6
    print(f"| Block | Power, uW | Share |\n|---|---|---|")
    parts = 0.0
    for block, name in NAMES.items():
        watts = found[f"{block}_current"] * VDD * 1e6
        parts += watts
        print(f"| {name} | {watts:.1f} | {100 * watts / total:.0f} % |")
    print(f"| macro | {total:.1f} | |")
    if abs(parts - total) > 0.01 * total:
        raise measure.MeasureError(f"the blocks add up to {parts:.2f} uW, not {total:.2f} uW")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, KeyError, subprocess.SubprocessError) as error:
        print(f"power by block failed: {error}", file=sys.stderr)
        sys.exit(1)
