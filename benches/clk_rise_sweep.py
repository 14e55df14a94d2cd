#!/usr/bin/env python3
"""CLK rise swept across the end of one conversion, on the schematic.

Each point is one whole-converter transient: DATA starts out holding an old word, CLK falls to
convert a new level, and CLK rises again at the point's moment. Every point must end with DATA
wholly the old or the new word, and a DONE that is either absent or at least 1 ns wide and only
with the new word.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import measure, ngspice  # noqa: E402
from vetsar.converter import ROOT, columns, stimulus  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LEAVES = ["vetsar_switch", "vetsar_drv_x1", "vetsar_drv_x2", "vetsar_drv_x4", "vetsar_drv_x8",
          "vetsar_cmp", "vetsar_trim", "vetsar_ready", "vetsar_dacready"]

# name, process, vdd, temp, res and cap
CORNERS = [("tt_1v80_27C", "tt", 1.8, 27, "typical", "typical"),
           ("ff_1v98_m20C", "ff", 1.98, -20, "low", "low")]

OLD_CODE = 200
NEW_CODE = 77
SAMPLE_NS = 10.0
STEP_NS = 0.1
MIN_DONE_NS = 1.0

# the same settings as signoff's own runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def header(folder, process, vdd, temp, res, cap):
    """Model header of one corner from the kit's combined library, with its includes written out."""
    try:
        lines = ngspice.library_section(LIBRARY, process, (res, cap))
    except ngspice.SimulationError as error:
        raise measure.MeasureError(str(error)) from None
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")

    cells = folder / "cells.spice"
    parts = []
    for leaf in LEAVES:
        netlist = ROOT / "build/netlist" / f"{leaf}.spice"
        if not netlist.is_file():
            raise measure.MeasureError(f"{netlist} is missing: run make all")
        parts.append(f"* {leaf}\n" + netlist.read_text())
    cells.write_text("\n".join(parts))
    return [f'.include "{path}"', f'.include "{cells}"']


def old_word(code):
    """.ic lines that leave the result flops holding code, as a finished conversion would."""
    lines = []
    for bit in range(8):
        level = (code >> bit) & 1
        flop = f"xdut.xlogic.xdata{bit}"
        lines.append(f".ic v({flop}.a_1108_47#)={{{level}*vdd}} v({flop}.a_1283_21#)={{{1 - level}*vdd}}")
    return lines


def point_deck(vdd, includes, rise_ns, stop_ns, title):
    """One conversion of the new level with CLK rising at rise_ns (source edge start), or never."""
    vdiff = measure.code_centre(NEW_CODE, vdd)
    vp, vn = vdd / 2 + vdiff / 2, vdd / 2 - vdiff / 2
    clock = [(0, vdd), (SAMPLE_NS, vdd), (SAMPLE_NS + 1, 0.0)]
    if rise_ns is not None:
        clock += [(round(rise_ns, 3), 0.0), (round(rise_ns + 1, 3), vdd)]
    clock.append((round(stop_ns, 3), clock[-1][1]))
    text = stimulus(vdd, [(0, vp, vn), (stop_ns, vp, vn)], clock, 16, includes, title)
    return text.replace("\n.end\n", "\n" + "\n".join(old_word(OLD_CODE)) + "\n.end\n")


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)
    ngspice.run(folder / "deck.sp")
    return measure.read_table(folder / "wave.txt", columns())


def outcome(table, vdd):
    """(CLK rise time, DATA code, DONE rise, DONE width) read from a point's waveform."""
    time = table["time"]
    half = vdd / 2
    clk_rises = measure.crossings(time, table["v(clk)"], half, "rise")
    done_rises = measure.crossings(time, table["v(done)"], half, "rise")
    done_falls = measure.crossings(time, table["v(done)"], half, "fall")
    code = measure.bus_code([table[f"v(data{bit})"][-1] for bit in range(8)], vdd)
    if not len(done_rises):
        return (clk_rises[0] if len(clk_rises) else None), code, None, None
    falls = [t for t in done_falls if t > done_rises[0]]
    width = (falls[0] if falls else time[-1]) - done_rises[0]
    return (clk_rises[0] if len(clk_rises) else None), code, done_rises[0], width


