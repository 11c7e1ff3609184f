"""The production tester's trim: successive approximation on the ring frequency."""

from .response import MeasurementError

CODES = 16


def successive_approximation(ring, constant, codes=CODES):
    """The codes tried in order, the highest code still at or above the constant, and the code kept.

    ring(code) gives the ring frequency at a code. Each test from the top bit down keeps its bit
    when the ring is at or above the constant, which finds the highest such code as long as the
    ring falls with the code. The code one above it is then tested too, and the tester keeps
    whichever of the two lies nearer the constant, the lower code on a tie. Code 15 at or above
    the constant is kept as it is.
    """
    if codes < 2 or codes & (codes - 1):
        raise MeasurementError(f"{codes} codes is not a power of two")
    if not constant > 0:
        raise MeasurementError(f"constant {constant!r} is not a positive frequency")
    seen = {}

    def test(code):
        if code not in seen:
            frequency = ring(code)
            if not frequency > 0:
                raise MeasurementError(f"code {code} gives ring frequency {frequency!r}")
            seen[code] = frequency
        return seen[code]

    code = 0
    bit = codes // 2
    while bit:
        if test(code | bit) >= constant:
            code |= bit
        bit //= 2
    last = code
    if last == codes - 1:
        return list(seen), last, last
    below = code + 1
    kept = min((last, below), key=lambda each: (abs(test(each) - constant), each))
    return list(seen), last, kept
