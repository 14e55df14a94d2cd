#!/usr/bin/env python3
"""Delay and off-state supply current of the kit's delay cells at one corner, from transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
CELLS = ["dlygate4sd1_1", "dlygate4sd2_1", "dlygate4sd3_1", "clkdlybuf4s15_1", "clkdlybuf4s18_1", "clkdlybuf4s25_1",
         "clkdlybuf4s50_1", "clkdlybuf4s50_2", "dlymetal6s2s_1", "dlymetal6s4s_1", "dlymetal6s6s_1", "buf_1"]
PASSIVES = {"ss": ("high", "high"), "tt": ("nom", "nom"), "ff": ("low", "low")}
RESCAP = {"high": "high", "nom": "typical", "low": "low"}

# the ss pfet_01v8_hvt bin of W=0.42, L=0.5 fails BSIM4's parameter check, and that device is
# what the table must show
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def deck(process, vdd, temp):
    res, cap = PASSIVES[process]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice", f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines = [f"* delay cells at {process}, {vdd} V, {temp} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".temp {temp}", f".include {PDK / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}", "",
              "* one input pulse, 20 to 40 ns", f"vin in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)"]

    # each cell on its own supply, 5 fF of load
    for cell in CELLS:
        lines += [f"v{cell} supply_{cell} 0 {vdd}",
                  f"x{cell} in 0 0 supply_{cell} supply_{cell} out_{cell} sky130_fd_sc_hd__{cell}",
                  f"c{cell} out_{cell} 0 5f"]
    lines += ["", ".option klu", ".tran 0.01n 90n", ".control", "run"]
    for cell in CELLS:
        half = vdd / 2
        lines += [f"meas tran rise_{cell} trig v(in) val={half} rise=1 targ v(out_{cell}) val={half} rise=1",
                  f"meas tran fall_{cell} trig v(in) val={half} fall=1 targ v(out_{cell}) val={half} fall=1",
                  f"meas tran high_{cell} avg i(v{cell}) from=32n to=39n",
                  f"meas tran low_{cell} avg i(v{cell}) from=80n to=89n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("process", choices=sorted(PASSIVES))
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "delay_cells" / f"{args.process}_{args.vdd:g}v_{args.temp:g}c"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(args.process, args.vdd, args.temp))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    found = dict((name.lower(), float(value)) for name, value in
                 re.findall(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", done.stdout, re.M | re.I))
    missing = [f"{kind}_{cell}" for cell in CELLS for kind in ("rise", "fall", "high", "low") if f"{kind}_{cell}" not in found]
    if done.returncode or missing:
        print(f"delay_cells: error: ngspice exit {done.returncode}, no {', '.join(missing[:4])}; see {folder / 'deck.log'}",
              file=sys.stderr)
        return 1

    print(f"{'cell':<18} {'rise_ns':>8} {'fall_ns':>8} {'off_in_high_nA':>15} {'off_in_low_nA':>14}")
    for cell in CELLS:
        print(f"{cell:<18} {found[f'rise_{cell}'] * 1e9:8.3f} {found[f'fall_{cell}'] * 1e9:8.3f} "
              f"{-found[f'high_{cell}'] * 1e9:15.3f} {-found[f'low_{cell}'] * 1e9:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
