from pathlib import Path

import pytest

from vetsar import liberty

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v76.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib",
         "sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v65.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib",
         "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"]


def test_corner_of_a_library_name():
    assert liberty.corner_of("sky130_fd_sc_hd__ss_n40C_1v60.lib") == ("ss", -40, 1.6)
    assert liberty.corner_of("sky130_fd_sc_hd__ff_100C_1v95.lib") == ("ff", 100, 1.95)
    assert liberty.corner_of("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") is None


@pytest.mark.parametrize("process, vdd, temp, expected", [
    ("ss", 1.62, -20, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    ("ss", 1.98, -20, "sky130_fd_sc_hd__ss_n40C_1v76.lib"),
    ("ss", 1.98, 85, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("ff", 1.98, 85, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
    ("ff", 1.62, -20, "sky130_fd_sc_hd__ff_n40C_1v65.lib"),
    ("tt", 1.8, 27, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
])
def test_nearest_library(tmp_path, process, vdd, temp, expected):
    for name in NAMES:
        (tmp_path / name).write_text("")
    assert liberty.nearest_library(tmp_path, process, vdd, temp).name == expected


def test_no_library_of_the_process_fails(tmp_path):
    (tmp_path / NAMES[0]).write_text("")
    with pytest.raises(liberty.LibertyError):
        liberty.nearest_library(tmp_path, "ff", 1.98, 85)


def test_setup_is_the_larger_edge_of_the_setup_table_not_the_hold():
    library = CASES / "setup_cells.lib"
    assert liberty.setup_ns(library, "sky130_fd_sc_hd__dfrtp_1") == pytest.approx(0.3517)
    assert liberty.setup_ns(library, "sky130_fd_sc_hd__dfstp_1") == pytest.approx(0.245)


def test_missing_cell_pin_or_table_fails(tmp_path):
    library = CASES / "setup_cells.lib"
    with pytest.raises(liberty.LibertyError):
        liberty.setup_ns(library, "sky130_fd_sc_hd__dfrtp_4")
    with pytest.raises(liberty.LibertyError):
        liberty.setup_ns(library, "sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(liberty.LibertyError):
        liberty.setup_ns(tmp_path / "none.lib", "sky130_fd_sc_hd__dfrtp_1")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace('rise_constraint ("vio_3_3_1") {\n                    values("0.07',
                                                   'rise_constraint ("vio_3_3_1") {\n                    values("oops'))
    with pytest.raises(liberty.LibertyError):
        liberty.setup_ns(garbled, "sky130_fd_sc_hd__dfstp_1")
    cut = tmp_path / "cut.lib"
    cut.write_text(library.read_text()[:1500])
    with pytest.raises(liberty.LibertyError):
        liberty.setup_ns(cut, "sky130_fd_sc_hd__dfrtp_1")
