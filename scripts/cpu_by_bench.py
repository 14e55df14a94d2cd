#!/usr/bin/env python3
"""CPU-minutes of ngspice by configuration, check and bench, from the log of scripts/cost/ngspice.

    python3 scripts/cpu_by_bench.py COST_LOG [TOTAL_CPU_MINUTES]
"""

import re
import sys
from collections import defaultdict

LINE = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (/\S*)$")
PLACE = re.compile(r"/build/signoff/(?P<config>[^/]+)/(?P<check>[^/]+)/(?P<bench>[^/]+)/")


def group(path):
    """(configuration, check, bench) of a run folder under build/signoff, or ('other', ...)."""
    found = PLACE.search(path + "/")
    if not found:
        return ("other", "", path)
    return (found["config"], found["check"], found["bench"])


def table(lines):
    """{(configuration, check, bench): [cpu seconds, runs]} of the cost log's lines; a line that is not
    'user system folder' fails."""
    totals = defaultdict(lambda: [0.0, 0])
    for number, line in enumerate(lines, 1):
        # /usr/bin/time adds this line before the figures of a run that exits non-zero
        if not line.strip() or re.match(r"Command (exited with non-zero status|terminated by signal) \d+$", line.strip()):
            continue
        found = LINE.match(line.strip())
        if not found:
            raise ValueError(f"line {number}: not 'user system folder': {line.strip()!r}")
        entry = totals[group(found[3])]
        entry[0] += float(found[1]) + float(found[2])
        entry[1] += 1
    if not totals:
        raise ValueError("no ngspice run in the log")
    return dict(totals)


def main(path, total_minutes=None):
    with open(path) as stream:
        totals = table(stream.read().splitlines())
    print("| configuration | check | bench | ngspice runs | CPU-minutes |")
    print("|---|---|---|---:|---:|")
    for key, (seconds, runs) in sorted(totals.items(), key=lambda item: -item[1][0]):
        print(f"| {key[0]} | {key[1]} | {key[2]} | {runs} | {seconds / 60:.1f} |")
    simulated = sum(seconds for seconds, _ in totals.values()) / 60
    print(f"| all ngspice | | | {sum(runs for _, runs in totals.values())} | {simulated:.1f} |")
    if total_minutes is not None:
        print(f"| everything else (Python, Magic, Netgen, KLayout, Yosys, OpenROAD, signoff) | | | | "
              f"{total_minutes - simulated:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) == 3 else None)
