#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import blocks, linearity, model, offset, trim  # noqa: E402

# fixed seeds of the model's own draws; the gain trim draws its noise apart, so that the
# record and the ramp draw theirs as they did before it
DIE_SEED = 1
NOISE_SEED = 2
GAIN_NOISE_SEED = 3

# coherent record near Nyquist at 2 MS/s, -0.5 dBFS, tracked through the source and the switch
RECORD = 16384
CYCLES = 8167
LEVEL_DBFS = -0.5
SAMPLE_RATE = 2e6
PHASE = 0.3


def records(die, held, gain_held, noise):
    """(codes of the long record, ramp inputs, codes of the ramp) of a die trimmed to TRIM held and
    GTRIM gain_held, noise on, drawn in that order from noise."""
    lsb = die.parameters.lsb

    # long spectrum near Nyquist
    amplitude = 10 ** (LEVEL_DBFS / 20) * 128 * lsb
    omega = 2 * np.pi * CYCLES / RECORD * SAMPLE_RATE
    vcm = die.parameters.vdd / 2
    instants = np.arange(RECORD) / SAMPLE_RATE
    held_input = die.tracked(lambda time: vcm + amplitude / 2 * np.sin(omega * time + PHASE),
                             lambda time: vcm - amplitude / 2 * np.sin(omega * time + PHASE), instants, gain_held)
    record = die.convert(held_input, held, noise, gain_held)

    # histogram ramp
    inputs = linearity.ramp(lsb)
    return record, inputs, die.convert(inputs, held, noise, gain_held)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, figures = blocks.parameters(folder)
    lsb = parameters.lsb

    print(f"model parameters at {parameters.corner}, from this run's block simulations")
    print(f"  unit                 {parameters.unit_ff:9.4f} fF ({parameters.unit_width_um:g} x {parameters.unit_length_um:g} um, "
          f"mismatch {100 * model.unit_sigma(parameters.unit_width_um, parameters.unit_length_um):.3f} %)")
    print(f"  bits, units          {list(parameters.bit_units)}, Ch {parameters.hold_units}, "
          f"gain-trim groups {list(parameters.group_units)}")
    print(f"  Cs                   {figures['top_ff']:9.1f} fF a side at GTRIM={parameters.gtrim_reference}")
    print(f"  Cs read in decision  {figures['top_decide_ff']:9.1f} fF (1 ns in, not used)")
    print(f"  top-plate parasitic  {parameters.top_parasitic_ff:9.1f} fF")
    print(f"  sampled gain         {100 * parameters.injection_gain:+9.3f} %")
    print(f"  offset at TRIM={parameters.trim_reference}   {parameters.offset_lsb:+9.3f} LSB")
    print(f"  trim gain            {parameters.trim_gain_lsb:+9.4f} LSB a code")
    print(f"  comparator noise     {parameters.comparator_noise_lsb:9.4f} LSB rms a decision (.noise estimate)")
    print(f"  kT/C                 {parameters.sampling_noise_lsb:9.4f} LSB rms a sample (.noise estimate)")
    print(f"  comparator decisions {figures['decisions']}")
    span = [volts for volts in parameters.switch_volts if abs(volts - parameters.vdd / 2) <= 0.1 + 0.3 * parameters.vdd / 1.8]
    inside = model.Converter(parameters, mismatch=False).switch_ohms(np.array(span))
    print(f"  switch on-resistance {inside.min():9.1f} to {inside.max():.1f} ohm over the input range")

    die = model.Converter(parameters, die=DIE_SEED)
    noise = np.random.default_rng(NOISE_SEED)

    # production trim: offset at typical, then gain at the die's trim point, both held at this corner
    typical = blocks.typical(parameters, folder)
    held = trim.on_model(model.Converter(typical, die=DIE_SEED), noise, raises_code=offset.TRIM_RAISES_CODE)
    print(f"production trim at {typical.corner} on the model (offset {typical.offset_lsb:+.3f} LSB at "
          f"TRIM={typical.trim_reference}, trim gain {typical.trim_gain_lsb:+.4f} LSB a code): TRIM={held}, held")
    point = blocks.trim_point(parameters, folder)
    at_point = model.Converter(point, die=DIE_SEED)
    gain_held, transition = trim.on_model_gain(at_point, np.random.default_rng(GAIN_NOISE_SEED), held)
    print(f"gain trim at {point.corner} on the model (unit {point.unit_ff:.4f} fF, parasitic "
          f"{point.top_parasitic_ff:.1f} fF, sampled gain {100 * point.injection_gain:+.3f} %): 127/128 at "
          f"{transition / point.lsb:+.4f} LSB (noiseless {at_point.transition(trim.MID_CODE, held) / point.lsb:+.4f}), "
          f"GTRIM={gain_held}, held")
    untrimmed, trimmed = (100 * at_point.gain(code) for code in (trim.GTRIM_UNTRIMMED, gain_held))
    print(f"gain at {point.corner}: {untrimmed:+.3f} % at GTRIM={trim.GTRIM_UNTRIMMED}, {trimmed:+.3f} % trimmed")
    untrimmed, trimmed = (100 * die.gain(code) for code in (trim.GTRIM_UNTRIMMED, gain_held))
    print(f"gain at {parameters.corner}: {untrimmed:+.3f} % at GTRIM={trim.GTRIM_UNTRIMMED}, {trimmed:+.3f} % trimmed, "
          f"drift {100 * (die.gain(gain_held) - at_point.gain(gain_held)):+.3f} % from the trim point")
    print(f"model die {DIE_SEED}: Cs {die.cs('p', gain_held):.1f} fF (p), {die.cs('n', gain_held):.1f} fF (n) "
          f"at GTRIM={gain_held}")

    record, inputs, ramp = records(die, held, gain_held, noise)
    sndr, sfdr = linearity.spectrum(record, CYCLES)
    dnl, inl = linearity.histogram(ramp)

    # every code centre, noise on, against the ideal transfer
    centres = (np.arange(256) - 128 + 0.5) * lsb
    error = int(np.max(np.abs(die.convert(centres, held, noise, gain_held) - model.ideal_code(centres, parameters.vdd))))

    print(f"record of {RECORD} samples at {SAMPLE_RATE / 1e6:g} MS/s tracked through 1 kohm and the switch, tone in bin "
          f"{CYCLES} ({CYCLES / RECORD:.4f} of the sample rate), {LEVEL_DBFS} dBFS; ramp of {inputs.size} samples over +-144 LSB; code error at the 256 code centres; "
          "all figures from the model")
    print(f"trim_code = {held}")
    print(f"gtrim_code = {gain_held}")
    print(f"gain_untrimmed_pct = {untrimmed:.4f}")
    print(f"gain_trimmed_pct = {trimmed:.4f}")
    print(f"trimmed_offset_lsb = {die.offset(held) / lsb:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"enob_bits = {linearity.enob(sndr):.4f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")
    print(f"code_error_lsb = {error}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run, parse or parameter fails the bench
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
