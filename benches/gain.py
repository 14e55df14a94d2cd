#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import blocks, measure, model, ngspice, offset, trim  # noqa: E402
from vetsar.converter import (KIT_CELLS, ROOT, Conversion, msb, msb_deck, offset_trim, partial_code,  # noqa: E402
                              partial_deck, partial_probes, simulate, corner_setup)

TYPICAL_VDD = 1.8
DAC_GAIN_DECK = ROOT / "benches/dac_gain.sp"

# the decision of bit 3 alone tells 247 from 248 once bits 7 to 4 are set, so the search's
# conversions stop there
GAIN_BIT = 3

# end levels, where the gain trim moves the code most, converted at the corner with both trims held
AGREEMENT_CODES = [8, 248]


def typical_includes(folder):
    path = offset.typical_header(blocks.LIBRARY, os.environ.get("SIGNOFF_SEED", ""), Path(folder) / "typical_header.spice")
    return [f'.include "{path}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def corner_gain_deck(includes, gtrim):
    """The dac_gain bench's first run with GTRIM held at gtrim: the sampled gain as the comparator
    decides, at this run's corner."""
    text = DAC_GAIN_DECK.read_text()
    text = re.sub(r"(?m)^\.include\s+(spice/\S+)", lambda found: f'.include "{ROOT / found[1]}"', text)
    if not re.search(r"(?m)^\.param gtrim=16$", text):
        raise measure.MeasureError(f"{DAC_GAIN_DECK} holds no '.param gtrim=16'")
    text = re.sub(r"(?m)^\.param gtrim=16$", f".param gtrim={gtrim}", text)
    head, found, _ = text.partition("print sampled_gain_error_pct\n")
    if not found:
        raise measure.MeasureError(f"{DAC_GAIN_DECK} prints no sampled_gain_error_pct")
    title, _, body = (head + found).partition("\n")
    return "\n".join([title, *includes, f'.include "{KIT_CELLS}"', body, ".endc", ".end"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # offset trim at typical, then held
    held, steps = offset_trim(folder, typical_includes(folder), TYPICAL_VDD, offset.TRIM_RAISES_CODE)
    print(f"offset trim at tt_1v80_27C: TRIM={held} after "
          + ", ".join(f"{code} {'high' if high else 'low'}" for code, high in steps))

    # gain trim at this die's trim point, with TRIM held
    point = blocks.trim_point_includes(folder)
    point_lsb = measure.lsb(TYPICAL_VDD)
    runs = []

    def first_high(vdiff):
        conversion = Conversion(f"gain_transition{len(runs):02d}", vdiff, 0.0, held, gtrim=trim.GTRIM_UNTRIMMED)
        place = folder / conversion.name
        place.mkdir(exist_ok=True)
        (place / "deck.sp").write_text(msb_deck(conversion, TYPICAL_VDD, point))
        ngspice.run(place / "deck.sp")
        high = msb(measure.read_table(place / "wave.txt", [f"v({name})" for name in partial_probes(7)]), TYPICAL_VDD)
        runs.append(f"{vdiff / point_lsb:+.4f} LSB {'high' if high else 'low'}")
        return high

    def convert(vdiff, gtrim):
        conversion = Conversion(f"gain_search{len(runs):02d}", vdiff, 0.0, held, gtrim=gtrim)
        place = folder / conversion.name
        place.mkdir(exist_ok=True)
        (place / "deck.sp").write_text(partial_deck(conversion, TYPICAL_VDD, point, GAIN_BIT))
        ngspice.run(place / "deck.sp")
        table = measure.read_table(place / "wave.txt", [f"v({name})" for name in partial_probes(GAIN_BIT)])
        code = partial_code(table, TYPICAL_VDD, GAIN_BIT)
        runs.append(f"GTRIM={gtrim} reads {code} to {code + 2 ** GAIN_BIT - 1}")
        return code

    gtrim, transition = trim.gain_trim(first_high, convert, point_lsb)
    print("gain trim at the trim point (1.8 V, 27 C, this run's process): " + "; ".join(runs))
    print(f"127/128 transition {transition / point_lsb:+.4f} LSB")
    print(f"gtrim_code = {gtrim}")

    # gain at the corner with both trims held, and untrimmed for comparison
    gains = {}
    for code in (trim.GTRIM_UNTRIMMED, gtrim):
        place = folder / f"corner_gain{code:02d}"
        place.mkdir(exist_ok=True)
        (place / "deck.sp").write_text(corner_gain_deck(ngspice.header_lines(), code))
        found = ngspice.measures(ngspice.run(place / "deck.sp"))
        if "sampled_gain_error_pct" not in found:
            raise measure.MeasureError(f"{place}: no sampled_gain_error_pct")
        gains[code] = found["sampled_gain_error_pct"]
    print(f"untrimmed_gain_error_pct = {gains[trim.GTRIM_UNTRIMMED]:.4f}")
    print(f"trimmed_gain_error_pct = {gains[gtrim]:.4f}")

    # model against transistors at the end levels with GTRIM held
    setup, _ = corner_setup()
    parameters, _ = blocks.parameters(folder)
    levels = [Conversion(f"agree{code:03d}", measure.code_centre(code, vdd), 0.0, parameters.trim_reference, gtrim=gtrim)
              for code in AGREEMENT_CODES]
    done = simulate(levels, vdd, folder, ngspice.workers(), setup)
    predicted = model.Converter(parameters, mismatch=False).convert([c.vdiff for c in done], parameters.trim_reference,
                                                                    gtrim=gtrim)
    for conversion, code in zip(done, predicted):
        print(f"{conversion.name}: transistors {conversion.code}, model {int(code)}, "
              f"ideal {measure.ideal_code(conversion.vdiff, vdd)}")
    print(f"code_difference_lsb = {max(abs(c.code - int(code)) for c, code in zip(done, predicted))}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unreadable waveform fails the bench
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
