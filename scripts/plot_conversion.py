#!/usr/bin/env python3
"""doc/conversion.png: one conversion of the converter bench, from its run folder.

usage: plot_conversion.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is one level's folder of the converter bench (deck.sp and wave.txt). The bench stops
each run as DONE rises, so the plot ends there.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import converter, measure  # noqa: E402

TRACES = [("v(clk)", "CLK"), ("v(xdut.clkc)", "CLKC"), ("v(xdut.ready_n)", "READY_N"), ("v(done)", "DONE")]


def main(folder, output):
    folder = Path(folder)
    table = measure.read_table(folder / "wave.txt", converter.columns())
    time = table["time"] * 1e9
    supply = next(line.split() for line in (folder / "deck.sp").read_text().splitlines() if line.startswith("vsupply "))
    vdd = float(supply[3])
    lsb = measure.lsb(vdd)

    figure, axes = plt.subplots(len(TRACES) + 1, 1, sharex=True, figsize=(7.0, 5.2),
                                gridspec_kw={"height_ratios": [2.2] + [1] * len(TRACES)})
    difference = (table["v(xdut.topp)"] - table["v(xdut.topn)"]) / lsb
    axes[0].plot(time, difference, color="tab:blue", linewidth=1)
    axes[0].axhline(0, color="gray", linewidth=0.5)
    axes[0].set_ylabel("TOPP - TOPN\n(LSB)")
    axes[0].set_ylim(-150, 150)
    for axis, (name, label) in zip(axes[1:], TRACES):
        axis.plot(time, table[name], color="black", linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_yticks([0, vdd])
        axis.set_ylim(-0.2, vdd + 0.2)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(time[0], time[-1])
    code = measure.bus_code([table[f"v(data{bit})"][-1] for bit in range(8)], vdd)
    axes[0].set_title(f"{folder.name}: DATA = {code}", fontsize=9)
    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
