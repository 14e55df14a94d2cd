import math

import pytest

from vetsar import crossings

LOG = """register setup 0.2217 ns, from sky130_fd_sc_hd__ss_n40C_1v76.lib
code127          -2.344    127   127    60.10
code_error_lsb = 1
conversion_ns = 61.25
capture_margin_ns = 0.3120
setup_margin_ns = 0.0650
settle_margin_pct = 31.60
dac_error_lsb = 1.0200
done_after_data_ns = 0.5800
slowest_run_s = 40.1
"""

BOUNDS = {"capture_margin_ns": (0.1, math.inf), "setup_margin_ns": (0.1, math.inf),
          "settle_margin_pct": (30, math.inf), "done_after_data_ns": (0.5, math.inf),
          "code_error_lsb": (-math.inf, 1), "conversion_ns": (-math.inf, 250)}


def test_crossings_cover_both_ends_with_the_passives_of_their_process():
    names = [crossing.name for crossing in crossings.CROSSINGS]
    assert len(set(names)) == 8
    assert "ss_1v98_m20C" in names and "ff_1v62_85C" in names
    assert {c.base for c in crossings.CROSSINGS if c.process == "ss"} == {"ss_1v62_m20C"}
    assert {c.base for c in crossings.CROSSINGS if c.process == "ff"} == {"ff_1v98_85C"}


def test_figures_and_misses():
    found = crossings.figures(LOG)
    assert found["setup_margin_ns"] == pytest.approx(0.065)
    assert found["conversion_ns"] == pytest.approx(61.25)
    assert crossings.misses(found, BOUNDS) == ["setup_margin_ns"]
    assert crossings.misses(dict(found, setup_margin_ns=0.2), BOUNDS) == []
    assert crossings.misses(dict(found, setup_margin_ns=0.2, capture_margin_ns=-0.312), BOUNDS) == ["capture_margin_ns"]
    assert crossings.misses(dict(found, setup_margin_ns=0.2, settle_margin_pct=float("nan")), BOUNDS) == ["settle_margin_pct"]
    assert crossings.misses(dict(found, setup_margin_ns=0.2, conversion_ns=260.0), BOUNDS) == ["conversion_ns"]
    # the code error is reported, not judged, away from the typical corner
    assert crossings.misses(dict(found, setup_margin_ns=0.2, code_error_lsb=2.0), BOUNDS) == []


def test_a_log_without_a_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures(LOG.replace("settle_margin_pct = 31.60\n", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.figures("converter bench failed: no waveform\n")


def test_document_names_its_commit_and_every_row():
    found = crossings.figures(LOG)
    text = crossings.document([(c, found) for c in crossings.CROSSINGS], "abc1234", BOUNDS)
    assert "commit abc1234" in text
    assert text.count("missed: setup_margin_ns") == 8
    assert "| ss | 1.98 | -20 | 1 | 61.2 | 0.312 | 0.065 | 31.6 | 0.58 |" in text


def test_limits_come_from_the_configuration():
    bounds = crossings.limits()
    assert bounds["setup_margin_ns"][0] == pytest.approx(0.1)
    assert bounds["settle_margin_pct"][0] == pytest.approx(30)
    assert bounds["conversion_ns"][1] == pytest.approx(250)


GAIN_LOG = """gain trim: 127/128 transition at +0.0781 LSB, GTRIM=21
trim_code = 15
gtrim_code = 21
trimmed_gain_error_pct = 0.3160
code_error_lsb = 1
"""

GAIN_BOUNDS = {"trimmed_gain_error_pct": (-0.4, 0.4)}


def test_gain_figures_and_misses():
    found = crossings.figures(GAIN_LOG, crossings.GAIN_COLUMNS)
    assert found["gtrim_code"] == 21 and found["trimmed_gain_error_pct"] == pytest.approx(0.316)
    assert crossings.misses(found, GAIN_BOUNDS, crossings.GAIN_COLUMNS, crossings.GAIN_REPORTED) == []
    assert crossings.misses(dict(found, trimmed_gain_error_pct=-0.41), GAIN_BOUNDS, crossings.GAIN_COLUMNS, crossings.GAIN_REPORTED) == \
        ["trimmed_gain_error_pct"]
    assert crossings.misses(dict(found, trimmed_gain_error_pct=0.45), GAIN_BOUNDS, crossings.GAIN_COLUMNS,
                            crossings.GAIN_REPORTED) == ["trimmed_gain_error_pct"]
    # the code is reported, not judged
    assert crossings.misses(dict(found, gtrim_code=40.0), GAIN_BOUNDS, crossings.GAIN_COLUMNS, crossings.GAIN_REPORTED) == []
    with pytest.raises(crossings.CrossingError):
        crossings.figures(GAIN_LOG.replace("gtrim_code = 21\n", ""), crossings.GAIN_COLUMNS)


def test_gain_document_signs_the_gain():
    found = crossings.figures(GAIN_LOG, crossings.GAIN_COLUMNS)
    text = crossings.gain_document([(c, found) for c in crossings.CROSSINGS], "abc1234", GAIN_BOUNDS)
    assert "commit abc1234" in text and "within -0.4 % to 0.4 %" in text
    assert text.count("| 21 | +0.32 | met |") == 8
