import math

import numpy as np
import pytest

from vetsar import measure


def test_lsb_and_ideal_transfer():
    assert measure.lsb(1.8) == pytest.approx(4.6875e-3)
    assert measure.ideal_code(0.5 * 4.6875e-3, 1.8) == 128
    assert measure.ideal_code(-0.5 * 4.6875e-3, 1.8) == 127
    assert measure.ideal_code(10.2 * 4.6875e-3, 1.8) == 138
    assert measure.ideal_code(-10.2 * 4.6875e-3, 1.8) == 117
    assert measure.ideal_code(0.7, 1.8) == 255
    assert measure.ideal_code(-0.7, 1.8) == 0


def test_code_centres_convert_to_their_codes():
    for vdd in (1.62, 1.8, 1.98):
        for code in range(256):
            assert measure.ideal_code(measure.code_centre(code, vdd), vdd) == code


def test_crossings_rise_and_fall():
    time = np.linspace(0, 2, 201)
    value = np.where(time < 1, time, 2 - time)
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])
    assert len(measure.crossings(time, value, 1.5, "rise")) == 0
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.25, "up")


def test_bus_code_reads_bit_order():
    high, low = 1.8, 0.0
    assert measure.bus_code([high] + [low] * 7, 1.8) == 1
    assert measure.bus_code([low] * 7 + [high], 1.8) == 128
    assert measure.bus_code([high, low, high, low, low, low, low, low], 1.8) == 5
    with pytest.raises(measure.MeasureError):
        measure.bus_code([0.9] + [low] * 7, 1.8)


def test_capture_margin_sign_and_pairing():
    margins = measure.capture_margins([1.0, 11.0], [1.5, 11.2], [2.0, 11.1], 0.05)
    assert margins == pytest.approx([0.45, -0.15])
    with pytest.raises(measure.MeasureError):
        measure.capture_margins([1.0], [], [2.0], 0.05)


def test_setup_margin():
    assert measure.setup_margins([1.0, 10.9], [1.5, 11.0], 0.35) == pytest.approx([0.15, -0.25])
    with pytest.raises(measure.MeasureError):
        measure.setup_margins([3.0], [1.5], 0.35)


def test_decision_setup_margin():
    time = np.linspace(0, 10, 1001)
    vdd = 1.8
    early = np.where(time < 2.0, 0.0, vdd)          # reaches 1 at 2.0
    late = np.where(time < 6.0, 0.0, vdd)           # reaches 1 only after its edge at 5.0
    falls = np.where(time < 3.0, vdd, 0.0)          # reaches 0 at 3.0
    still = np.zeros_like(time)                     # a 0 that never moved
    margins = measure.decision_setup_margins(
        time, [early, late, falls, still], [4.0, 5.0, 4.0, 4.0], [True, True, False, False],
        [1.0, 1.0, 1.0, 1.0], 0.35, vdd)
    assert margins == pytest.approx([1.65, -1.35, 0.65, 2.65], abs=0.02)
    # swapped answer: a pin at 1 for a decision of 0 never falls
    assert measure.decision_setup_margins(time, [early], [4.0], [False], [1.0], 0.35, vdd) == [-math.inf]
    # the worst of unequal margins in both orders
    for order in ([early, falls], [falls, early]):
        decisions = [pin is early for pin in order]
        assert min(measure.decision_setup_margins(time, order, [4.0, 4.0], decisions, [1.0, 1.0], 0.35, vdd)) \
            == pytest.approx(0.65, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.decision_setup_margins(time, [early], [4.0, 5.0], [True], [1.0], 0.35, vdd)


def test_settling_of_an_exponential_step():
    vdd, tau = 1.8, 1e-9
    time = np.linspace(0, 20e-9, 20001)
    start = 2e-9
    step = 64 * measure.lsb(vdd)
    topdiff = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    dip = np.full_like(time, vdd)
    din = np.where((time > 2e-9) & (time < 4e-9), vdd - 0.3, vdd)
    pairs = measure.settling(time, topdiff, dip, din, [1e-9], [15e-9], vdd)
    required, available = pairs[0]
    # 0.25 LSB of a 64 LSB step: ln(256) tau after the start, less the tiny residue at the re-arm
    assert required == pytest.approx(start + math.log(256) * tau - 1e-9, rel=0.01)
    assert available == pytest.approx(14e-9)
    slow = measure.settling(time, topdiff, np.where(time < 12e-9, vdd - 0.2, vdd), din, [1e-9], [15e-9], vdd)
    assert slow[0][0] == pytest.approx(11e-9, rel=0.01)


def test_settling_still_moving_at_the_rearm_is_a_miss():
    vdd, tau = 1.8, 1e-9
    time = np.linspace(0, 40e-9, 40001)
    step = 64 * measure.lsb(vdd)
    topdiff = np.where(time < 2e-9, 0.0, step * (1 - np.exp(-(time - 2e-9) / tau)))
    flat = np.full_like(time, vdd)
    # re-armed 3 tau after the step, so about 3 LSB are still to come
    pairs = measure.settling(time, topdiff, flat, flat, [1e-9, 30e-9], [5e-9], vdd)
    assert math.isinf(pairs[0][0])
    assert pairs[0][1] == pytest.approx(4e-9)
    assert measure.settle_margin_pct(pairs + [(1e-9, 2e-9)]) == -100.0
    assert measure.settle_margin_pct([(1e-9, 2e-9)] + pairs) == -100.0


def test_settle_margin_picks_the_worst_in_either_order():
    pairs = [(5e-9, 10e-9), (5e-9, 6e-9)]
    assert measure.settle_margin_pct(pairs) == pytest.approx(20.0)
    assert measure.settle_margin_pct(pairs[::-1]) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_margin_pct([(0.0, 1e-9)])


def test_read_table(tmp_path):
    good = tmp_path / "wave.txt"
    good.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-9 0.3 0.4\n")
    table = measure.read_table(good, ["v(a)", "v(b)"])
    assert table["v(b)"] == pytest.approx([0.2, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, ["v(c)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 0.1 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt", ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "garbled.txt", [])


def test_largest_step_sees_the_intervals_that_overlap_the_window():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0, 3.1, 5.0])
    assert measure.largest_step(time, 1.0, 1.2) == pytest.approx(0.1)
    assert measure.largest_step(time, 1.15, 1.25) == pytest.approx(1.8)
    assert measure.largest_step(time, 3.05, 3.08) == pytest.approx(0.1)
    assert measure.largest_step(time, 0.5, 3.05) == pytest.approx(1.8)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(time, 4.0, 6.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(time, 2.0, 1.0)
