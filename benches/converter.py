#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import blocks, measure, model, ngspice, trim  # noqa: E402
from vetsar.converter import Conversion, corner_setup, simulate, transition  # noqa: E402

# 16 code centres, spaced 16 codes, the outer ones 8 codes from each end
CODES = [8 + 16 * step for step in range(16)]

# conversion time also at the common-mode extremes, where the input pair is slowest, 1 uV to
# either side of the 127 to 128 transition that the transistors show there, where the first
# decision is the slowest one the converter makes. The end codes at those common modes were
# dropped to pay for the gain trim's runs.
COMMON_MODE_SHIFTS = [-0.1, 0.1]
FROM_TRANSITION_V = 1e-6
SIDES = {"above": 1, "below": -1}

# end levels, where the gain trim moves the code most, converted again with GTRIM trimmed
TRIMMED_AGREEMENT_CODES = [8, 248]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VCM_SHIFT", "0"))
    jobs = ngspice.workers()
    conversions = [Conversion(f"code{code:03d}", measure.code_centre(code, vdd), shift) for code in CODES]
    setup, library = corner_setup()
    print(f"register setup {setup:.4f} ns, from {library}")
    parameters, _ = blocks.parameters(os.environ["SIGNOFF_DIR"])

    # each common mode's transition, the two searches side by side, tracked as long as the
    # conversions beside it, because a shorter start moved the trip by about 1 uV
    includes = ngspice.header_lines()
    names = {offset: f"transition_cm{'low' if offset < 0 else 'high'}" for offset in COMMON_MODE_SHIFTS}
    with ThreadPoolExecutor(max_workers=min(jobs, len(COMMON_MODE_SHIFTS))) as pool:
        found = dict(zip(COMMON_MODE_SHIFTS, pool.map(
            lambda offset: transition(f"{names[offset]}_step", shift + offset, vdd, os.environ["SIGNOFF_DIR"], includes,
                                      track_ns=Conversion.track_ns),
            COMMON_MODE_SHIFTS)))
    for offset, (vdiff, steps) in found.items():
        print(f"{names[offset]}: 127 to 128 at {vdiff * 1e6:+.1f} uV, first decisions at "
              + ", ".join(f"{level * 1e6:+.1f} uV {'high' if high else 'low'}" for level, high in steps))
        conversions += [Conversion(f"{names[offset]}_{side}", vdiff + sign * FROM_TRANSITION_V, shift + offset)
                        for side, sign in SIDES.items()]

    # the end levels again with GTRIM at the code that the model's own gain trim picks at its trim
    # point, for the model's agreement with the gain trimmed
    point = blocks.trim_point(parameters, os.environ["SIGNOFF_DIR"])
    gain_held, _ = trim.on_model_gain(model.Converter(point, mismatch=False), None, parameters.trim_reference)
    conversions += [Conversion(f"gtrim{gain_held:02d}_code{code:03d}", measure.code_centre(code, vdd), shift,
                               parameters.trim_reference, gtrim=gain_held) for code in TRIMMED_AGREEMENT_CODES]
    done = simulate(conversions, vdd, os.environ["SIGNOFF_DIR"], jobs, setup)

    print(f"{'run':<22} {'vdiff_mV':>9} {'ideal':>6} {'code':>5} {'time_ns':>8}")
    for conversion in done:
        ideal = measure.ideal_code(conversion.vdiff, vdd)
        print(f"{conversion.name:<22} {conversion.vdiff * 1e3:9.3f} {ideal:6d} {conversion.code:5d} {conversion.conversion_ns:8.2f}")
    by_name = {conversion.name: conversion for conversion in done}
    for name in names.values():
        print(f"{name}: " + ", ".join(f"T {side} {by_name[f'{name}_{side}'].conversion_ns:.2f} ns "
                                      f"(code {by_name[f'{name}_{side}'].code})" for side in SIDES))

    errors = [abs(c.code - measure.ideal_code(c.vdiff, vdd)) for c in done]
    times = [c.conversion_ns for c in done]
    print(f"code_error_lsb = {max(errors)}")
    print(f"conversion_ns = {max(times) if not any(map(math.isnan, times)) else 'nan'}")
    print(f"capture_margin_ns = {min(m for c in done for m in c.capture):.4f}")
    setups = [m for c in done for m in c.setup]
    print(f"setup_margin_ns = {min(setups):.4f}" if setups else "setup_margin_ns = nan")
    print(f"settle_margin_pct = {measure.settle_margin_pct([p for c in done for p in c.settle]):.2f}")
    print(f"dac_error_lsb = {max(c.dac_error_lsb for c in done):.4f}")
    gaps = [c.done_after_data_ns for c in done]
    print(f"done_after_data_ns = {min(gaps):.4f}" if not any(map(math.isnan, gaps)) else "done_after_data_ns = nan")
    print(f"slowest_run_s = {max(c.run_seconds for c in done):.1f}")
    costly = max(done, key=lambda c: c.iterations)
    print(f"costliest run: {costly.name}, {costly.conversion_ns:.1f} ns")
    print(f"conversion_timepoints = {costly.timepoints}")
    print(f"conversion_iterations = {costly.iterations}")

    # the model on the same 16 levels, noise and kT/C off because the transient is noiseless
    levels = done[:len(CODES)]
    if any(c.trim != parameters.trim_reference for c in levels):
        raise measure.MeasureError("the model's offset was taken at another trim code than the conversions")
    die = model.Converter(parameters, mismatch=False)
    predicted = die.convert([c.vdiff for c in levels], parameters.trim_reference)
    print(f"model at {parameters.corner} from this run's block simulations, nominal units, "
          "noise and kT/C off because the transient is noiseless")
    print(f"{'run':<16} {'transistors':>11} {'model':>6}")
    for conversion, code in zip(levels, predicted):
        print(f"{conversion.name:<16} {conversion.code:11d} {int(code):6d}")
    print(f"code_difference_lsb = {max(abs(c.code - int(code)) for c, code in zip(levels, predicted))}")

    ends = [c for c in done if c.name.startswith("gtrim")]
    predicted = die.convert([c.vdiff for c in ends], parameters.trim_reference, gtrim=gain_held)
    print(f"model at GTRIM={gain_held}, its gain trim at {point.corner}")
    for conversion, code in zip(ends, predicted):
        print(f"{conversion.name:<16} {conversion.code:11d} {int(code):6d}")
    print(f"code_difference_trimmed_lsb = {max(abs(c.code - int(code)) for c, code in zip(ends, predicted))}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unreadable waveform fails the bench
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
