import math
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pytest

from vetsar import measure, ngspice, offset

CASES = Path(__file__).resolve().parent / "cases"


def comparator(flip):
    """Ideal comparator: OUTP high for inputs above its offset; counts its decisions."""
    calls = []

    def decide(vdiff):
        calls.append(vdiff)
        return vdiff > flip
    return decide, calls


# search

@pytest.mark.parametrize("flip", [-7.31, -0.26, 0.0, 0.013, 3.9])
@pytest.mark.parametrize("guess", [-2.0, 0.0, 1.5])
def test_search_finds_the_flip_to_its_resolution(flip, guess):
    decide, _ = comparator(flip)
    found = offset.find_flip(decide, guess, 0.05, 0.02, 64)
    assert abs(found - flip) <= 0.01


def test_warm_start_costs_few_decisions():
    decide, calls = comparator(0.37)
    offset.find_flip(decide, 0.33, 0.05, 0.02, 64)
    assert len(calls) <= 5


def metastable(flip, window):
    """Ideal comparator that stays undecided within window of its flip."""
    calls = []

    def decide(vdiff):
        calls.append(vdiff)
        if abs(vdiff - flip) < window:
            raise offset.Undecided("no clean decision")
        return vdiff > flip
    return decide, calls


@pytest.mark.parametrize("guess", [0.3, 0.3 + 1e-6, 0.3 - 1e-6])
def test_an_undecided_input_at_the_flip_stands_once_bracketed(guess):
    decide, calls = metastable(0.3, 1e-4)
    found = offset.find_flip(decide, guess, 0.01, 0.02, 64)
    assert found == pytest.approx(guess)
    assert calls == pytest.approx([guess, guess - 0.005, guess + 0.005])


def test_an_undecided_comparator_fails():
    decide, _ = metastable(0.3, 1.0)
    with pytest.raises(offset.Undecided):
        offset.find_flip(decide, 0.3, 0.01, 0.02, 64)


def test_an_undecided_input_away_from_the_flip_fails():
    # undecided at 0.5 although the flip is at 0.3, so the two inputs beside it agree
    calls = []

    def decide(vdiff):
        calls.append(vdiff)
        if vdiff == 0.5:
            raise offset.Undecided("no clean decision")
        return vdiff > 0.3
    with pytest.raises(offset.Undecided):
        offset.find_flip(decide, 0.5, 0.01, 0.02, 64)


def test_offset_sign_follows_the_input_that_must_win():
    # OUTP rises only with INP above INN by 0.8 LSB: the offset is +0.8
    decide, _ = comparator(0.8)
    assert offset.find_flip(decide, 0.0, 1.0, 0.02, 64) == pytest.approx(0.8, abs=0.01)


def test_swapped_decision_fails():
    with pytest.raises(measure.MeasureError):
        offset.find_flip(lambda vdiff: vdiff < 0.5, 0.0, 0.05, 0.02, 64)


def test_flip_out_of_span_fails():
    decide, _ = comparator(100.0)
    with pytest.raises(measure.MeasureError):
        offset.find_flip(decide, 0.0, 0.05, 0.02, 64)


def test_bad_settings_fail():
    decide, _ = comparator(0.0)
    with pytest.raises(ValueError):
        offset.find_flip(decide, 0.0, 0.0, 0.02, 64)


def test_narrowing_keeps_the_flip_inside_a_bracket_of_the_width():
    decide, calls = comparator(0.0691234)
    low, high = offset.narrow(decide, 0.06, 0.08, 0.0004)
    assert low < 0.0691234 < high and high - low <= 0.0004
    assert len(calls) == 6


def test_an_undecided_input_closes_the_bracket():
    decide, calls = metastable(0.0691234, 0.003)
    assert offset.narrow(decide, 0.06, 0.08, 0.0004) == (0.07, 0.07)
    assert calls == [0.07]


