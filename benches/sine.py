#!/usr/bin/env python3
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import blocks, linearity, measure, model, ngspice  # noqa: E402
from vetsar.converter import columns, sample_instants, sequence_codes, sine_deck  # noqa: E402

# coherent record at 2 MS/s: 29 cycles in 64 samples, 906.25 kHz, -0.5 dBFS
RECORD = 64
CYCLES = 29
PERIOD_NS = 500
HIGH_NS = 120
LEVEL_DBFS = -0.5
CHUNK = 8

FREQUENCY_HZ = CYCLES / RECORD * 1e9 / PERIOD_NS


def source(vdd, amplitude, sign):
    """One input pin as a function of time from the record's start."""
    return lambda time: vdd / 2 + sign * amplitude / 2 * np.sin(2 * np.pi * FREQUENCY_HZ * time)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = int(os.environ.get("VETSAR_SINE_SAMPLES", str(CHUNK)))
    jobs = ngspice.workers(default=3)
    if count % CHUNK or not CHUNK <= count <= RECORD:
        raise measure.MeasureError(f"VETSAR_SINE_SAMPLES must be a multiple of {CHUNK} up to {RECORD}")
    lsb = measure.lsb(vdd)
    amplitude = 10 ** (LEVEL_DBFS / 20) * 128 * lsb
    includes = ngspice.header_lines()
    parameters, _ = blocks.parameters(folder)

    def chunk(first):
        place = folder / f"chunk{first // CHUNK}"
        place.mkdir(exist_ok=True)
        (place / "deck.sp").write_text(sine_deck(vdd, amplitude, FREQUENCY_HZ, first, CHUNK, parameters.trim_reference,
                                                 includes, PERIOD_NS, HIGH_NS))
        log = ngspice.run(place / "deck.sp")
        table = measure.read_table(place / "wave.txt", columns() + ["v(xdut.sample)"])
        results = sequence_codes(table, vdd, CHUNK, PERIOD_NS, HIGH_NS)
        instants = [first * PERIOD_NS * 1e-9 + t for t in sample_instants(table, vdd, CHUNK, PERIOD_NS, HIGH_NS)]
        _, iterations = ngspice.transient_cost(log)
        return results, instants, iterations

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        chunks = list(pool.map(chunk, range(0, count, CHUNK)))
    results = [result for part in chunks for result in part[0]]
    instants = np.array([instant for part in chunks for instant in part[1]])
    if any(code is None for code, _ in results):
        raise measure.MeasureError("a conversion of the record never finished")
    codes = np.array([code for code, _ in results])
    times = [time for _, time in results]

    # the model on the same instants, nominal units, noise and kT/C off like the transient
    die = model.Converter(parameters, mismatch=False)
    inp, inn = source(vdd, amplitude, 1), source(vdd, amplitude, -1)
    held = die.tracked(inp, inn, instants)
    predicted = die.convert(held, parameters.trim_reference)
    ideal = model.ideal_code(inp(instants) - inn(instants), vdd)

    print(f"{count} samples of {FREQUENCY_HZ / 1e3:.2f} kHz at {1e3 / PERIOD_NS:g} MS/s, {LEVEL_DBFS} dBFS "
          f"({amplitude:.4f} V peak differential), 1 kohm source, CLK high {HIGH_NS} ns, TRIM={parameters.trim_reference}")
    print(f"{'sample':>6} {'instant_ns':>11} {'ideal':>6} {'transistors':>11} {'model':>6} {'time_ns':>8}")
    for index in range(count):
        print(f"{index:6d} {instants[index] * 1e9:11.3f} {ideal[index]:6d} {codes[index]:11d} {predicted[index]:6d} "
              f"{times[index]:8.2f}")
    difference = int(np.max(np.abs(codes - predicted)))
    summary = {"samples": count, "conversion_ns": max(times), "model_difference_lsb": difference,
               "transient_iterations": sum(part[2] for part in chunks),
               "codes": codes.tolist(), "model_codes": predicted.tolist(), "ideal_codes": ideal.tolist()}
    if count == RECORD:
        for name, record in (("", codes), ("model_", predicted)):
            sndr, _ = linearity.spectrum(record, CYCLES)
            spur, spur_bin = linearity.largest_spur(record, CYCLES)
            summary.update({f"{name}sndr_db": sndr, f"{name}enob_bits": linearity.enob(sndr), f"{name}spur_dbc": spur,
                            f"{name}spur_khz": spur_bin * 1e6 / PERIOD_NS / RECORD})
    (folder / "sine.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, value in summary.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if any(math.isnan(t) for t in times):
        raise measure.MeasureError("a conversion time is missing")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unreadable waveform fails the bench
        print(f"sine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
