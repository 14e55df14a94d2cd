#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import blocks, linearity, model, offset, trim  # noqa: E402

# fixed seeds of the model's own draws
DIE_SEED = 1
NOISE_SEED = 2

# coherent record near Nyquist at 2 MS/s, -0.5 dBFS, tracked through the source and the switch
RECORD = 16384
CYCLES = 8167
LEVEL_DBFS = -0.5
SAMPLE_RATE = 2e6
PHASE = 0.3


def records(die, held, noise):
    """(codes of the long record, ramp inputs, codes of the ramp) of a trimmed die, noise on, drawn
    in that order from noise."""
    lsb = die.parameters.lsb

    # long spectrum near Nyquist
    amplitude = 10 ** (LEVEL_DBFS / 20) * 128 * lsb
    omega = 2 * np.pi * CYCLES / RECORD * SAMPLE_RATE
    vcm = die.parameters.vdd / 2
    instants = np.arange(RECORD) / SAMPLE_RATE
    held_input = die.tracked(lambda time: vcm + amplitude / 2 * np.sin(omega * time + PHASE),
                             lambda time: vcm - amplitude / 2 * np.sin(omega * time + PHASE), instants)
    record = die.convert(held_input, held, noise)

    # histogram ramp
    inputs = linearity.ramp(lsb)
    return record, inputs, die.convert(inputs, held, noise)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, figures = blocks.parameters(folder)
    lsb = parameters.lsb

    print(f"model parameters at {parameters.corner}, from this run's block simulations")
    print(f"  unit                 {parameters.unit_ff:9.4f} fF ({parameters.unit_width_um:g} x {parameters.unit_length_um:g} um, "
          f"mismatch {100 * model.unit_sigma(parameters.unit_width_um, parameters.unit_length_um):.3f} %)")
    print(f"  bits, units          {list(parameters.bit_units)}, Ch {parameters.hold_units}")
    print(f"  Cs                   {figures['top_ff']:9.1f} fF a side")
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

    # production trim of the same die at typical, noise on, code held at this corner
    typical = blocks.typical(parameters, folder)
    held = trim.on_model(model.Converter(typical, die=DIE_SEED), noise, raises_code=offset.TRIM_RAISES_CODE)
    print(f"model die {DIE_SEED}: Cs {die.cs['p']:.1f} fF (p), {die.cs['n']:.1f} fF (n)")
    print(f"production trim at {typical.corner} on the model (offset {typical.offset_lsb:+.3f} LSB at "
          f"TRIM={typical.trim_reference}, trim gain {typical.trim_gain_lsb:+.4f} LSB a code): TRIM={held}, held")

    record, inputs, ramp = records(die, held, noise)
    sndr, sfdr = linearity.spectrum(record, CYCLES)
    dnl, inl = linearity.histogram(ramp)

    # every code centre, noise on, against the ideal transfer
    centres = (np.arange(256) - 128 + 0.5) * lsb
    error = int(np.max(np.abs(die.convert(centres, held, noise) - model.ideal_code(centres, parameters.vdd))))

    print(f"record of {RECORD} samples at {SAMPLE_RATE / 1e6:g} MS/s tracked through 1 kohm and the switch, tone in bin "
          f"{CYCLES} ({CYCLES / RECORD:.4f} of the sample rate), {LEVEL_DBFS} dBFS; ramp of {inputs.size} samples over +-144 LSB; code error at the 256 code centres; "
          "all figures from the model")
    print(f"trim_code = {held}")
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
