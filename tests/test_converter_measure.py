import math
from pathlib import Path

import numpy as np
import pytest

from vetsar import converter, measure

CASES = Path(__file__).resolve().parent / "cases"
LOGIC = CASES / "converter_logic.spice"
VDD = 1.8
LSB = measure.lsb(VDD)
STEP_NS = 0.02
SETUP_NS = 0.1


@pytest.fixture(autouse=True)
def case_logic(monkeypatch):
    """The register map of the logic netlist in tests/cases, in place of the built one."""
    read = converter.register_data_map
    monkeypatch.setattr(converter, "register_data_map", lambda netlist=LOGIC: read(netlist))


# synthetic runs of an ideal SAR loop, built from timed events

class Run:
    """Level changes of each probed net, in ns and volts, rendered onto a uniform time grid."""

    def __init__(self):
        self.initial = {}
        self.changes = {}

    def net(self, name, volts):
        self.initial[name] = volts
        self.changes[name] = []

    def at(self, name, time_ns, volts):
        self.changes[name].append((time_ns, volts))

    def table(self, stop_ns):
        time = np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS) * 1e-9
        table = {"time": time}
        for name, start in self.initial.items():
            values = np.full(time.size, float(start))
            for time_ns, volts in sorted(self.changes[name], key=lambda change: change[0]):
                values[time >= (time_ns - STEP_NS / 4) * 1e-9] = volts
            table[f"v({name})"] = values
        return table


def new_run(data_code, vdiff):
    run = Run()
    for name in ("clk", "xdut.ready_n"):
        run.net(name, VDD)
    for name in ("done", "xdut.clkc", "xdut.outp", "xdut.xlogic.cap_clk", "xdut.xlogic.data_clk"):
        run.net(name, 0.0)
    for bit in range(8):
        run.net(f"data{bit}", VDD * (data_code >> bit & 1))
        run.net(f"xdut.dacp{bit}", 0.0)
        run.net(f"xdut.xlogic.code_{bit}", 0.0)
        run.net(f"xdut.xlogic.code_next_{bit}", 0.0)
    for name in ("xdut.xcore.dip", "xdut.xcore.din"):
        run.net(name, VDD)
    run.net("xdut.topp", VDD / 2 + vdiff / 2)
    run.net("xdut.topn", VDD / 2 - vdiff / 2)
    return run


def decision_ns(start_ns, high_ns, k):
    """READY_N fall of decision k, 3 ns after its CLKC rise plus 0.1 ns for each decision before."""
    return start_ns + high_ns + 2 + 8 * k + 3 + 0.1 * k


