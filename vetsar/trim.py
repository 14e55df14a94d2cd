"""Production offset trim: binary search of TRIM[4:0] for the 127 to 128 transition, inputs shorted.

The search is the same for every back end. A back end converts once with the inputs shorted at a
given trim code and returns the output code. On the model a step takes a majority of 15
conversions with noise on; on transistors one conversion, since a transient run is noiseless.
"""

TRIM_BITS = 5
MID_CODE = 128


def majority_high(convert, trim, votes):
    """Whether most of `votes` conversions at this trim code land at 128 or above."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError("votes must be an odd count")
    high = 0
    for _ in range(votes):
        code = convert(trim)
        if not 0 <= code <= 255:
            raise ValueError(f"conversion returned {code}, outside 0 to 255")
        high += code >= MID_CODE
    return 2 * high > votes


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


MODEL_VOTES = 15


def model_backend(converter, noise):
    """One conversion of a model die with the inputs shorted, its noise drawn from noise."""
    def convert(trim):
        return int(converter.convert(0.0, trim, noise)[0])
    return convert


def on_model(converter, noise, raises_code=True):
    """Production trim of a model die, a majority of MODEL_VOTES conversions a step."""
    return search(model_backend(converter, noise), votes=MODEL_VOTES, raises_code=raises_code)