@pytest.mark.parametrize("low, high, width", [(0.08, 0.06, 0.001), (0.06, 0.06, 0.001), (0.06, 0.08, 0.0)])
def test_narrowing_a_bad_bracket_fails(low, high, width):
    decide, _ = comparator(0.07)
    with pytest.raises(ValueError):
        offset.narrow(decide, low, high, width)


# regeneration time constant

OVERDRIVES = [1e-3, 1e-4, 1e-5]


def latch(t0, tau, overdrives, v0=1e-3):
    return [t0 + tau * math.log(v0 / volts) for volts in overdrives]


@pytest.mark.parametrize("tau", [0.23, 1.55, 3.1])
def test_tau_is_the_slope_against_log_overdrive(tau):
    assert offset.regeneration_tau(OVERDRIVES, latch(4.2, tau, OVERDRIVES)) == pytest.approx(tau, rel=1e-9)


def test_tau_is_the_least_squares_slope():
    # 1.0 then 2.0 ns per e-fold: the fit's slope is their mean
    times = [3.0, 3.0 + math.log(10), 3.0 + 3 * math.log(10)]
    assert offset.regeneration_tau(OVERDRIVES, times) == pytest.approx(1.5)


def test_tau_does_not_depend_on_the_order_of_the_points():
    times = latch(2.6, 0.8, OVERDRIVES)
    order = [2, 0, 1]
    assert offset.regeneration_tau([OVERDRIVES[i] for i in order], [times[i] for i in order]) == pytest.approx(0.8)


def test_times_paired_with_the_wrong_overdrives_fail():
    # the 10 uV decision reported as the 1 mV one: time falls as the overdrive shrinks
    with pytest.raises(measure.MeasureError):
        offset.regeneration_tau(OVERDRIVES, latch(4.2, 1.5, OVERDRIVES[::-1]))


def test_a_non_monotonic_point_fails():
    with pytest.raises(measure.MeasureError):
        offset.regeneration_tau(OVERDRIVES, [3.1, 3.6, 3.5])


@pytest.mark.parametrize("overdrives, times", [
    (OVERDRIVES, [3.1, float("nan"), 4.2]),
    (OVERDRIVES, [3.1, None, 4.2]),
    (OVERDRIVES, [3.1, "4.2 ns", 5.0]),
    ([1e-3, -1e-4, 1e-5], [3.1, 3.6, 4.2]),
    ([1e-3, 0.0, 1e-5], [3.1, 3.6, 4.2]),
    ([1e-3, 1e-4, 1e-4], [3.1, 3.6, 4.2]),
    (OVERDRIVES, [3.1, 3.6]),
    ([1e-3], [3.1]),
    ([], []),
    (OVERDRIVES, [-3.1, -2.6, -2.1]),
])
def test_garbled_regeneration_input_fails(overdrives, times):
    with pytest.raises(measure.MeasureError):
        offset.regeneration_tau(overdrives, times)


def test_each_side_is_fitted_on_its_own():
    above, below = latch(4.2, 0.9, OVERDRIVES), latch(5.0, 2.6, OVERDRIVES)
    assert offset.slower_side(OVERDRIVES, above, below) == pytest.approx((0.9, 2.6, 2.6))


@pytest.mark.parametrize("above_tau, below_tau", [(1.1, 3.3), (3.3, 1.1)])
def test_the_slower_side_sets_tau_either_way(above_tau, below_tau):
    found = offset.slower_side(OVERDRIVES, latch(3.0, above_tau, OVERDRIVES), latch(3.0, below_tau, OVERDRIVES))
    assert found == pytest.approx((above_tau, below_tau, 3.3))


@pytest.mark.parametrize("below", [None, [], [3.1, 3.6], [3.1, float("nan"), 4.2], [4.2, 3.6, 3.1]])
def test_a_missing_or_garbled_side_fails(below):
    with pytest.raises(measure.MeasureError):
        offset.slower_side(OVERDRIVES, latch(4.2, 1.5, OVERDRIVES), below)
    with pytest.raises(measure.MeasureError):
        offset.slower_side(OVERDRIVES, below, latch(4.2, 1.5, OVERDRIVES))


