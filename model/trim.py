# ==============================================================================
# trim.py   trim search as the calibration logic runs it
# ==============================================================================

import math

from model import ModelError

REFERENCE_HZ = 4e6
PERIODS      = 8
THRESHOLD    = 317
COUNT_WIDTH  = 10
TRIM_BITS    = 6
TOP_CODE     = (1 << TRIM_BITS) - 1


def window_count(period, phase=0.5):
    """Reference cycles over PERIODS ring periods, as the counter holds them.

    phase is where the first ring edge falls in its reference cycle. The
    logic's synchroniser makes it random; 0.5 rounds the count.
    """
    if not (math.isfinite(period) and period > 0):
        raise ModelError(f"no ring period to count: {period!r}")
    if not 0 <= phase < 1:
        raise ModelError(f"phase {phase} outside 0..1")
    full = (1 << COUNT_WIDTH) - 1
    return min(math.floor(PERIODS * period * REFERENCE_HZ + phase), full)


def too_slow(count):
    return count >= (1 << COUNT_WIDTH) - 1 or count > THRESHOLD


def search(period_of, phase=0.5):
    """SAR from code 32, bit 5 first: a count above the threshold keeps the bit.

    period_of(code) gives the ring period at a trial code. Returns the code
    and the trials as (code, period, count) in order.
    """
    code = 0
    trials = []
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        period = period_of(trial)
        count = window_count(period, phase)
        trials.append((trial, period, count))
        if too_slow(count):
            code = trial
    return code, trials


def exhaustive(period_of, phase=0.5):
    """The largest code whose count reads too slow, else 0."""
    slow = [code for code in range(TOP_CODE + 1) if too_slow(window_count(period_of(code), phase))]
    return max(slow) if slow else 0
