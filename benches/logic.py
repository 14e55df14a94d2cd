#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vetsar.sdf import named_cells  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
TYPICAL = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "logic" / "vetsar_sar.v"
CASES = 1 + 48 + 2 + 2 + 91 + 4096

# The decision delay (0.5 LSB overdrive) and the trim step are the offset bench's figures at
# tt_1v80_27C. The offset is cancelled by trim code 14, so that the trimmed transfer is the
# ideal one. The other delays are round figures of the same order as the transistor runs.
PARAMETERS = {
    "vdd": 1.8,
    "cs_units": 768,
    **{f"weight{bit}": 2 ** bit for bit in range(8)},
    "offset_lsb": 0.36,
    "trim_step_lsb": 0.24,
    "decision_ns": 3.0,
    "regeneration_ns": 0.2,
    "ready_ns": 0.2,
    "reset_ns": 0.3,
    "dac_settle_ns": 2.0,
    "dac_ready_ns": 3.0,
}

SDF_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design vetsar_sar
write_sdf -divider . -no_timestamp -no_version -digits 4 {sdf}
"""


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode:
        raise RuntimeError(f"{command[0]} failed ({result.returncode}), {log}:\n" + "\n".join(text.splitlines()[-10:]))
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{log} prints {name} {len(found)} times")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp", "sta"):
        if not shutil.which(tool):
            raise RuntimeError(f"missing tool: {tool}")
    for path in KIT_MODELS + [TYPICAL, NETLIST]:
        if not path.exists():
            raise RuntimeError(f"missing {path}; the netlist comes from make logic")
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic_bench"
    work.mkdir(parents=True, exist_ok=True)

    # model parameters
    (work / "vetsar_model.par").write_text("".join(f"{name} {value}\n" for name, value in PARAMETERS.items()))

    # kit cell delays at typical, from the netlist of the same synthesis
    (work / "sdf.tcl").write_text(SDF_SCRIPT.format(library=TYPICAL, netlist=NETLIST, sdf=work / "gates.sdf"))
    run(["sta", "-no_init", "-exit", str(work / "sdf.tcl")], work / "sdf.log", work)
    (work / "vetsar_sar.sdf").write_text(named_cells((work / "gates.sdf").read_text()))

    # self-checking bench around the model
    run(["iverilog", "-g2012", "-gspecify", "-DUNIT_DELAY=#1", "-s", "logic_tb", "-o", "logic_tb.vvp",
         str(ROOT / "benches" / "logic_tb.sv"), str(ROOT / "verilog" / "vetsar.sv"),
         str(ROOT / "rtl" / "vetsar_sar.sv"), *map(str, KIT_MODELS)], work / "logic_tb_compile.log", work)
    bench = run(["vvp", "-n", "logic_tb.vvp", "+vetsar_parameters=vetsar_model.par", "+vetsar_sdf=vetsar_sar.sdf"],
                work / "logic_tb.log", work)
    if "SDF ERROR" in bench or "FATAL" in bench:
        raise RuntimeError(f"the model did not load its parameters or delays, {work / 'logic_tb.log'}")
    cases = figure(bench, "cases", "logic_tb.log")
    if cases != CASES:
        raise RuntimeError(f"the bench ran {cases} cases, not {CASES}")
    failures = figure(bench, "failures", "logic_tb.log")

    # reset test on the gate netlist
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_reset_tb", "-o", "logic_reset_tb.vvp",
         str(ROOT / "benches" / "logic_reset_tb.sv"), str(NETLIST), *map(str, KIT_MODELS)],
        work / "logic_reset_compile.log", work)
    reset = run(["vvp", "-n", "logic_reset_tb.vvp"], work / "logic_reset_tb.log", work)
    unknown = figure(reset, "unknown_outputs", "logic_reset_tb.log")

    for line in bench.splitlines():
        if line.startswith("failed ") or re.match(r"^(longest_conversion_ns|late_rise_\w+|narrowest_done_ns|most_power_up_clocks) = ", line):
            print(line)
    for line in reset.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