# sweep of the trim codes

def binary_trim(start, weights, interaction=0.0):
    """Offsets of a trim array whose bits add, plus a term that grows with the units on."""
    return [start + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            + interaction * bin(code).count("1") ** 2 for code in range(32)]


def test_prediction_of_an_additive_trim_is_exact():
    offsets = binary_trim(3.9, [-0.25, -0.49, -0.98, -1.95, -3.80])
    for code in range(2, 32):
        if code & (code - 1):
            assert offset.predicted(offsets[:code], code) == pytest.approx(offsets[code])


def test_prediction_uses_the_last_step_of_the_lowest_bit():
    offsets = [4.0 - 0.3 * code for code in range(6)]
    offsets[3] = 3.0
    # code 5 is code 4 plus the step of bit 0 last seen from code 2 to code 3
    assert offset.predicted(offsets[:5], 5) == pytest.approx(offsets[4] + 3.0 - offsets[2])
    # a power of two takes twice the weight of the bit below
    assert offset.predicted(offsets[:4], 4) == pytest.approx(4.0 + 2 * (offsets[2] - 4.0))
    assert offset.predicted(offsets[:1], 1) is None


@pytest.mark.parametrize("code, known", [(0, 0), (5, 4), (32, 32)])
def test_prediction_without_the_codes_below_fails(code, known):
    with pytest.raises(ValueError):
        offset.predicted([0.0] * known, code)


@pytest.mark.parametrize("weights, interaction", [
    ([-0.25, -0.49, -0.98, -1.95, -3.80], 0.0),
    ([-0.92, -0.48, -0.95, -1.88, -3.68], 0.002),
    ([0.24, 0.50, 0.97, 1.96, 3.85], -0.003),
])
def test_sweep_finds_every_code_within_half_the_resolution(weights, interaction):
    truth = binary_trim(3.9 if weights[0] < 0 else -3.9, weights, interaction)
    calls = []

    def offset_at(code, guess, step, resolution):
        decide, made = comparator(truth[code])
        found = offset.find_flip(decide, guess, step, resolution, 64)
        calls.extend(made)
        return found

    found = offset.sweep(offset_at, 0.02, 0.005, 0.05, 1.0)
    assert len(found) == 32
    assert max(abs(a - b) for a, b in zip(found, truth)) <= 0.01
    assert len(calls) <= 120


def test_sweep_brackets_a_good_guess_in_two_or_three_decisions():
    truth = binary_trim(3.9, [-0.25, -0.49, -0.98, -1.95, -3.80])
    counts = {}

    def offset_at(code, guess, step, resolution):
        decide, made = comparator(truth[code] + 0.003)
        found = offset.find_flip(decide, guess, step, resolution, 64)
        counts[code] = len(made)
        return found

    offset.sweep(offset_at, 0.02, 0.005, 0.05, 1.0)
    guessed = [counts[code] for code in range(32) if code & (code - 1)]
    assert max(guessed) <= 3 and sum(guessed) <= 2.2 * len(guessed)


# decisions read from ngspice

def test_decision_from_session_output():
    values = ngspice.measures((CASES / "offset_decision.txt").read_text())
    assert values["outp_end"] == pytest.approx(1.7972535711)
    assert offset.decision(values, 1.8) is True


def test_decision_for_outn():
    assert offset.decision({"outp_end": 0.01, "outn_end": 1.79, "ready_end": 0.0}, 1.8) is False


def test_no_ready_fall_is_undecided():
    with pytest.raises(offset.Undecided):
        offset.decision({"outp_end": 0.31, "outn_end": 0.06, "ready_end": 1.6}, 1.62)