def convert(run, code, vdiff, start_ns=0.0, high_ns=10.0, dac_errors=None, done=True):
    """One conversion to code from a sample edge high_ns after start_ns.

    Decision k: CLKC rises at 2 + 8k ns after the edge, READY_N falls at f (decision_ns) as OUTP
    takes the answer, the capture clock rises at f + 0.4 + 0.02k, CLKC falls at f + 1.2
    and Di is back at VDD at f + 1.5. The stored bit's D pin takes its trial 1 from 0.26 ns after
    the capture before, and a 0 answer at f - 0.2. The DAC follows the trial 0.3 ns after capture
    and the top plates 0.5 ns after, off by dac_errors[k] LSB. The result clock rises at f + 0.6
    of the last decision, DATA at f + 0.9 and DONE at f + 1.6.
    """
    answers = [code >> (7 - k) & 1 for k in range(8)]
    edge = start_ns + high_ns
    if start_ns > 0:
        run.at("clk", start_ns, VDD)
        run.at("done", start_ns, 0.0)
    run.at("clk", edge, 0.0)
    trial = 128
    run.at("xdut.dacp7", edge + 0.5, VDD)
    for bit in range(7):
        run.at(f"xdut.dacp{bit}", edge + 0.5, 0.0)
    for bit in range(8):
        run.at(f"xdut.xlogic.code_{bit}", edge + 0.5, VDD * (bit == 7))
        run.at(f"xdut.xlogic.code_next_{bit}", edge + 0.5, 0.0)
    run.at("xdut.xlogic.code_next_7", edge + 0.5, VDD)
    for k, answer in enumerate(answers):
        fall = decision_ns(start_ns, high_ns, k)
        capture = fall + 0.4 + 0.02 * k
        bit = 7 - k
        run.at("xdut.clkc", fall - 3 - 0.1 * k, VDD)
        for name in ("xdut.xcore.dip", "xdut.xcore.din"):
            run.at(name, fall - 3 - 0.1 * k, 0.9)
            run.at(name, fall + 1.5, VDD)
        run.at("xdut.ready_n", fall, 0.0)
        run.at("xdut.outp", fall, VDD * answer)
        if not answer:
            run.at(f"xdut.xlogic.code_next_{bit}", fall - 0.2, 0.0)
        run.at("xdut.xlogic.cap_clk", capture, VDD)
        run.at("xdut.xlogic.cap_clk", capture + 1.0, 0.0)
        run.at(f"xdut.xlogic.code_{bit}", capture + 0.2, VDD * answer)
        trial = trial & ~(1 << bit) | answer << bit
        if bit:
            run.at(f"xdut.xlogic.code_{bit - 1}", capture + 0.2, VDD)
            run.at(f"xdut.xlogic.code_next_{bit - 1}", capture + 0.26, VDD)
            trial |= 1 << (bit - 1)
        for dac_bit in range(8):
            run.at(f"xdut.dacp{dac_bit}", capture + 0.3, VDD * (trial >> dac_bit & 1))
        top = vdiff - (trial - 128) * LSB + (dac_errors or {}).get(k, 0.0) * LSB
        run.at("xdut.topp", capture + 0.5, VDD / 2 + top / 2)
        run.at("xdut.topn", capture + 0.5, VDD / 2 - top / 2)
        run.at("xdut.clkc", fall + 1.2, 0.0)
        run.at("xdut.ready_n", fall + 1.5, VDD)
        run.at("xdut.outp", fall + 1.4, 0.0)
    last = decision_ns(start_ns, high_ns, 7)
    run.at("xdut.xlogic.data_clk", last + 0.6, VDD)
    run.at("xdut.xlogic.data_clk", last + 1.6, 0.0)
    if done:
        for bit in range(8):
            run.at(f"data{bit}", last + 0.9, VDD * (code >> bit & 1))
        run.at("done", last + 1.6, VDD)
    return last + 1.6


def single(code=200, data_code=37, dac_errors=None):
    vdiff = measure.code_centre(code, VDD)
    run = new_run(data_code, vdiff)
    convert(run, code, vdiff, dac_errors=dac_errors)
    return run.table(90.0), vdiff


# register_data_map

def test_register_map_names_each_flop_by_its_output():
    flops = converter.register_data_map(LOGIC)
    assert sorted(flops) == sorted([f"code_{bit}" for bit in range(8)] + [f"DATA{bit}" for bit in range(8)])
    assert flops["code_3"] == ("xdut.xlogic.code_next_3", "xdut.xlogic.cap_clk")
    assert flops["code_7"] == ("xdut.xlogic.code_next_7", "xdut.xlogic.cap_clk")
    assert flops["DATA5"] == ("xdut.xlogic.code_5", "xdut.xlogic.data_clk")
    # OUTP is a port on a continuation line, so it is probed at the macro's level
    assert flops["DATA0"] == ("xdut.outp", "xdut.xlogic.data_clk")


