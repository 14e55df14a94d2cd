#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from vetsar import blocks, model, offset, trim  # noqa: E402
from vetsar.sdf import named_cells  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
TYPICAL = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "logic" / "vetsar_sar.v"
CASES = 1 + 48 + 2 + 2 + 91 + 4096

# fixed seed of the production trim's noise on the model
TRIM_SEED = 3

# The converter model has no timing, so the behavioural model's delays are round figures of the
# transistor runs at tt_1v80_27C: the offset bench's decision at 0.5 LSB overdrive, and the
# ready, reset, DAC settling and DAC-ready times of the converter bench. The regeneration constant
# is the slowest corner's instead, regeneration_tau_ns of the offset bench at ss_1v62_m20C on the
# extracted core (nominal devices), because it alone sets how long a decision near a transition
# can take.
DELAYS = {
    "decision_ns": 3.0,
    "regeneration_ns": 1.55,
    "ready_ns": 0.2,
    "reset_ns": 0.3,
    "dac_settle_ns": 2.0,
    "dac_ready_ns": 3.0,
}


def verilog_parameters(parameters):
    """The behavioural model's static parameters from the converter model's, nominal units.

    The converter model compares (1 + g) Vdiff - VDD * shift / Cs against its offset at the trim
    code, offset + gain * (TRIM - reference). The behavioural model compares Vdiff - VDD * shift /
    cs + (offset + step * (TRIM - 15.5)) * LSB against zero, so the sampled gain g goes into its
    Cs (every gain-trim group out) and its groups, and both offset terms are divided by 1 + g and
    change sign.
    """
    gain = 1 + parameters.injection_gain
    units = sum(parameters.bit_units) + parameters.hold_units + parameters.top_parasitic_ff / parameters.unit_ff
    step = -parameters.trim_gain_lsb / gain
    offset = -(parameters.offset_lsb + parameters.trim_gain_lsb * (15.5 - parameters.trim_reference)) / gain
    return {
        "vdd": parameters.vdd,
        "cs_units": units * gain,
        **{f"weight{bit}": count for bit, count in enumerate(parameters.bit_units)},
        "offset_lsb": offset,
        "trim_step_lsb": step,
        **DELAYS,
        **{f"group{bit}": count * gain for bit, count in enumerate(parameters.group_units)},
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

    # the converter model at this corner from its block simulations, trimmed on the model as in
    # production, offset and then gain; the bench's one corner is typical, where both are trimmed
    parameters, _ = blocks.parameters(work)
    die = model.Converter(parameters, mismatch=False)
    noise = np.random.default_rng(TRIM_SEED)
    held = trim.on_model(die, noise, raises_code=offset.TRIM_RAISES_CODE)
    gain_held, _ = trim.on_model_gain(die, noise, held)
    values = verilog_parameters(parameters)
    (work / "vetsar_model.par").write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))

    # kit cell delays at typical, from the netlist of the same synthesis
    (work / "sdf.tcl").write_text(SDF_SCRIPT.format(library=TYPICAL, netlist=NETLIST, sdf=work / "gates.sdf"))
    run(["sta", "-no_init", "-exit", str(work / "sdf.tcl")], work / "sdf.log", work)
    (work / "vetsar_sar.sdf").write_text(named_cells((work / "gates.sdf").read_text()))

    # self-checking bench around the model
    run(["iverilog", "-g2012", "-gspecify", "-DUNIT_DELAY=#1", "-s", "logic_tb", "-o", "logic_tb.vvp",
         str(ROOT / "benches" / "logic_tb.sv"), str(ROOT / "verilog" / "vetsar.sv"),
         str(ROOT / "rtl" / "vetsar_sar.sv"), *map(str, KIT_MODELS)], work / "logic_tb_compile.log", work)
    bench = run(["vvp", "-n", "logic_tb.vvp", "+vetsar_parameters=vetsar_model.par", "+vetsar_sdf=vetsar_sar.sdf",
                 f"+vetsar_trim={held}", f"+vetsar_gtrim={gain_held}"],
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
    print(f"model at {parameters.corner}: Cs {values['cs_units']:.1f} units with the sampled gain and every "
          f"gain-trim group out, offset {values['offset_lsb']:+.3f} LSB and trim step {values['trim_step_lsb']:.4f} LSB "
          f"in the behavioural model's terms; production trim on the model: TRIM={held}, GTRIM={gain_held}, gain "
          f"{100 * die.gain(model.GTRIM_UNTRIMMED):+.3f} % untrimmed, {100 * die.gain(gain_held):+.3f} % trimmed")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