@pytest.mark.parametrize("values", [
    {"outp_end": 0.9, "outn_end": 0.9, "ready_end": 0.0},
    {"outp_end": 1.8, "outn_end": 1.8, "ready_end": 0.0},
    {"outp_end": 1.8, "outn_end": 0.0, "ready_end": 1.8},
    {"outp_end": 1.8, "ready_end": 0.0},
])
def test_undecided_or_missing_fails(values):
    with pytest.raises(measure.MeasureError):
        offset.decision(values, 1.8)


def test_outputs_between_the_rails_are_undecided():
    with pytest.raises(offset.Undecided):
        offset.decision({"outp_end": 1.081, "outn_end": 0.843, "ready_end": 0.0}, 1.8)
    # no decision at all is not the flip
    try:
        offset.decision({"outp_end": 1.8, "outn_end": 0.0, "ready_end": 1.8}, 1.8)
    except offset.Undecided:
        pytest.fail("READY_N high is no decision, not an undecided one")
    except measure.MeasureError:
        pass


def test_garbled_output_fails():
    values = ngspice.measures("outp_end = 1.79ee\noutn_end = -2e-4\nready_end = 0.01\n")
    with pytest.raises(measure.MeasureError):
        offset.decision(values, 1.8)


# trim figures

def linear(start, step):
    return [start + step * code for code in range(32)]


def test_figures_of_an_even_trim():
    figures = offset.trim_figures(linear(5.5, -0.35))
    assert figures["trim_step_lsb"] == pytest.approx(0.35)
    assert figures["trim_gain"] == pytest.approx(-0.35)
    assert figures["trim_range_lsb"] == pytest.approx(31 * 0.35)


@pytest.mark.parametrize("where", [0, 30])
def test_largest_step_is_found_at_either_end(where):
    offsets = linear(5.5, -0.3)
    for code in range(where + 1, 32):
        offsets[code] -= 0.2
    assert offset.trim_figures(offsets)["trim_step_lsb"] == pytest.approx(0.5)


def test_a_backward_step_counts_by_its_size():
    offsets = linear(5.5, -0.3)
    for code in range(16, 32):
        offsets[code] += 0.9
    assert offset.trim_figures(offsets)["trim_step_lsb"] == pytest.approx(0.6)


@pytest.mark.parametrize("offsets", [linear(0, 0.3)[:31], linear(0, 0.3)[:15] + [float("nan")] + linear(0, 0.3)[16:]])
def test_short_or_broken_sweep_fails(offsets):
    with pytest.raises(measure.MeasureError):
        offset.trim_figures(offsets)


def test_untrimmed_is_the_centre_of_the_range():
    offsets = linear(4.65, -0.3)
    assert offset.untrimmed(offsets) == pytest.approx(0.0)
    offsets[15], offsets[16] = 0.5, 0.1
    assert offset.untrimmed(offsets) == pytest.approx(0.3)


# deck parts

def test_loads_copy_the_gates_on_the_nets():
    lines = offset.net_loads((CASES / "offset_logic.spice").read_text(), ["OUTP", "READY_N"],
                             (CASES / "offset_cells.spice").read_text(), "logic")
    assert lines == [
        "xlogic_1 outp 0 0 0 vdd vdd logic_1_y sky130_fd_sc_hd__nand2_1",
        "xlogic_2 0 outp 0 0 0 vdd vdd logic_2_x sky130_fd_sc_hd__mux2_1",
        "xlogic_3 ready_n 0 0 0 0 vdd vdd logic_3_q sky130_fd_sc_hd__dfrtp_1",
        "clogic_wire_outp outp 0 6f",
    ]


def test_loads_with_an_unknown_cell_fail():
    with pytest.raises(measure.MeasureError):
        offset.net_loads((CASES / "offset_logic.spice").read_text(), ["OUTP"], "", "logic")


