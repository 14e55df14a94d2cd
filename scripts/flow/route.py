#!/usr/bin/env python3
"""Place and route the logic's gate netlist with the kit's stock OpenROAD flow and write its
extracted wiring as SPEF."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent.parent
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


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return Path(home)


def rcx_rules():
    return flow_home() / "platforms" / "sky130hd" / "rcx_patterns.rules"


def cells(verilog):
    """Instance name to cell type, physical-only cells left out."""
    found = {}
    for cell, name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", Path(verilog).read_text(), re.M):
        if not PHYSICAL.match(cell):
            found[name.lstrip("\\")] = cell
    if not found:
        raise FlowError(f"no cells read from {verilog}")
    return found


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), {log}:\n" + "\n".join(tail))


def route(netlist, work, cores):
    """Run the flow to detailed routing in work; return (routed odb, detailed routing log)."""
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    home = flow_home()
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise FlowError(f"{netlist} is missing; run make logic")
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    config = work / "config.mk"
    config.write_text(CONFIG.format(root=ROOT, netlist=netlist, flow=FLOW, library=LIBRARY, cores=cores, **CORNERS))
    run(["make", "-C", str(home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "route"], work / "flow.log")
    results = work / "results" / "sky130hd" / "vetsar_sar" / "base"
    logs = work / "logs" / "sky130hd" / "vetsar_sar" / "base"
    return results / "5_route.odb", logs / "5_2_route.log"


def changed_cells(netlist, odb, work):
    """Cells that the flow added, removed or swapped: [(instance, before, after)]."""
    final = Path(work) / "5_route.v"
    run(["openroad", "-no_init", "-exit", str(FLOW / "write_netlist.tcl")], Path(work) / "write_netlist.log",
        dict(os.environ, VETSAR_ODB=str(odb), VETSAR_NETLIST=str(final)))
    synthesised, routed = cells(netlist), cells(final)
    return [(name, synthesised.get(name, "-"), routed.get(name, "-"))
            for name in sorted(set(synthesised) | set(routed)) if synthesised.get(name) != routed.get(name)]


def write_spef(odb, spef, work):
    run(["openroad", "-no_init", "-exit", str(FLOW / "write_spef.tcl")], Path(work) / "write_spef.log",
        dict(os.environ, VETSAR_ODB=str(odb), VETSAR_SPEF=str(Path(spef).resolve()), VETSAR_RCX=str(rcx_rules())))
    if not Path(spef).exists() or not Path(spef).stat().st_size:
        raise FlowError(f"OpenRCX wrote no {spef}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate netlist from synthesis (Verilog)")
    parser.add_argument("spef", help="SPEF to write")
    parser.add_argument("--work", required=True, help="folder of the flow's run, emptied first")
    parser.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    args = parser.parse_args(argv)

    try:
        odb, _ = route(args.netlist, args.work, args.cores)
        changed = changed_cells(args.netlist, odb, args.work)
        if changed:
            listed = ", ".join(f"{name} {before} -> {after}" for name, before, after in changed)
            raise FlowError(f"the flow changed the netlist that the benches simulate: {listed}")
        write_spef(odb, args.spef, args.work)
    except FlowError as error:
        print(f"route: error: {error}", file=sys.stderr)
        return 1

    # the flow's tools run as child processes
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route: {args.spef} written, {used.ru_utime + used.ru_stime:.1f} s of CPU in the flow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
