#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import crossings, revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


# bench: (columns, those reported alone, table writer, document written)
TABLES = {"converter": (crossings.COLUMNS, crossings.REPORTED, crossings.document, "doc/crossings.md"),
          "gain": (crossings.GAIN_COLUMNS, crossings.GAIN_REPORTED, crossings.gain_document, "doc/crossings_gain.md")}


def run(crossing, out, bench):
    """One bench at one crossing; returns the bench's log text."""
    command = ["signoff", "sim", "signoff/vetsar.toml", bench, "--corner", crossing.base,
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, env=dict(os.environ, VETSAR_JOBS=os.environ.get("VETSAR_JOBS", "2")))
    logs = sorted(out.glob(f"spec/{bench}/**/command.log"))
    if len(logs) != 1:
        raise crossings.CrossingError(f"{crossing.name}: {len(logs)} {bench} logs under {out}")
    return logs[0].read_text(errors="replace")



def main(bench, jobs):
    if bench not in TABLES:
        raise crossings.CrossingError(f"no crossings table for a bench named {bench!r}")
    columns, reported, writer, path = TABLES[bench]
    bounds = crossings.limits(bench=bench)
    build = ROOT / "build/crossings" / bench
    made_at = revision.describe()

    def one(crossing):
        found = crossings.figures(run(crossing, build / crossing.name, bench), columns)
        print(crossings.row(crossing, found, bounds, columns, reported), flush=True)
        return crossing, found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, crossings.CROSSINGS))
    (ROOT / path).write_text(writer(rows, made_at, bounds))
    failed = [crossing.name for crossing, found in rows if crossings.misses(found, bounds, columns, reported)]
    if failed:
        print(f"{bench} rows missed at " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "converter", int(os.environ.get("CROSSING_JOBS", "1"))))
    except (crossings.CrossingError, subprocess.CalledProcessError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
