#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "scripts" / "flow"
NETLIST = ROOT / "build" / "logic" / "vetsar_sar.v"
sys.path.insert(0, str(FLOW))

from route import CORNERS, LIBRARY, changed_cells, rcx_rules, route, run  # noqa: E402


def main():
    # signoff's benches share no results, so the build's routing is done again here
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    odb, route_log = route(NETLIST, work, os.environ.get("NUM_CORES", "2"))
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not counts:
        raise RuntimeError("the detailed router printed no violation count")

    figures = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, VETSAR_LIB=str(LIBRARY / library), VETSAR_ODB=str(odb),
                   VETSAR_SDC=str(FLOW / "vetsar_sar.sdc"), VETSAR_RCX=str(rcx_rules()))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], log, env)
        text = log.read_text()
        for rule in ("slew", "capacitance"):
            found = re.search(rf"^{rule}_violations (\d+)$", text, re.M)
            if not found:
                raise RuntimeError(f"no {rule} violation count in {log}")
            figures[rule, corner] = int(found.group(1))
        for check in ("setup", "hold"):
            found = re.search(rf"^{check}_slack (\S+)$", text, re.M)
            if not found:
                raise RuntimeError(f"no {check} slack in {log}")
            value = float(found.group(1))
            if abs(value) > 1e6:
                raise RuntimeError(f"{check} slack at the {corner} corner is unconstrained ({value})")
            figures[check, corner] = value

    # what the flow changed in the logic
    changed = changed_cells(NETLIST, odb, work)
    for name, before, after in changed:
        print(f"changed {name}: {before} -> {after}")

    print(f"route_violations = {int(counts[-1])}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures['setup', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold', corner]:.4f}")
    print(f"design_rule_violations = {sum(figures[rule, corner] for rule in ('slew', 'capacitance') for corner in CORNERS)}")
    print(f"cells_changed = {len(changed)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
