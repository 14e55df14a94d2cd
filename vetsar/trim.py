"""Production trim: TRIM[4:0] for the comparator's offset with the inputs shorted, then GTRIM[4:0]
for the gain with TRIM held.

The searches are the same for every back end. On the model a step takes a majority of 15
conversions with noise on; on transistors one conversion, since a transient run is noiseless.
"""

import math
import numbers

import numpy as np

from vetsar import model

TRIM_BITS = 5
MID_CODE = 128
FULL_CODE = model.FULL_CODE
MODEL_VOTES = 15

GTRIM_BITS = model.GTRIM_BITS
GTRIM_UNTRIMMED = model.GTRIM_UNTRIMMED

# a group switched in adds to Cs, which shrinks the DAC's steps on the top plate, so the code at a
# fixed input rises with GTRIM
GTRIM_RAISES_CODE = True

# 120 LSB above the 127/128 transition lies the 247/248 transition; the input sits half a gain
# step (0.08 LSB) short of it, so that a search that ends on the last code reading 247 leaves
# at most half a step either side
GAIN_INPUT_LSB = 119.92
GAIN_CODE = 248

# The transition is bracketed from zero outward in steps that double from 0.5 LSB, then bisected
# to 1/32 LSB, and its midpoint is taken: within 1/64 LSB, 0.013 % of gain over 120 LSB. The
# after-trim gain budget of 0.4 % holds half a gain step (0.066 %), the source's calibration
# (0.03 %) and the drift to the corner (up to 0.27 %), which leaves 0.034 %. A bracket of 1/16 LSB
# would use 0.026 % of it, so it takes one step more.
TRANSITION_STEP = 16  # 0.5 LSB, in resolutions
TRANSITION_RESOLUTION_LSB = 1 / 32
TRANSITION_SPAN = 256  # 8 LSB


class TrimError(ValueError):
    pass


def checked_code(code):
    """A back end's conversion result, which must be a whole code from 0 to 255."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral):
        raise TrimError(f"conversion returned {code!r}, not a code")
    if not 0 <= code <= FULL_CODE:
        raise TrimError(f"conversion returned {code}, outside 0 to {FULL_CODE}")
    return int(code)


def checked_answer(answer):
    """A back end's first decision, which must be True (128 or above) or False."""
    if not isinstance(answer, (bool, np.bool_)):
        raise TrimError(f"first decision returned {answer!r}, not True or False")
    return bool(answer)


def majority(ask, votes):
    """Whether most of `votes` answers of ask() are True; every vote is taken."""
    if isinstance(votes, bool) or not isinstance(votes, int) or votes < 1 or votes % 2 == 0:
        raise ValueError("votes must be an odd count")
    return 2 * sum(ask() for _ in range(votes)) > votes


def majority_high(convert, trim, votes):
    """Whether most of `votes` conversions at this trim code land at 128 or above."""
    return majority(lambda: checked_code(convert(trim)) >= MID_CODE, votes)


# offset

def search(convert, votes=1, raises_code=True):
    """TRIM code nearest the 127/128 transition, from the MSB down.

    raises_code says in which direction the trim moves the converter: True where a higher trim code
    gives a higher output code with the inputs shorted.
    """
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | (1 << bit)
        high = majority_high(convert, trial, votes)
        if high != raises_code:
            trim = trial
    return trim


def model_backend(converter, noise):
    """One conversion of a model die with the inputs shorted, its noise drawn from noise."""
    def convert(trim):
        return int(converter.convert(0.0, trim, noise)[0])
    return convert


def on_model(converter, noise, raises_code=True):
    """Production trim of a model die, a majority of MODEL_VOTES conversions a step."""
    return search(model_backend(converter, noise), votes=MODEL_VOTES, raises_code=raises_code)


# gain

def find_transition(first_high, lsb, votes=1):
    """Differential input of the 127/128 transition in volts, from first_high(vdiff), which tells
    whether the code is 128 or above.

    Inputs are whole multiples of the resolution. From zero the search steps outward by 0.5, 1, 2,
    4 and 8 LSB until the answer changes, then bisects, so it asks first_high 6 times (each a
    majority of votes) for a transition within 0.5 LSB of zero, 7 within 1 LSB, 9 within 2 LSB,
    11 within 4 LSB and 13 within 8 LSB. None within 8 LSB is an error.
    """
    if not (isinstance(lsb, numbers.Real) and math.isfinite(lsb) and lsb > 0):
        raise ValueError(f"lsb must be a positive number of volts, not {lsb!r}")
    resolution = TRANSITION_RESOLUTION_LSB * lsb

    def high(steps):
        return majority(lambda: checked_answer(first_high(steps * resolution)), votes)

    above = high(0)
    low, top = (None, 0) if above else (0, None)
    distance = TRANSITION_STEP
    while low is None or top is None:
        if distance > TRANSITION_SPAN:
            raise TrimError(f"no 127/128 transition within {TRANSITION_SPAN * TRANSITION_RESOLUTION_LSB:g} LSB of zero")
        probe = -distance if above else distance
        if high(probe):
            top = probe
        else:
            low = probe
        distance *= 2
    while top - low > 1:
        middle = (low + top) // 2
        if high(middle):
            top = middle
        else:
            low = middle
    return (low + top) / 2 * resolution


def gain_search(convert, votes=1, raises_code=GTRIM_RAISES_CODE):
    """GTRIM code whose conversion of the applied input reads 247 next to one that reads 248, from
    convert(gtrim), which returns the code at that input. It takes GTRIM_BITS conversions (each a
    majority of votes).

    raises_code says whether a higher GTRIM code gives a higher code. The search starts at the end
    of the range that reads lowest and flips one bit a step towards the other end, MSB first,
    keeping it flipped while the code still reads 247 or below. A die that reads 247 over the whole
    range ends at the high-reading end, and one that reads 248 over it at the low-reading end.
    """
    gtrim = 0 if raises_code else 2 ** GTRIM_BITS - 1
    for bit in reversed(range(GTRIM_BITS)):
        trial = gtrim ^ (1 << bit)
        if not majority(lambda: checked_code(convert(trial)) >= GAIN_CODE, votes):
            gtrim = trial
    return gtrim


def gain_trim(first_high, convert, lsb, votes=1):
    """(GTRIM code, transition input in volts) of the gain trim with TRIM held.

    The 127/128 transition is found with the gain source, so that both the offset TRIM leaves and
    the source's own cancel; GTRIM is then searched at that input plus GAIN_INPUT_LSB, with
    convert(vdiff, gtrim) returning the code.
    """
    transition = find_transition(first_high, lsb, votes)
    applied = transition + GAIN_INPUT_LSB * lsb
    return gain_search(lambda gtrim: convert(applied, gtrim), votes), transition


def on_model_gain(converter, noise, trim):
    """Gain trim of a model die at its trim point with TRIM held, a majority of MODEL_VOTES
    conversions a step; the transition is found at GTRIM_UNTRIMMED."""
    def first_high(vdiff):
        return bool(converter.convert(vdiff, trim, noise, GTRIM_UNTRIMMED)[0] >= MID_CODE)

    def convert(vdiff, gtrim):
        return int(converter.convert(vdiff, trim, noise, gtrim)[0])

    return gain_trim(first_high, convert, converter.parameters.lsb, MODEL_VOTES)
