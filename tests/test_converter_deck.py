import re

import pytest

from vetsar import converter


def gate(lines, name="fine"):
    """A pacing window function of a deck, as a Python function of time in seconds."""
    func = next(line for line in lines if line.startswith(f".func {name}(time)"))
    body = func.split("=", 1)[1].strip().strip("'")
    body = re.sub(r"(\d)n\b", r"\1e-9", body)
    return lambda time: eval(body, {"min": min, "max": max, "time": time})


def test_pacing_is_on_inside_its_windows_alone():
    lines = converter.pacing([(100, 200), (300, 310)])
    fine = gate(lines)
    for inside in (100e-9, 150e-9, 200e-9, 305e-9):
        assert fine(inside) == pytest.approx(1.0)
    for outside in (0.0, 97.9e-9, 202.1e-9, 250e-9, 297.9e-9, 312.1e-9, 400e-9):
        assert fine(outside) == pytest.approx(0.0)
    assert fine(99e-9) == pytest.approx(0.5)
    # two isolated capacitors in quadrature
    assert sum("sin(" in line for line in lines) == 1 and sum("cos(" in line for line in lines) == 1
    assert sum(line.startswith("cpace") for line in lines) == 2


def test_sequence_deck_windows_follow_the_sample_edges(monkeypatch):
    monkeypatch.setattr(converter, "probes", lambda: ["clk", "done"])
    text = converter.sequence_deck([0.0, 0.1, -0.1], 1.8, 0.0, 16, [])
    fine = gate(text.splitlines())
    converting = gate(text.splitlines(), "converting")
    for index in range(3):
        edge = (index * 250 + 120) * 1e-9
        assert converting(edge) == pytest.approx(1.0)
        assert converting(edge + 124e-9) == pytest.approx(1.0)
        assert converting(edge - 60e-9) == pytest.approx(0.0)
        assert converting(edge + 128e-9) == pytest.approx(0.0)
        assert fine(edge) == pytest.approx(0.0)
    assert fine(255e-9) == pytest.approx(1.0) and converting(255e-9) == pytest.approx(0.0)
    assert ".tran 0.1n 750n 0 1.0n" in text
    assert "trtol=1" in text


def done_gate(text):
    """The factor on the conversion windows, as a function of DONE in volts."""
    source = next(line for line in text.splitlines() if line.startswith("bpace0"))
    factor = re.search(r"converting\(time\)\*(min\(max\(.*?\),1\))", source)[1]
    return lambda done: eval(factor.replace("v(done)", str(done)), {"min": min, "max": max})


def test_conversion_windows_close_once_done_rises(monkeypatch):
    monkeypatch.setattr(converter, "probes", lambda: ["clk", "done"])
    factor = done_gate(converter.sequence_deck([0.0, 0.1], 1.8, 0.0, 16, []))
    assert factor(0.0) == pytest.approx(1.0)
    assert factor(0.9) == pytest.approx(1.0)
    assert factor(1.35) == pytest.approx(0.0)
    assert factor(1.8) == pytest.approx(0.0)


# msb of the trim search

def msb_table(dacp6, dacp7):
    return {"time": [0.0, 1e-9], "v(xdut.dacp6)": [0.0, dacp6], "v(xdut.dacp7)": [1.8, dacp7]}


@pytest.mark.parametrize("dacp7, high", [(1.79, True), (0.01, False)])
def test_msb_reads_dacp7_after_the_first_capture(dacp7, high):
    assert converter.msb(msb_table(1.79, dacp7), 1.8) is high


@pytest.mark.parametrize("dacp6, dacp7", [(0.02, 1.79), (1.79, 0.9)])
def test_msb_before_the_capture_or_between_levels_fails(dacp6, dacp7):
    with pytest.raises(converter.measure.MeasureError):
        converter.msb(msb_table(dacp6, dacp7), 1.8)


def test_msb_deck_stops_after_the_first_capture():
    text = converter.msb_deck(converter.Conversion("trim0", 0.0, 0.0, 16), 1.8, [])
    lines = text.splitlines()
    assert "stop when v(xdut.dacp6) > 0.900" in lines
    assert lines.index("stop when time > $&read_at") > lines.index("run")
    assert "wrdata wave.txt v(clk) v(xdut.ready_n) v(xdut.dacp6) v(xdut.dacp7)" in lines
    assert "vtrim4 trim4 0 1.8" in lines and "vtrim0 trim0 0 0.0" in lines


def test_session_deck_has_dc_inputs_and_no_control_block():
    text, tran = converter.session_deck(1.8, [], "trim search")
    lines = text.splitlines()
    assert "vinp inp_source 0 dc 0.900000000" in lines and "vinn inn_source 0 dc 0.900000000" in lines
    assert not any(line.startswith((".control", ".tran", "stop", "wrdata")) for line in lines)
    assert lines[-1] == ".end"
    assert tran == "tran 0.05n 400.0n 0 0.05n"


def test_session_deck_tracks_for_its_own_time():
    text, _ = converter.session_deck(1.8, [], "search", track_ns=converter.MSB_TRACK_NS)
    clock = next(line for line in text.splitlines() if line.startswith("vclock"))
    assert f"{converter.MSB_TRACK_NS}n 1.800000000 {converter.MSB_TRACK_NS + 1}n 0.000000000" in clock
