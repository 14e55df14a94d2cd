import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from vetsar import model, trim

CASES = Path(__file__).resolve().parent / "cases"


def converter(offset_lsb, step_lsb, raises):
    """Shorted-input code of an ideal converter whose offset the trim moves by step_lsb a code."""
    def convert(code):
        shift = (code - 15.5) * step_lsb * (1 if raises else -1)
        return 128 if offset_lsb + shift >= 0 else 127
    return convert


@pytest.mark.parametrize("raises", [True, False])
@pytest.mark.parametrize("offset", [-4.1, -1.0, 0.0, 0.7, 3.3])
def test_search_lands_at_the_transition(offset, raises):
    step = 0.3
    code = trim.search(converter(offset, step, raises), raises_code=raises)
    convert = converter(offset, step, raises)
    residual = [abs(offset + (c - 15.5) * step * (1 if raises else -1)) for c in range(32)]
    assert residual[code] <= step + 1e-12
    assert (convert(code) >= 128) != (convert(min(code + 1, 31)) >= 128) or code in (0, 31)


def test_search_with_the_wrong_polarity_runs_to_an_end():
    assert trim.search(converter(1.0, 0.3, True), raises_code=False) in (0, 31)


def test_majority_vote():
    answers = iter([128, 127, 128])
    assert trim.majority_high(lambda code: next(answers), 3, 3)
    answers = iter([127, 127, 128])
    assert not trim.majority_high(lambda code: next(answers), 3, 3)
    with pytest.raises(ValueError):
        trim.majority_high(lambda code: 128, 3, 2)
    with pytest.raises(ValueError):
        trim.majority_high(lambda code: 300, 3, 1)


# gain trim

LSB = 1.8 / 384
STEP = 1 / 768


def die(offset_lsb, gain, step=STEP):
    """Back ends of an ideal converter with an offset and a gain that GTRIM moves by step a code
    about code 16 (up with the code for a positive step), and counters of their calls."""
    calls = {"first_high": 0, "convert": 0}

    def slope(gtrim):
        return 1 + gain + step * (gtrim - 16)

    def first_high(vdiff):
        calls["first_high"] += 1
        return vdiff >= offset_lsb * LSB

    def convert(vdiff, gtrim):
        calls["convert"] += 1
        code = math.floor(slope(gtrim) * (vdiff - offset_lsb * LSB) / LSB) + 128
        return min(max(code, 0), 255)

    return first_high, convert, slope, calls


def sweep_pick(convert, applied, raises_code):
    """The code a sweep of all 32 picks: the one reading 247 next to one reading 248."""
    low = [code for code in range(32) if convert(applied, code) < trim.GAIN_CODE]
    if raises_code:
        return max(low) if low else 0
    return min(low) if low else 31


@pytest.mark.parametrize("gain", [-0.021, -0.0118, -0.004, 0.0, 0.00066, 0.0069, 0.019, 0.025])
@pytest.mark.parametrize("offset", [-1.3, 0.0, 0.41])
def test_gain_trim_lands_where_the_sweep_does(gain, offset):
    first_high, convert, slope, calls = die(offset, gain)
    gtrim, transition = trim.gain_trim(first_high, convert, LSB)
    assert abs(transition / LSB - offset) <= trim.TRANSITION_RESOLUTION_LSB / 2
    assert gtrim == sweep_pick(convert, transition + trim.GAIN_INPUT_LSB * LSB, True)
    if 1 < gtrim < 31:
        # half a step (0.065 %) either side of no gain error
        assert abs(slope(gtrim) - 1) <= STEP / 2 + 2e-4


@pytest.mark.parametrize("gain", [-0.015, 0.0, 0.012])
def test_gain_search_with_the_code_falling(gain):
    first_high, convert, slope, _ = die(0.2, gain, -STEP)
    applied = 0.2 * LSB + trim.GAIN_INPUT_LSB * LSB
    gtrim = trim.gain_search(lambda code: convert(applied, code), raises_code=False)
    assert gtrim == sweep_pick(convert, applied, False)
    assert abs(slope(gtrim) - 1) <= STEP / 2 + 2e-4


def test_gain_search_with_the_wrong_direction_runs_to_an_end():
    _, convert, _, _ = die(0.0, 0.003)
    assert trim.gain_search(lambda code: convert(trim.GAIN_INPUT_LSB * LSB, code), raises_code=False) in (0, 31)


