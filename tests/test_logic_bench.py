import importlib.util
import subprocess
from pathlib import Path

import pytest

from vetsar.sdf import named_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sdf_keeps_named_cells_only():
    text = named_cells((CASES / "gates_small.sdf").read_text())
    assert "(INSTANCE clear_delay)" in text
    assert "(INSTANCE data_clock_gate)" in text
    assert "_08_" not in text
    assert "code_bit" not in text


def test_sdf_takes_the_max_and_drops_checks():
    text = named_cells((CASES / "gates_small.sdf").read_text())
    assert "(IOPATH A X (0.5200) (0.5300))" in text
    assert "TIMINGCHECK" not in text
    assert "VOLTAGE" not in text
    assert text.count("(") == text.count(")")


def test_sdf_garbled_fails():
    text = (CASES / "gates_small.sdf").read_text()
    with pytest.raises(ValueError):
        named_cells(text[:-3])
    with pytest.raises(ValueError):
        named_cells("(DELAYFILE (SDFVERSION \"3.0\") (CELL (CELLTYPE \"x\") (INSTANCE _1_)))")
    with pytest.raises(ValueError):
        named_cells("module tiny; endmodule")


def test_figure_read_once():
    logic = load("logic")
    assert logic.figure("cases = 12\nfailures = 3\n", "failures", "log") == 3
    with pytest.raises(RuntimeError):
        logic.figure("failures = 3\nfailures = 4\n", "failures", "log")
    with pytest.raises(RuntimeError):
        logic.figure("failed level_01\n", "failures", "log")


def test_flow_cells_skip_physical(tmp_path):
    spec = importlib.util.spec_from_file_location("route", ROOT / "scripts" / "flow" / "route.py")
    flow = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flow)
    netlist = tmp_path / "routed.v"
    netlist.write_text(
        "module tiny (a, y);\n"
        "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
        "  sky130_fd_sc_hd__clkinv_4 capture_driver (.A(a), .Y(y));\n"
        "  sky130_fd_sc_hd__nand2_1 \\code_bit[0].take  (.A(a), .B(a), .Y(y));\n"
        "  sky130_fd_sc_hd__fill_2 FILLER_1 ();\n"
        "endmodule\n")
    assert flow.cells(netlist) == {"capture_driver": "sky130_fd_sc_hd__clkinv_4",
                                   "code_bit[0].take": "sky130_fd_sc_hd__nand2_1"}
    empty = tmp_path / "empty.v"
    empty.write_text("module tiny (a);\nendmodule\n")
    with pytest.raises(flow.FlowError):
        flow.cells(empty)


def reset_test(netlist, tmp_path):
    logic = load("logic")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_reset_tb", "-o",
                    str(tmp_path / "reset.vvp"), str(ROOT / "benches" / "logic_reset_tb.sv"), str(netlist),
                    *map(str, logic.KIT_MODELS)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "reset.vvp")], check=True, capture_output=True, text=True)
    return logic.figure(out.stdout, "unknown_outputs", "vvp")


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    # done is read five times and never leaves x
    assert reset_test(CASES / "sar_no_reset.v", tmp_path) == 5


def test_reset_test_passes_the_synthesised_logic(tmp_path):
    netlist = ROOT / "build" / "logic" / "vetsar_sar.v"
    assert netlist.exists(), "run make logic first"
    assert reset_test(netlist, tmp_path) == 0


def model_run(tmp_path, parameters, *options):
    logic = load("logic")
    (tmp_path / "model.par").write_text(parameters)
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-DUNIT_DELAY=#1", "-s", "model_tb", "-o",
                    str(tmp_path / "model.vvp"), str(CASES / "model_tb.sv"), str(ROOT / "verilog" / "vetsar.sv"),
                    str(ROOT / "rtl" / "vetsar_sar.sv"), *map(str, logic.KIT_MODELS)], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+vetsar_parameters={tmp_path / 'model.par'}",
                           *options], capture_output=True, text=True)


