import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gates_to_spice.py"
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(json_path, top="tiny"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(json_path), top],
        capture_output=True, text=True, cwd=ROOT,
    )


def small_case():
    return json.loads((CASES / "gates_small.json").read_text())


def write_case(tmp_path, design):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def instance_line(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_kit_library_present():
    assert LIBRARY.is_file(), f"kit cell library missing: {LIBRARY}"


def test_small_case_matches_expected():
    result = run(CASES / "gates_small.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "gates_small.spice").read_text()


def test_pins_follow_library_order():
    result = run(CASES / "gates_small.json")
    assert result.returncode == 0, result.stderr

    # dfrtp_1 is CLK D RESET_B VGND VNB VPB VPWR Q in the kit
    assert instance_line(result.stdout, "xflop")[1:9] == ["CLK", "d_next", "RST_N", "VSS", "VSS", "VDD", "VDD", "Q"]

    # a21oi_1 is A1 A2 B1 VGND VNB VPB VPWR Y in the kit
    assert instance_line(result.stdout, "x1")[1:9] == ["A0", "VDD", "A1", "VSS", "VSS", "VDD", "VDD", "d_next"]


def test_swapped_pins_change_the_netlist(tmp_path):
    design = small_case()
    connections = design["modules"]["tiny"]["cells"]["$abc$1"]["connections"]
    connections["A1"], connections["B1"] = connections["B1"], connections["A1"]
    result = run(write_case(tmp_path, design))
    assert result.returncode == 0, result.stderr
    assert instance_line(result.stdout, "x1")[1:4] == ["A1", "VDD", "A0"]


def test_unknown_cell_fails(tmp_path):
    design = small_case()
    design["modules"]["tiny"]["cells"]["$abc$2"]["type"] = "sky130_fd_sc_hd__nor2b_9"
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nor2b_9" in result.stderr
    assert "not in the cell library" in result.stderr
    assert result.stdout == ""


def test_unmapped_yosys_cell_fails(tmp_path):
    design = small_case()
    design["modules"]["tiny"]["cells"]["$abc$2"]["type"] = "$_AND_"
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "unmapped" in result.stderr


def test_missing_input_pin_fails(tmp_path):
    design = small_case()
    del design["modules"]["tiny"]["cells"]["flop"]["connections"]["RESET_B"]
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "no connection for pin RESET_B" in result.stderr
    assert result.stdout == ""


def test_foreign_pin_fails(tmp_path):
    design = small_case()
    cell = design["modules"]["tiny"]["cells"]["$abc$2"]
    cell["connections"]["B"] = cell["connections"].pop("B_N")
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "pin B" in result.stderr


def test_garbled_json_fails(tmp_path):
    text = (CASES / "gates_small.json").read_text()
    path = tmp_path / "garbled.json"
    path.write_text(text[: len(text) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("design", [[], {"creator": "yosys"}, {"modules": {"other": {}}}])
def test_wrong_structure_fails(tmp_path, design):
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "gates_to_spice: error" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.json")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_shared_port_net_fails(tmp_path):
    design = small_case()
    design["modules"]["tiny"]["ports"]["y"]["bits"] = [6]
    result = run(write_case(tmp_path, design))
    assert result.returncode != 0
    assert "one net" in result.stderr


def test_case_insensitive_names_stay_distinct(tmp_path):
    design = small_case()
    netnames = design["modules"]["tiny"]["netnames"]
    netnames["Y"] = netnames.pop("d_next")
    result = run(write_case(tmp_path, design))
    assert result.returncode == 0, result.stderr
    # an internal net named Y must not merge with port y, because SPICE ignores case
    assert instance_line(result.stdout, "xflop")[2] == "Y_1"


def test_unnamed_flop_takes_its_output_net(tmp_path):
    design = small_case()
    cells = design["modules"]["tiny"]["cells"]
    cells["$auto$ff$7"] = dict(cells.pop("flop"), hide_name=1)
    result = run(write_case(tmp_path, design))
    assert result.returncode == 0, result.stderr
    assert instance_line(result.stdout, "xQ")[1:4] == ["CLK", "d_next", "RST_N"]


def run_with_wiring(json_path, spef_path, top="tiny"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(json_path), top, "--spef", str(spef_path)],
        capture_output=True, text=True, cwd=ROOT,
    )


def wire_loads(text):
    return {words[1]: words[3] for words in (line.split() for line in text.splitlines()) if words[:1] and words[0].startswith("cwire_")}


def write_spef(tmp_path, text):
    path = tmp_path / "case.spef"
    path.write_text(text)
    return path


def small_spef():
    return (CASES / "gates_small.spef").read_text()


def test_wiring_on_every_net():
    result = run_with_wiring(CASES / "gates_small.json", CASES / "gates_small.spef")
    assert result.returncode == 0, result.stderr
    # picofarads in the SPEF, femtofarads in the netlist; the tie net is named by its bit
    assert wire_loads(result.stdout) == {
        "A0": "1.1000f", "A1": "1.2500f", "CLK": "3.2000f", "d_next": "2.5000f",
        "net9": "0.4000f", "Q": "0.9000f", "RST_N": "2.1000f", "Y": "0.7000f",
    }
    assert "cwire_ZERO" not in result.stdout
    assert result.stdout.index("cwire_") < result.stdout.index(".ends tiny")


def test_wiring_follows_its_net(tmp_path):
    # the loads of d_next and y swapped in the SPEF swap in the netlist
    text = small_spef().replace("*D_NET *5 0.0025", "*D_NET *5 0.0007").replace("*D_NET *8 0.0007", "*D_NET *8 0.0025")
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, text))
    assert result.returncode == 0, result.stderr
    loads = wire_loads(result.stdout)
    assert (loads["d_next"], loads["Y"]) == ("0.7000f", "2.5000f")


def test_wiring_in_femtofarads(tmp_path):
    text = small_spef().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, text))
    assert result.returncode == 0, result.stderr
    assert wire_loads(result.stdout)["CLK"] == "0.0032f"