def sweep(corner, out, jobs):
    name, process, vdd, temp, res, cap = corner
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    includes = header(folder, process, vdd, temp, res, cap)

    reference = simulate(folder / "reference", point_deck(vdd, includes, None, 150, f"clk rise sweep, {name}, reference"))
    time = reference["time"]
    half = vdd / 2
    _, new_code, done_ns, _ = outcome(reference, vdd)
    if done_ns is None:
        raise measure.MeasureError(f"{name}: the reference conversion has no DONE")
    ready_falls = measure.crossings(time, reference["v(xdut.ready_n)"], half, "fall")
    if len(ready_falls) != 8:
        raise measure.MeasureError(f"{name}: the reference conversion made {len(ready_falls)} decisions, not 8")
    sample_edge = measure.crossings(time, reference["v(clk)"], half, "fall")[0]
    # CLK crosses mid-supply this long after its source edge starts
    lag = sample_edge - SAMPLE_NS * 1e-9

    clkc_rises = measure.crossings(time, reference["v(xdut.clkc)"], half, "rise")
    if len(clkc_rises) != 8:
        raise measure.MeasureError(f"{name}: the reference conversion clocked the comparator {len(clkc_rises)} times, not 8")
    first = clkc_rises[7] - 0.3e-9
    last = done_ns + 1.2e-9
    count = int(round((last - first) / (STEP_NS * 1e-9))) + 1
    starts = [(first - lag) * 1e9 + index * STEP_NS for index in range(count)]

    def one(index):
        start = starts[index]
        stop = max(start, done_ns * 1e9) + 6
        table = simulate(folder / f"point{index:03d}", point_deck(vdd, includes, start, stop, f"clk rise sweep, {name}, point {index}"))
        return outcome(table, vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, range(count)))

    points = []
    for rise, code, done_rise, width in results:
        if rise is None:
            raise measure.MeasureError(f"{name}: a point has no CLK rise")
        problems = []
        if code not in (OLD_CODE, new_code):
            problems.append("mixed word")
        if width is not None and width < MIN_DONE_NS * 1e-9:
            problems.append("short DONE")
        if width is not None and code != new_code:
            problems.append("DONE with the old word")
        points.append(((rise - done_ns) * 1e9, code, None if width is None else width * 1e9, problems))
    marks = [(clkc_rises[7] - done_ns) * 1e9, (ready_falls[7] - done_ns) * 1e9]
    return {"name": name, "new": new_code, "done_ns": (done_ns - sample_edge) * 1e9, "marks": marks, "points": points}


def revision():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "rtl", "scripts", "spice", "xschem", "vetsar", "benches")
    return commit + (" with uncommitted changes" if dirty else "")


def document(results, commit):
    lines = ["# CLK rise near the end of a conversion", "",
             f"Made by `make clk_rise_sweep` on the schematic (transistors with estimated wire loads, logic as kit cells) "
             f"at commit {commit}. DATA holds {OLD_CODE} when CLK falls to convert the centre of code {NEW_CODE}, and "
             f"CLK rises again at the time in the first column, taken at mid-supply and counted from the DONE rise of "
             f"the same conversion left to finish. DATA is read at the end of each run, and a DONE pulse is measured "
             f"at mid-supply. The sweep steps by {STEP_NS} ns from 0.3 ns before the last comparator clock to 1.2 ns after DONE.", ""]
    for result in results:
        clock, ready = result["marks"]
        lines += [f"## {result['name']}", "",
                  f"Left to finish, the conversion reads {result['new']} and DONE rises {result['done_ns']:.2f} ns after the "
                  f"sample edge. The eighth CLKC rise comes at {clock:+.2f} ns and the eighth READY_N fall at {ready:+.2f} ns "
                  f"from DONE.", ""]
        failed = [point for point in result["points"] if point[3]]
        if failed:
            lines += ["Points that fail: " + "; ".join(f"{rise:+.2f} ns ({', '.join(problems)})" for rise, _, _, problems in failed) + ".", ""]
        else:
            lines += [f"Every one of the {len(result['points'])} points reads the old or the new word, and every DONE "
                      f"is at least {MIN_DONE_NS} ns wide and comes with the new word.", ""]
        lines += ["| CLK rise from DONE (ns) | DATA after | DONE width (ns) |", "|---|---|---|"]
        for rise, code, width, problems in result["points"]:
            word = "old" if code == OLD_CODE else "new" if code == result["new"] else "mixed"
            lines.append(f"| {rise:+.2f} | {code} ({word}) | {'none' if width is None else f'{width:.2f}'} |"
                         + (f" {', '.join(problems)} |" if problems else ""))
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/clk_rise_sweep"))
    parser.add_argument("--doc", default=str(ROOT / "doc/clk_rise_sweep.md"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    commit = revision()
    results = [sweep(corner, Path(args.out).resolve(), args.jobs) for corner in CORNERS]
    Path(args.doc).write_text(document(results, commit))
    failed = sum(1 for result in results for point in result["points"] if point[3])
    for result in results:
        print(f"{result['name']}: {len(result['points'])} points, new word {result['new']}, "
              f"{sum(1 for point in result['points'] if point[3])} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"clk rise sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
