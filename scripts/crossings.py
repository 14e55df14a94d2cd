#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import crossings, revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def run(crossing, out):
    """Converter bench at one crossing; returns the bench's log text."""
    command = ["signoff", "sim", "signoff/vetsar.toml", "converter", "--corner", crossing.base,
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, env=dict(os.environ, VETSAR_JOBS=os.environ.get("VETSAR_JOBS", "2")))
    logs = sorted(out.glob("spec/converter/**/command.log"))
    if len(logs) != 1:
        raise crossings.CrossingError(f"{crossing.name}: {len(logs)} converter logs under {out}")
    return logs[0].read_text(errors="replace")



def main():
    build = ROOT / "build/crossings"
    made_at = revision.describe()
    rows = []
    for crossing in crossings.CROSSINGS:
        text = run(crossing, build / crossing.name)
        rows.append((crossing, crossings.figures(text)))
        print(crossings.row(crossing, rows[-1][1]), flush=True)
    (ROOT / "doc/crossings.md").write_text(crossings.document(rows, made_at))
    failed = [crossing.name for crossing, found in rows if crossings.misses(found)]
    if failed:
        print("margins missed at " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (crossings.CrossingError, subprocess.CalledProcessError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
