#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import ngspice  # noqa: E402
from vetsar.converter import production_trim, transfer_gain  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # production trim: offset at typical, then gain at this die's own process, 1.8 V and 27 C
    held, gain_held = production_trim(folder, print)
    print(f"trim_code = {held}")
    print(f"gtrim_code = {gain_held}")

    # the converter's own gain at the corner with both trims held, from its transitions
    gain = transfer_gain(folder, ngspice.header_lines(), vdd, held, gain_held, lambda text: print(f"transfer: {text}"))
    print(f"trimmed_gain_error_pct = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run or unreadable waveform fails the bench
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
