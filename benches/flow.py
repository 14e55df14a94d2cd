#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "scripts" / "flow"
NETLIST = ROOT / "build" / "logic" / "vetsar_sar.v"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# placement and routing only: the netlist is the project's own synthesis, which the
# transistor benches simulate
CONFIG = """\
export DESIGN_NAME = vetsar_sar
export DESIGN_NICKNAME = vetsar_sar
export PLATFORM = sky130hd
export VERILOG_FILES = {root}/rtl/vetsar_sar.sv
export SYNTH_NETLIST_FILES = {netlist}
export SDC_FILE = {flow}/vetsar_sar.sdc
export VETSAR_SDC = {flow}/vetsar_sar.sdc
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export CORNERS = slow fast
export SLOW_LIB_FILES = {library}/{slow}
export FAST_LIB_FILES = {library}/{fast}
export HOLD_SLACK_MARGIN = 0.05
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = {flow}/keep_cells.tcl
export PRE_PDN_TCL = {flow}/pre_pdn.tcl
export POST_PDN_TCL = {flow}/post_pdn.tcl
export PRE_CTS_TCL = {flow}/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {flow}/post_cts.tcl
export NUM_CORES = {cores}
"""

PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|diode)")


def cells(verilog):
    """Instance name to cell type, physical-only cells left out."""
    found = {}
    for cell, name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", verilog.read_text(), re.M):
        if not PHYSICAL.match(cell):
            found[name.lstrip("\\")] = cell
    if not found:
        raise RuntimeError(f"no cells read from {verilog}")
    return found


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise RuntimeError(f"{command[0]} failed ({result.returncode}), {log}:\n" + "\n".join(tail))


def main():
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise RuntimeError(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise RuntimeError("FLOW_HOME does not hold the OpenROAD flow")
    if not NETLIST.exists():
        raise RuntimeError(f"{NETLIST} is missing; run make logic")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    config = work / "config.mk"
    config.write_text(CONFIG.format(root=ROOT, netlist=NETLIST, flow=FLOW, library=LIBRARY,
                                    cores=os.environ.get("NUM_CORES", "2"), **CORNERS))

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "route"], work / "flow.log")

    results = work / "results" / "sky130hd" / "vetsar_sar" / "base"
    logs = work / "logs" / "sky130hd" / "vetsar_sar" / "base"
    odb = results / "5_route.odb"
    counts = re.findall(r"Number of violations = (\d+)", (logs / "5_2_route.log").read_text())
    if not counts:
        raise RuntimeError("the detailed router printed no violation count")

    figures = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, VETSAR_LIB=str(LIBRARY / library), VETSAR_ODB=str(odb),
                   VETSAR_SDC=str(FLOW / "vetsar_sar.sdc"),
                   VETSAR_RCX=str(Path(flow_home) / "platforms" / "sky130hd" / "rcx_patterns.rules"))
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
    final = results / "5_route.v"
    run(["openroad", "-no_init", "-exit", str(FLOW / "write_netlist.tcl")], work / "write_netlist.log",
        dict(os.environ, VETSAR_ODB=str(odb), VETSAR_NETLIST=str(final)))
    synthesised, routed = cells(NETLIST), cells(final)
    for name in sorted(set(synthesised) | set(routed)):
        if synthesised.get(name) != routed.get(name):
            print(f"changed {name}: {synthesised.get(name, '-')} -> {routed.get(name, '-')}")
    changed = sum(synthesised.get(n) != routed.get(n) for n in set(synthesised) | set(routed))

    print(f"route_violations = {int(counts[-1])}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures['setup', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold', corner]:.4f}")
    print(f"design_rule_violations = {sum(figures[rule, corner] for rule in ('slew', 'capacitance') for corner in CORNERS)}")
    print(f"cells_changed = {changed}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
