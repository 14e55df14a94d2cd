#!/usr/bin/env python3
"""doc/linearity.png and doc/spectrum.png: the model bench's die, from one of its run folders.

usage: plot_model.py RUN_FOLDER OUTPUT_FOLDER
RUN_FOLDER is the model bench's folder at one corner (model_parameters.json and command.log). The
die, noise seed, trim code, record and ramp are those of the bench, so the plots show the records
behind its printed figures.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from vetsar import linearity, model, trim  # noqa: E402


def main(folder, output):
    folder, output = Path(folder), Path(output)
    parameters = model.load(folder / "model_parameters.json")
    log = (folder / "command.log").read_text()
    codes = {}
    for name in ("trim_code", "gtrim_code"):
        found = re.search(rf"(?m)^{name} = (\d+)$", log)
        if not found:
            sys.exit(f"{folder / 'command.log'} prints no {name}")
        codes[name] = int(found[1])
    held, gain_held = codes["trim_code"], codes["gtrim_code"]
    lsb = parameters.lsb

    # the bench's draws in the bench's order: trim, record, ramp
    # The trim's noise draws do not depend on the die's parameters, so the trim is run again on this
    # corner's die to advance the generator, and the codes held are those that the bench printed. The
    # gain trim draws from a generator of its own.
    die = model.Converter(parameters, die=bench.DIE_SEED)
    noise = np.random.default_rng(bench.NOISE_SEED)
    trim.on_model(die, noise)
    record, inputs, ramp = bench.records(die, held, gain_held, noise)
    dnl, inl = linearity.histogram(ramp)
    sndr, sfdr = linearity.spectrum(record, bench.CYCLES)

    figure, (transfer, top, bottom) = plt.subplots(3, 1, figsize=(7.0, 6.0),
                                                   gridspec_kw={"height_ratios": [1.6, 1, 1]})
    transfer.plot(inputs / lsb, ramp, color="tab:blue", linewidth=0.8, label="model")
    transfer.plot(inputs / lsb, model.ideal_code(inputs, parameters.vdd), color="gray", linewidth=0.6,
                  linestyle="--", label="ideal")
    transfer.set_xlabel("INP - INN (LSB)")
    transfer.set_ylabel("DATA")
    transfer.legend(loc="upper left", fontsize=8)
    transfer.grid(alpha=0.3)
    codes = np.arange(1, 255)
    top.step(codes, dnl, where="mid", color="tab:blue", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.sharex(bottom)
    for axis in (top, bottom):
        axis.set_ylim(-0.25, 0.25)
        axis.axhline(0, color="gray", linewidth=0.5)
        axis.grid(alpha=0.3)
    transfer.set_title(f"model, {parameters.corner}, die {bench.DIE_SEED}, TRIM={held}, GTRIM={gain_held}, noise on: "
                       f"DNL {linearity.worst(dnl):+.3f}, INL {linearity.worst(inl):+.3f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "linearity.png", dpi=90)

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / power[bench.CYCLES])
    frequency = np.arange(power.size) / bench.RECORD
    figure, axis = plt.subplots(figsize=(7.0, 3.2))
    axis.plot(frequency[1:], decibels[1:], color="black", linewidth=0.5)
    axis.set_xlim(0, 0.5)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dBc")
    axis.grid(alpha=0.3)
    axis.set_title(f"model, {parameters.corner}, {bench.RECORD} samples, tone in bin {bench.CYCLES}, "
                   f"{bench.LEVEL_DBFS} dBFS\nSNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, "
                   f"ENOB {linearity.enob(sndr):.2f} bits", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "spectrum.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
