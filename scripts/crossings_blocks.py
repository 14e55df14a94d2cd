#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import crossings, ngspice, revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# (configuration, bench, extra settings, figure, heading, digits) in table order
FIGURES = [
    ("vetsar", "dac_gain", [], "sampled_gain_error_pct", "sampled gain at GTRIM = 16, %", 2),
    ("vetsar", "gain_steps", [], "gain_step_error_pct", "worst gain step against design, %", 1),
    ("vetsar", "switch", [], "gate16_ron_kohm", "16-unit gate R_on, kohm", 2),
    ("vetsar", "switch", [], "gate_droop_lsb", "gate droop, LSB", 4),
    ("vetsar_dac", "dac", [], "msb_settle_ns", "MSB settling, ns", 2),
    ("vetsar", "noise", [], "input_noise_lsb", "input noise, LSB rms", 3),
    ("vetsar", "noise", ["--at", "vcm_shift=0.1"], "input_noise_lsb", "noise at VDD/2 + 0.1 V, LSB rms", 3),
    ("vetsar_core", "offset", [], "trim_step_lsb", "trim step, LSB", 3),
    ("vetsar_core", "offset", [], "trimmed_lsb", "trimmed offset, LSB", 3),
    ("vetsar_core", "offset", [], "decision_ns", "decision, ns", 2),
]


def run(crossing, config, bench, extra):
    """{name: value} that one block bench printed at one crossing, nominal devices."""
    out = ROOT / "build/crossings_blocks" / crossing.name / f"{bench}{'_'.join([''] + extra[1:])}".replace("=", "_")
    command = ["signoff", "sim", f"signoff/{config}.toml", bench, "--corner", crossing.base, "--at",
               f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "--samples", "0", "-j", "1", "--out", str(out),
               *extra]
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    found = {}
    for log in sorted(out.glob(f"spec/{bench}/**/*.log")):
        found.update(ngspice.measures(log.read_text(errors="replace")))
    return found


def main(jobs):
    made_at = revision.describe()
    runs = {(config, bench, tuple(extra)) for config, bench, extra, _, _, _ in FIGURES}
    tasks = [(crossing, *key) for crossing in crossings.CROSSINGS for key in sorted(runs)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(tasks, pool.map(lambda task: run(task[0], task[1], task[2], list(task[3])), tasks)))

    heads = " | ".join(heading for *_, heading, _ in FIGURES)
    lines = [
        "# Block benches at the crossings",
        "",
        "The short bench of each block was run once at the eight crossings of the supply and temperature",
        "ranges, with nominal devices, the comparator core extracted and the other blocks from their",
        "schematics, and the passives at the side of their process (ss with res and cap high, ff with res",
        "and cap low). Each figure comes from `signoff sim signoff/CONFIG.toml BENCH --corner C --at vdd=V",
        "--at temp=T --samples 0`, where C is ss_1v62_m20C or ff_1v98_85C, run by `make crossings_blocks`",
        f"at commit {made_at}, which writes this table. A dash marks a figure that its run did not print.",
        "",
        f"| process | VDD, V | temp, C | {heads} |",
        "|---|---:|---:|" + "---:|" * len(FIGURES),
    ]
    missing = 0
    for crossing in crossings.CROSSINGS:
        cells = []
        for config, bench, extra, figure, _, digits in FIGURES:
            value = results[(crossing, config, bench, tuple(extra))].get(figure)
            missing += value is None
            cells.append("-" if value is None else f"{value:+.{digits}f}" if figure.endswith("_pct") else f"{value:.{digits}f}")
        lines.append(f"| {crossing.process} | {crossing.vdd:.2f} | {crossing.temp} | " + " | ".join(cells) + " |")
    (ROOT / "doc/crossings_blocks.md").write_text("\n".join(lines) + "\n")
    if missing:
        print(f"{missing} figures missing, see build/crossings_blocks", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(int(os.environ.get("CROSSING_JOBS", "2"))))