def test_register_map_does_not_depend_on_the_order_of_the_lines(tmp_path):
    lines = LOGIC.read_text().splitlines()
    body = [line for line in lines[5:] if line.startswith("x")]
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(lines[:5] + body[::-1] + [".ends"]) + "\n")
    assert converter.register_data_map(reordered) == converter.register_data_map(LOGIC)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xcode_2 cap_clk code_next_2 conv_rst_n VSS VSS VDD VDD code_2", "* removed"),
    lambda text: text.replace("code_next_5 conv_rst_n VSS VSS VDD VDD code_5", "code_next_5 VSS VSS VDD VDD code_5"),
    lambda text: text.replace("DATA4 sky130_fd_sc_hd__dfrtp_1", "DATA4 sky130_fd_sc_hd__dfxtp_1"),
    lambda text: "",
])
def test_register_map_of_a_broken_netlist_fails(tmp_path, edit):
    broken = tmp_path / "broken.spice"
    broken.write_text(edit(LOGIC.read_text()))
    with pytest.raises(measure.MeasureError):
        converter.register_data_map(broken)


def test_register_map_without_a_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        converter.register_data_map(tmp_path / "missing.spice")


# evaluate

def test_evaluate_reads_code_time_and_margins():
    table, vdiff = single()
    result = converter.evaluate(converter.Conversion("code200", vdiff), table, VDD, SETUP_NS)
    last = decision_ns(0, 10, 7)
    assert result.code == 200
    assert result.conversion_ns == pytest.approx(last + 1.6 - 10, abs=1e-9)
    # capture: each decision's clock to its reset less hold, then the result clock for the last
    assert result.capture == pytest.approx([0.75 - 0.02 * k for k in range(8)] + [0.55], abs=1e-9)
    # the tightest setup is decision 2, a 0 answer 0.64 ns before its capture
    assert min(result.setup) == pytest.approx(0.64 - SETUP_NS, abs=1e-9)
    assert result.done_after_data_ns == pytest.approx(0.7, abs=1e-9)
    assert result.dac_error_lsb == pytest.approx(0.0, abs=1e-9)
    assert len(result.settle) == 7
    for k, (required, available) in enumerate(result.settle):
        assert available == pytest.approx((5 - 0.1 * k) * 1e-9, abs=1e-13)
        assert required == pytest.approx((1.5 - STEP_NS / 2) * 1e-9, abs=1e-13)


@pytest.mark.parametrize("code", [1, 19, 128, 200, 254])
def test_evaluate_reads_data0_as_the_least_significant_bit(code):
    table, vdiff = single(code)
    assert converter.evaluate(converter.Conversion("bits", vdiff), table, VDD, SETUP_NS).code == code


def test_evaluate_without_done_has_no_conversion_time():
    vdiff = measure.code_centre(200, VDD)
    run = new_run(37, vdiff)
    convert(run, 200, vdiff, done=False)
    result = converter.evaluate(converter.Conversion("hung", vdiff), run.table(90.0), VDD, SETUP_NS)
    assert math.isnan(result.conversion_ns) and math.isnan(result.done_after_data_ns)
    assert result.code == 37


def test_evaluate_with_a_missing_decision_fails():
    table, vdiff = single()
    ready = table["v(xdut.ready_n)"]
    third = (table["time"] > decision_ns(0, 10, 2) * 1e-9 - 1e-10) & (table["time"] < decision_ns(0, 10, 3) * 1e-9)
    ready[third] = VDD
    with pytest.raises(measure.MeasureError):
        converter.evaluate(converter.Conversion("seven", vdiff), table, VDD, SETUP_NS)


def test_evaluate_with_two_sample_edges_fails():
    table, vdiff = single()
    table["v(clk)"][(table["time"] > 40e-9) & (table["time"] < 41e-9)] = VDD
    with pytest.raises(measure.MeasureError):
        converter.evaluate(converter.Conversion("edges", vdiff), table, VDD, SETUP_NS)


@pytest.mark.parametrize("column", ["v(xdut.xlogic.cap_clk)", "v(xdut.dacp3)", "v(data5)", "v(xdut.topn)"])
def test_evaluate_with_a_missing_column_fails(column):
    table, vdiff = single()
    del table[column]
    with pytest.raises((measure.MeasureError, KeyError)):
        converter.evaluate(converter.Conversion("missing", vdiff), table, VDD, SETUP_NS)


