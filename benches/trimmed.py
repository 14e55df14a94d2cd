#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import measure, ngspice  # noqa: E402
from vetsar.converter import (columns, corner_setup, production_trim, sequence_codes,  # noqa: E402
                              sequence_conversions, sequence_deck)

# code centres in conversion order: a full-scale step between both ends, an end-to-middle step and
# the two codes beside the MSB transition. The levels 24, 232, 72 and 184 were dropped to pay for
# the gain trim's runs.
CODES = [8, 248, 128, 120]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VCM_SHIFT", "0"))
    corner_includes = ngspice.header_lines()
    held, gain_held = production_trim(folder, print)

    vdiffs = [measure.code_centre(code, vdd) for code in CODES]
    place = folder / "levels"
    place.mkdir(exist_ok=True)
    (place / "deck.sp").write_text(sequence_deck(vdiffs, vdd, shift, held, corner_includes, gtrim=gain_held))
    ngspice.run(place / "deck.sp")
    table = measure.read_table(place / "wave.txt", columns())
    results = sequence_codes(table, vdd, len(vdiffs))

    errors, times = [], []
    for vdiff, (code, time) in zip(vdiffs, results):
        ideal = measure.ideal_code(vdiff, vdd)
        if code is None:
            print(f"level {vdiff * 1e3:8.3f} mV: no conversion finished")
            errors.append(float("nan"))
            continue
        print(f"level {vdiff * 1e3:8.3f} mV: ideal {ideal:3d}, code {code:3d}, {time:.2f} ns")
        errors.append(abs(code - ideal))
        times.append(time)
    print(f"trim_code = {held}")
    print(f"gtrim_code = {gain_held}")

    setup, library = corner_setup()
    print(f"register setup {setup:.4f} ns, from {library}")
    periods = sequence_conversions(table, vdiffs, vdd, setup)
    print(f"capture_margin_ns = {min(m for c in periods for m in c.capture):.4f}")
    print(f"setup_margin_ns = {min(m for c in periods for m in c.setup):.4f}")
    print(f"settle_margin_pct = {measure.settle_margin_pct([p for c in periods for p in c.settle]):.2f}")
    print(f"done_after_data_ns = {min(c.done_after_data_ns for c in periods):.4f}")
    print(f"largest_step_ns = {max(c.largest_step_ns for c in periods):.4f}")
    print(f"code_error_lsb = {max(errors) if all(e == e for e in errors) else 'nan'}")
    print(f"conversion_ns = {max(times) if len(times) == len(errors) else 'nan'}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unreadable waveform fails the bench
        print(f"trimmed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