@pytest.mark.parametrize("seed, section", [("7", "MC_MM_SWITCH=1"), ("", "MC_MM_SWITCH=0")])
def test_typical_header(tmp_path, seed, section):
    text = offset.typical_header(CASES / "offset_library.spice", seed, tmp_path / "header.spice").read_text()
    assert section in text
    assert f".include {CASES / 'continuous/parameters_fet_tt.spice'}" in text
    assert f".option seed={seed or 1}" in text and ".temp 27" in text and ".param vdd=1.8" in text


def test_typical_header_without_the_section_fails(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text(".lib ss\n.endl ss\n")
    with pytest.raises(measure.MeasureError):
        offset.typical_header(library, "3", tmp_path / "header.spice")


# session

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_session_runs_and_reports_faults(tmp_path):
    (tmp_path / "rc.sp").write_text("* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    session = offset.Session(tmp_path)
    try:
        session.command("source rc.sp")
        text = session.command("tran 0.1n 10n\nlet b_end = v(b)[length(time) - 1]\nprint b_end")
        assert ngspice.measures(text)["b_end"] == pytest.approx(1.0, abs=1e-3)
        for wrong in ("no_such_thing 3", "print v(nowhere)"):
            with pytest.raises(ngspice.SimulationError):
                session.command(wrong)
        with pytest.raises(ngspice.SimulationError):
            session.command("quit")
    finally:
        session.close()


# offset at the common-mode extremes

VALUES = (CASES / "offset_common_mode_values.csv").read_text()
WHERE = (["tt_1v80_27C", "ss_1v62_m20C"], [-0.1, 0.1])


def test_extremes_of_each_corner_and_common_mode():
    # the trim_step rows in the same table would raise the highest at tt_1v80_27C, -0.1 V
    found = offset.common_mode_extremes(VALUES, "offset_trimmed", 3, *WHERE)
    assert found == {
        ("tt_1v80_27C", -0.1): (-0.412, 0.1524),
        ("tt_1v80_27C", 0.1): (0.0113, 0.931),
        ("ss_1v62_m20C", -0.1): (-1.602, 0.3),
        ("ss_1v62_m20C", 0.1): (-0.05, 0.2),
    }


def test_extremes_do_not_depend_on_the_order_of_the_runs():
    header, *records = VALUES.splitlines()
    reordered = "\n".join([header, *reversed(records)]) + "\n"
    assert (offset.common_mode_extremes(reordered, "offset_trimmed", 3, *WHERE)
            == offset.common_mode_extremes(VALUES, "offset_trimmed", 3, *WHERE))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("ss_1v62_m20C vcm_shift=0.1 sample 2,0.1000", "ss_1v62_m20C vcm_shift=0.1 sample 2,nan"),
    lambda text: text.replace("ss_1v62_m20C vcm_shift=0.1 sample 2,0.1000", "ss_1v62_m20C vcm_shift=0.1 sample 2,low"),
    lambda text: text.replace("offset_trimmed,ss_1v62_m20C vcm_shift=0.1 sample 2,0.1000,LSB,layout\n", ""),
    lambda text: text.replace("sample 3,-0.0500", "sample 2,-0.0500"),
    lambda text: text.replace("ss_1v62_m20C vcm_shift=0.1 sample 3", "ss_1v62_m20C sample 3"),
    lambda text: text.replace("tt_1v80_27C vcm_shift=0.1 sample 3", "tt_1v80_27C vcm_shift=0.2 sample 3"),
    lambda text: text + "offset_trimmed,tt_1v80_27C vcm_shift=0.1 sample 4,0.1,LSB,layout\n",
    lambda text: text.replace("row,where,value", "row,place,value"),
    lambda text: "",
])
def test_garbled_or_missing_values_fail(edit):
    with pytest.raises(measure.MeasureError):
        offset.common_mode_extremes(edit(VALUES), "offset_trimmed", 3, *WHERE)