def test_evaluate_with_a_data_bit_between_the_levels_fails():
    table, vdiff = single()
    table["v(data6)"][-1] = VDD / 2
    with pytest.raises(measure.MeasureError):
        converter.evaluate(converter.Conversion("between", vdiff), table, VDD, SETUP_NS)


# dac_error

def dac_error_of(table, vdiff):
    half = VDD / 2
    time = table["time"]
    topdiff = table["v(xdut.topp)"] - table["v(xdut.topn)"]
    sample_edge = measure.crossings(time, table["v(clk)"], half, "fall")[0]
    ready_falls = measure.crossings(time, table["v(xdut.ready_n)"], half, "fall")
    clkc_rises = measure.crossings(time, table["v(xdut.clkc)"], half, "rise")
    return converter.dac_error(time, topdiff, sample_edge, ready_falls, clkc_rises, table, VDD)


@pytest.mark.parametrize("errors", [{2: 0.3, 5: -0.7}, {2: -0.7, 5: 0.3}])
def test_dac_error_is_the_largest_distance_at_any_rearm(errors):
    table, vdiff = single(dac_errors=errors)
    assert dac_error_of(table, vdiff) == pytest.approx(0.7, abs=1e-9)


def test_dac_error_after_the_last_decision_is_not_read():
    # the eighth decision has no re-arm, so an error left by it does not count
    table, vdiff = single(dac_errors={7: 2.0, 1: 0.4})
    assert dac_error_of(table, vdiff) == pytest.approx(0.4, abs=1e-9)


def test_dac_error_reads_dacp7_as_the_msb():
    # DACP bits swapped end for end give a trial code far from the top plates
    table, vdiff = single()
    for bit in range(4):
        low, high = f"v(xdut.dacp{bit})", f"v(xdut.dacp{7 - bit})"
        table[low], table[high] = table[high], table[low]
    assert dac_error_of(table, vdiff) > 10


def test_dac_error_with_a_missing_dac_line_fails():
    table, vdiff = single()
    del table["v(xdut.dacp4)"]
    with pytest.raises((measure.MeasureError, KeyError)):
        dac_error_of(table, vdiff)


def test_dac_error_of_a_garbled_top_plate_fails():
    table, vdiff = single()
    table["v(xdut.topp)"][:] = np.nan
    with pytest.raises(measure.MeasureError):
        dac_error_of(table, vdiff)


def test_dac_error_without_a_rearm_fails():
    table, vdiff = single(dac_errors={3: 1.0})
    time = table["time"]
    topdiff = table["v(xdut.topp)"] - table["v(xdut.topn)"]
    sample_edge = measure.crossings(time, table["v(clk)"], VDD / 2, "fall")[0]
    ready_falls = measure.crossings(time, table["v(xdut.ready_n)"], VDD / 2, "fall")
    with pytest.raises(measure.MeasureError):
        converter.dac_error(time, topdiff, sample_edge, ready_falls, [], table, VDD)


# decision_setups

def setups_of(table, setup_ns=SETUP_NS):
    half = VDD / 2
    time = table["time"]
    flops = converter.register_data_map()
    ready_falls = measure.crossings(time, table["v(xdut.ready_n)"], half, "fall")
    clkc_falls = measure.crossings(time, table["v(xdut.clkc)"], half, "fall")
    sample_edge = measure.crossings(time, table["v(clk)"], half, "fall")[0]
    edges = {clock: measure.crossings(time, table[f"v({clock})"], half, "rise")
             for clock in converter.register_clocks(flops)}
    return converter.decision_setups(table, flops, ready_falls, edges, clkc_falls, sample_edge, VDD,
                                     setup_ns * 1e-9)