# an offset of 0.36 LSB that trim code 14 cancels, with the delays of the bench
NOMINAL = {"vdd": 1.8, "cs_units": 752, **{f"weight{bit}": 2 ** bit for bit in range(8)}, "offset_lsb": 0.36,
           "trim_step_lsb": 0.24, **{f"group{bit}": 2 ** bit for bit in range(5)}}


def nominal():
    logic = load("logic")
    return "".join(f"{name} {value}\n" for name, value in {**NOMINAL, **logic.DELAYS}.items())


def model_parameters(**changes):
    from vetsar import model
    import dataclasses
    return dataclasses.replace(model.load(CASES / "model_parameters.json"), **changes)


def test_parameters_from_the_converter_model():
    # the case's units make Cs 768 units at GTRIM = 16, 752 with every group out; trim gain
    # -0.25 LSB a code about TRIM = 16
    values = load("logic").verilog_parameters(model_parameters())
    assert values["cs_units"] == pytest.approx(752.0)
    assert [values[f"weight{bit}"] for bit in range(8)] == [1, 2, 4, 8, 16, 32, 64, 128]
    assert [values[f"group{bit}"] for bit in range(5)] == [1, 2, 4, 8, 16]
    assert values["trim_step_lsb"] == pytest.approx(0.25)
    assert values["offset_lsb"] == pytest.approx(-0.125)


def test_parameters_carry_offset_and_gain_with_their_signs():
    # +1 LSB of converter offset needs 1 LSB more input, a negative offset in the behavioural model;
    # +1 % of sampled gain is 1 % more Cs there and divides the offsets
    values = load("logic").verilog_parameters(model_parameters(offset_lsb=1.0, injection_gain=0.01))
    assert values["cs_units"] == pytest.approx(752.0 * 1.01)
    assert values["group4"] == pytest.approx(16 * 1.01)
    assert values["offset_lsb"] == pytest.approx(-(1.0 + 0.125) / 1.01)
    assert values["trim_step_lsb"] == pytest.approx(0.25 / 1.01)


def test_model_converts_both_signs(tmp_path):
    # +-0.2 V is 42.67 LSB of 1.8 V / 384: codes 170 and 85, a factor of 2 or a swapped sign moves both
    out = model_run(tmp_path, nominal())
    assert out.returncode == 0
    assert out.stdout.splitlines()[:2] == ["code 170 done 1", "code 85 done 1"]


@pytest.mark.parametrize("gtrim, codes", [(0, ["code 169 done 1", "code 86 done 1"]),
                                          (1, ["code 169 done 1", "code 86 done 1"]),
                                          (31, ["code 171 done 1", "code 84 done 1"])])
def test_model_gtrim_switches_its_groups(tmp_path, gtrim, codes):
    # 42.67 LSB reads floor(42.67 * Cs / 768) + 128 with Cs 752 + GTRIM units: a group on the wrong
    # bit or of twice its size moves GTRIM = 1 or 31 off these codes
    out = model_run(tmp_path, nominal(), f"+gtrim={gtrim}")
    assert out.stdout.splitlines()[:2] == codes


def test_model_follows_vdd(tmp_path):
    # at 1.62 V the LSB is 4.22 mV, so 0.2 V is 47.41 LSB: codes 175 and 80
    out = model_run(tmp_path, nominal().replace("vdd 1.8", "vdd 1.62"))
    assert out.stdout.splitlines()[:2] == ["code 175 done 1", "code 80 done 1"]


def test_model_offset_moves_the_code(tmp_path):
    # five LSB of untrimmed offset on top of the trim's -0.36 LSB
    out = model_run(tmp_path, nominal().replace("offset_lsb 0.36", "offset_lsb 5.36"))
    assert out.stdout.splitlines()[:2] == ["code 175 done 1", "code 90 done 1"]


def test_model_rejects_bad_parameters(tmp_path):
    lines = nominal().splitlines()
    for text in ("\n".join(lines[:-1]) + "\n",
                 nominal() + "vdd 1.8\n",
                 nominal().replace("reset_ns 0.3", "reset_ns fast"),
                 nominal() + "gain 1.0\n"):
        out = model_run(tmp_path, text)
        assert out.returncode != 0 and "FATAL" in out.stdout, text
