# ============================================================
# search.py -- successive-approximation trim search
# ============================================================

import math

from .measure import MeasurementError


def sar_trim(offset_of, bits=5, slope=+1):
    """Trim code by successive approximation from the MSB, then a neighbour
    check. offset_of(code) returns the offset in mV at that code; slope is
    +1 where a higher code raises the offset, -1 where it lowers it.
    Returns (code, offset at code, {code: offset} of every trial)."""
    if slope not in (+1, -1):
        raise ValueError("slope is +1 or -1")
    trials = {}

    def measure(code):
        if code not in trials:
            value = offset_of(code)
            if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"the trial at code {code} gave no offset ({value!r})")
            trials[code] = float(value)
        return trials[code]

    # binary search
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if slope * measure(trial) <= 0:
            code = trial

    # neighbour check
    # The search leaves the offset at code on the low side, so the code above
    # can lie nearer zero.
    best = code
    if code + 1 < 1 << bits and abs(measure(code + 1)) < abs(measure(code)):
        best = code + 1
    return best, measure(best), dict(trials)