def expected_setups(code):
    """Each decision's setup at its own flop, then the last one's at DATA0, in ns."""
    answers = [code >> (7 - k) & 1 for k in range(8)]
    margins = []
    for k, answer in enumerate(answers):
        capture = decision_ns(0, 10, k) + 0.4 + 0.02 * k
        if answer:
            # the trial 1 set after the capture before, or after the sample edge
            arrival = 10.5 if k == 0 else decision_ns(0, 10, k - 1) + 0.4 + 0.02 * (k - 1) + 0.26
        else:
            arrival = decision_ns(0, 10, k) - 0.2
        margins.append(capture - arrival - SETUP_NS)
    last = decision_ns(0, 10, 7)
    if answers[7]:
        margins.append(0.6 - SETUP_NS)
    else:
        one = max(k for k in range(7) if answers[k])
        margins.append(last + 0.6 - (decision_ns(0, 10, one) + 1.4) - SETUP_NS)
    return margins


@pytest.mark.parametrize("code", [200, 19, 129, 254])
def test_decision_setups_pair_each_decision_with_its_flop(code):
    table, _ = single(code)
    found = [margin * 1e9 for margin in setups_of(table)]
    assert found == pytest.approx(expected_setups(code), abs=1e-6)


def test_a_decision_that_misses_its_capture_has_a_negative_setup():
    table, _ = single(200)
    # code_next_5 takes decision 2's 0 only 0.1 ns after its capture edge
    capture = decision_ns(0, 10, 2) + 0.44
    pin = table["v(xdut.xlogic.code_next_5)"]
    time = table["time"]
    pin[(time > (decision_ns(0, 10, 2) - 0.3) * 1e-9) & (time < (capture + 0.1) * 1e-9)] = VDD
    margins = setups_of(table)
    assert margins[2] * 1e9 == pytest.approx(-0.1 - SETUP_NS, abs=STEP_NS)
    assert min(margins) == margins[2]