def test_wiring_without_name_map(tmp_path):
    text = small_spef().replace("*D_NET *5 ", "*D_NET d_next ").replace("*D_NET *2 ", "*D_NET a\\[0\\] ")
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, text))
    assert result.returncode == 0, result.stderr
    assert wire_loads(result.stdout)["d_next"] == "2.5000f"
    assert wire_loads(result.stdout)["A0"] == "1.1000f"


def test_net_missing_from_wiring_fails(tmp_path):
    text = small_spef()
    start = text.index("*D_NET *5 ")
    text = text[:start] + text[text.index("*END", start) + len("*END"):]
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, text))
    assert result.returncode != 0
    assert "net d_next has no entry" in result.stderr
    assert result.stdout == ""


def test_net_foreign_to_netlist_fails(tmp_path):
    text = small_spef().replace("*8 y\n", "*8 y\n*13 buffered\n") + "\n*D_NET *13 0.0001\n*END\n"
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, text))
    assert result.returncode != 0
    assert "buffered" in result.stderr


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    lambda text: text.replace("*D_NET *4 0.0032", "*D_NET *4 O.0032"),
    lambda text: text.replace("*D_NET *4 0.0032", "*D_NET *4"),
    lambda text: text.replace("*D_NET *4 0.0032", "*D_NET *44 0.0032"),
    lambda text: text.replace("*SPEF", "*SPFE"),
    lambda text: text.replace("*D_NET *4 0.0032", "*D_NET *5 0.0032"),
    lambda text: "",
])
def test_garbled_wiring_fails(tmp_path, garble):
    result = run_with_wiring(CASES / "gates_small.json", write_spef(tmp_path, garble(small_spef())))
    assert result.returncode != 0
    assert "gates_to_spice: error" in result.stderr
    assert result.stdout == ""


def test_missing_wiring_fails(tmp_path):
    result = run_with_wiring(CASES / "gates_small.json", tmp_path / "absent.spef")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
