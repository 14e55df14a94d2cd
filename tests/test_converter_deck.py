import re

import pytest

from vetsar import converter


def gate(lines):
    """The pacing window function of a deck, as a Python function of time in seconds."""
    func = next(line for line in lines if line.startswith(".func fine(time)"))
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
    for index in range(3):
        edge = (index * 250 + 120) * 1e-9
        assert fine(edge) == pytest.approx(1.0)
        assert fine(edge + 99e-9) == pytest.approx(1.0)
        assert fine(edge - 60e-9) == pytest.approx(0.0)
        assert fine(edge + 110e-9) == pytest.approx(0.0)
    assert fine(255e-9) == pytest.approx(1.0)
    assert ".tran 0.1n 750n 0 1.0n" in text
    assert "trtol=1" in text