def test_a_decision_never_captured_fails():
    table, _ = single(200)
    clock = table["v(xdut.xlogic.cap_clk)"]
    clock[table["time"] > decision_ns(0, 10, 7) * 1e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        setups_of(table)


def test_a_decision_without_a_reset_fails():
    table, _ = single(200)
    half = VDD / 2
    time = table["time"]
    flops = converter.register_data_map()
    ready_falls = measure.crossings(time, table["v(xdut.ready_n)"], half, "fall")
    edges = {clock: measure.crossings(time, table[f"v({clock})"], half, "rise")
             for clock in converter.register_clocks(flops)}
    clkc_falls = measure.crossings(time, table["v(xdut.clkc)"], half, "fall")[:-1]
    with pytest.raises(measure.MeasureError):
        converter.decision_setups(table, flops, ready_falls, edges, clkc_falls, 10e-9, VDD, SETUP_NS * 1e-9)


# back-to-back sequences

PERIOD_NS, HIGH_NS = 250, 120


def sequence(codes, done=None):
    """Back-to-back conversions of codes, the sample edge 120.5 ns into each 250 ns period, as a
    1 ns clock edge crosses mid-supply there. Returns the table and each DONE event from its edge."""
    done = done or [True] * len(codes)
    vdiffs = [measure.code_centre(code, VDD) for code in codes]
    run = new_run(0, vdiffs[0])
    times = []
    for index, (code, vdiff) in enumerate(zip(codes, vdiffs)):
        start = index * PERIOD_NS
        if index:
            run.at("xdut.topp", start + 1, VDD / 2 + vdiff / 2)
            run.at("xdut.topn", start + 1, VDD / 2 - vdiff / 2)
        finish = convert(run, code, vdiff, start, HIGH_NS + 0.5, done=done[index])
        times.append(finish - start - HIGH_NS - 0.5 if done[index] else None)
    return run.table(len(codes) * PERIOD_NS - STEP_NS), vdiffs, times


def test_sequence_codes_read_each_period_in_turn():
    codes = [200, 19, 77]
    table, _, times = sequence(codes)
    found = converter.sequence_codes(table, VDD, 3, PERIOD_NS, HIGH_NS)
    assert [code for code, _ in found] == codes
    # DONE crosses mid-supply half a grid step before its event, and the edge is taken as 120.5 ns
    assert [ns for _, ns in found] == pytest.approx([ns - STEP_NS / 2 for ns in times], abs=1e-9)


def test_a_period_without_done_reads_no_code():
    table, _, times = sequence([200, 19, 77], done=[True, False, True])
    found = converter.sequence_codes(table, VDD, 3, PERIOD_NS, HIGH_NS)
    assert found[0] == (200, pytest.approx(times[0] - STEP_NS / 2, abs=1e-9))
    assert found[1][0] is None and math.isnan(found[1][1])
    assert found[2] == (77, pytest.approx(times[2] - STEP_NS / 2, abs=1e-9))


def test_sequence_codes_with_a_missing_bit_fails():
    table, _, _ = sequence([200, 19])
    del table["v(data2)"]
    with pytest.raises((measure.MeasureError, KeyError)):
        converter.sequence_codes(table, VDD, 2, PERIOD_NS, HIGH_NS)


def test_sequence_codes_with_a_bit_between_the_levels_fails():
    table, _, _ = sequence([200, 19])
    table["v(data4)"][table["time"] > 400e-9] = VDD / 2
    with pytest.raises(measure.MeasureError):
        converter.sequence_codes(table, VDD, 2, PERIOD_NS, HIGH_NS)


def test_sequence_codes_with_a_garbled_bit_fails():
    table, _, _ = sequence([200, 19])
    table["v(data3)"][:] = np.nan
    with pytest.raises(measure.MeasureError):
        converter.sequence_codes(table, VDD, 2, PERIOD_NS, HIGH_NS)


def test_sequence_conversions_evaluate_each_period():
    codes = [200, 19, 77]
    table, vdiffs, times = sequence(codes)
    found = converter.sequence_conversions(table, vdiffs, VDD, SETUP_NS, PERIOD_NS, HIGH_NS)
    assert [conversion.code for conversion in found] == codes
    assert [conversion.conversion_ns for conversion in found] == pytest.approx(times, abs=1e-9)
    assert [conversion.name for conversion in found] == ["level0", "level1", "level2"]
    for conversion in found:
        assert conversion.largest_step_ns == pytest.approx(STEP_NS, abs=1e-6)
        assert conversion.capture == pytest.approx([0.75 - 0.02 * k for k in range(8)] + [0.55], abs=1e-9)
        assert conversion.done_after_data_ns == pytest.approx(0.7, abs=1e-9)


def test_sequence_conversions_catch_a_coarse_step_in_a_conversion():
    table, vdiffs, _ = sequence([200, 19])
    time = table["time"]
    # drop the points between 400 and 400.5 ns, inside the second conversion
    keep = ~((time > 400e-9) & (time < 400.5e-9))
    thinned = {name: values[keep] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        converter.sequence_conversions(thinned, vdiffs, VDD, SETUP_NS, PERIOD_NS, HIGH_NS)


def test_sequence_conversions_with_done_after_the_window_fails():
    table, vdiffs, _ = sequence([200, 19])
    with pytest.raises(measure.MeasureError):
        converter.sequence_conversions(table, vdiffs, VDD, SETUP_NS, PERIOD_NS, HIGH_NS, window_ns=50)


def test_sequence_conversions_with_a_missing_period_fails():
    table, vdiffs, _ = sequence([200, 19])
    with pytest.raises(measure.MeasureError):
        converter.sequence_conversions(table, vdiffs + [0.0], VDD, SETUP_NS, PERIOD_NS, HIGH_NS)


def test_a_period_without_done_has_no_conversion_time():
    table, vdiffs, _ = sequence([200, 19, 77], done=[True, False, True])
    found = converter.sequence_conversions(table, vdiffs, VDD, SETUP_NS, PERIOD_NS, HIGH_NS)
    assert math.isnan(found[1].conversion_ns)
    assert [found[0].code, found[2].code] == [200, 77]
