import pytest

from vetsar import trim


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