@pytest.mark.parametrize("offset, asked", [(0.3, 6), (-0.45, 6), (0.7, 7), (-1.6, 9), (3.1, 11), (-7.5, 13)])
def test_number_of_back_end_calls(offset, asked):
    first_high, convert, _, calls = die(offset, 0.004)
    trim.gain_trim(first_high, convert, LSB)
    assert calls == {"first_high": asked, "convert": trim.GTRIM_BITS}
    first_high, convert, _, calls = die(offset, 0.004)
    trim.gain_trim(first_high, convert, LSB, votes=3)
    assert calls == {"first_high": 3 * asked, "convert": 3 * trim.GTRIM_BITS}


def test_transition_beyond_the_span_fails():
    first_high, _, _, _ = die(8.2, 0.0)
    with pytest.raises(trim.TrimError):
        trim.find_transition(first_high, LSB)


@pytest.mark.parametrize("result", [256, -1, None, 247.0, float("nan"), True, "248"])
def test_a_bad_conversion_fails_the_gain_search(result):
    with pytest.raises(trim.TrimError):
        trim.gain_search(lambda code: result)
    first_high, _, _, _ = die(0.0, 0.0)
    with pytest.raises(trim.TrimError):
        trim.gain_trim(first_high, lambda vdiff, code: result, LSB)


@pytest.mark.parametrize("answer", [None, 1, 0.0, "high", float("nan")])
def test_a_bad_first_decision_fails_the_transition(answer):
    with pytest.raises(trim.TrimError):
        trim.find_transition(lambda vdiff: answer, LSB)


def test_bad_votes_or_lsb_fail():
    first_high, convert, _, _ = die(0.0, 0.0)
    with pytest.raises(ValueError):
        trim.gain_trim(first_high, convert, LSB, votes=2)
    for lsb in (0.0, -LSB, float("nan"), None):
        with pytest.raises(ValueError):
            trim.find_transition(first_high, lsb)


def test_numpy_results_are_taken():
    first_high, convert, _, _ = die(0.1, 0.005)
    numpy_high = lambda vdiff: np.bool_(first_high(vdiff))
    numpy_convert = lambda vdiff, code: np.int64(convert(vdiff, code))
    assert trim.gain_trim(numpy_high, numpy_convert, LSB) == trim.gain_trim(first_high, convert, LSB)


# gain trim on the model

def model_die(injection_gain, offset_lsb=0.37, noise_lsb=0.0, seed=3):
    parameters = dataclasses.replace(model.load(CASES / "model_parameters.json"), injection_gain=injection_gain,
                                     offset_lsb=offset_lsb, comparator_noise_lsb=noise_lsb,
                                     sampling_noise_lsb=noise_lsb / 2)
    return model.Converter(parameters, die=seed)


@pytest.mark.parametrize("injection_gain", [-0.0125, -0.003, 0.0045, 0.011])
def test_model_gain_trim_lands_where_the_sweep_does(injection_gain):
    converter = model_die(injection_gain, noise_lsb=0.05)
    gtrim, transition = trim.on_model_gain(converter, np.random.default_rng(4), 16)
    applied = transition + trim.GAIN_INPUT_LSB * LSB
    noise = np.random.default_rng(5)
    low = [code for code in range(32) if not trim.majority(
        lambda: int(converter.convert(applied, 16, noise, code)[0]) >= trim.GAIN_CODE, trim.MODEL_VOTES)]
    assert gtrim == (max(low) if low else 0)
    assert abs(converter.gain(gtrim)) <= STEP / 2 + 3e-4


@pytest.mark.parametrize("offset_lsb", [-0.9, 0.05, 0.37, 1.2])
def test_model_transition_within_the_resolution(offset_lsb):
    converter = model_die(0.006, offset_lsb)
    _, transition = trim.on_model_gain(converter, np.random.default_rng(4), 16)
    assert abs(transition - converter.transition(128, 16)) <= trim.TRANSITION_RESOLUTION_LSB / 2 * LSB


def test_model_gain_trim_with_a_conversion_outside_the_codes_fails():
    class Broken:
        parameters = model_die(0.0).parameters

        def convert(self, vdiff, trim_code, noise, gtrim=16):
            return np.array([300 if gtrim != 16 else 128])
    with pytest.raises(trim.TrimError):
        trim.on_model_gain(Broken(), np.random.default_rng(1), 16)
