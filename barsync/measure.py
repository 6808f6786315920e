# ==============================================================================
# measure.py   figures of the CDR benches from recorded edges
# ==============================================================================

import bisect
import math

from barsync import waves

TRIM_BITS = 6
TRIM_TOP = (1 << TRIM_BITS) - 1


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- clock
def mean_period(rises, start, stop, least=4):
    """Mean period of the rising edges that fall inside start..stop."""
    inside = [t for t in rises if start <= t <= stop]
    if len(inside) < least + 1:
        raise MeasureError(f"{len(inside)} clock edges between {start:g} and {stop:g} s")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def period_error_pct(period, bit_time):
    if period <= 0 or bit_time <= 0:
        raise MeasureError("period and bit time must be positive")
    return abs(period - bit_time) / bit_time * 100


# ---------------------------------------------------------------- trim
def trim_code(levels, vdd):
    """Code from the trim pin voltages, LSB first."""
    if len(levels) != TRIM_BITS:
        raise MeasureError(f"{len(levels)} trim levels, expected {TRIM_BITS}")
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vdd:
            code |= 1 << bit
        elif level >= 0.2 * vdd:
            raise MeasureError(f"trim{bit} at {level:.3f} V is no logic level")
    return code


def code_margin(code):
    if not 0 <= code <= TRIM_TOP:
        raise MeasureError(f"code {code} out of range")
    return min(code, TRIM_TOP - code)


def code_for_period(bottom, top, base, target):
    """k and the code for the target period, from the periods at code 0 and the top code.

    The period follows (base + code)^-k. The code is not clipped to the
    range, so a part that would need a code past either end shows by how far.
    """
    if base <= 0 or target <= 0:
        raise MeasureError("base and target period must be positive")
    if not 0 < top < bottom:
        raise MeasureError(f"period {bottom:g} s at code 0 and {top:g} s at code {TRIM_TOP}: the trim does not shorten it")
    k = math.log(bottom / top) / math.log((base + TRIM_TOP) / base)
    return k, base * (bottom / target) ** (1 / k) - base


# ---------------------------------------------------------------- data
def bit_errors(bits, start, bit_time, delay, rises, samples):
    """Sent bits not received exactly once and correctly.

    Bit i is due in the delayed data from start + delay + i * bit_time for one
    bit time. samples[k] is the value the receiver took at rises[k].
    """
    if len(rises) != len(samples):
        raise MeasureError("every clock edge needs its sample")
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise MeasureError("clock edges are not in order")
    errors = []
    for index, bit in enumerate(bits):
        low = start + delay + index * bit_time
        first = bisect.bisect_left(rises, low)
        last = bisect.bisect_left(rises, low + bit_time)
        taken = samples[first:last]
        if len(taken) != 1 or taken[0] != bit:
            errors.append(index)
    return errors


# ---------------------------------------------------------------- first edge
def first_edge_errors_pct(releases, falls, rises, bit_time):
    """|t - Tb/2| / Tb of the first clock edge after each gate release.

    A release with no clock edge before the next gate fall counts as 100 %.
    """
    errors = []
    for release in releases:
        edge = bisect.bisect_right(rises, release)
        following = [t for t in falls if t > release]
        limit = following[0] if following else float("inf")
        if edge == len(rises) or rises[edge] >= limit:
            errors.append(100.0)
            continue
        errors.append(abs(rises[edge] - release - bit_time / 2) / bit_time * 100)
    return errors


def worst(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"no {what} to judge")
    return max(values)


# ---------------------------------------------------------------- flip-flop
def wrong_samples(expected, taken):
    """Clock edges whose output level differs from the input level at the edge."""
    if len(expected) != len(taken):
        raise MeasureError("every clock edge needs its sample")
    if not expected:
        raise MeasureError("no clock edges to judge")
    return sum(1 for want, got in zip(expected, taken) if want != got)


def stray_changes(rises, changes, window, lead=0.0):
    """Output changes that no rising clock edge accounts for.

    An edge accounts for one change from lead before it to window after it.
    A second change in the same span is stray, so a glitch that settles back
    before the sample is still counted.
    """
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise MeasureError("clock edges are not in order")
    if any(later < earlier for earlier, later in zip(changes, changes[1:])):
        raise MeasureError("output changes are not in order")
    if window < 0 or lead < 0:
        raise MeasureError("the window must not be negative")
    used = set()
    stray = 0
    for change in changes:
        edge = bisect.bisect_right(rises, change + lead) - 1
        if edge >= 0 and change <= rises[edge] + window and edge not in used:
            used.add(edge)
        else:
            stray += 1
    return stray


# ---------------------------------------------------------------- edges
def transition_times(time, values, vdd, low=0.1, high=0.9):
    """low-to-high share transition time of every edge that crosses vdd/2.

    A rising edge runs from its last crossing of low * vdd before the mid
    crossing to its first crossing of high * vdd after it, a falling edge the
    other way round. An edge that never reaches its end level is an error, so
    a runt pulse cannot pass as a fast edge.
    """
    found = []
    for rising in (True, False):
        start = waves.crossings(time, values, (low if rising else high) * vdd, rising)
        end = waves.crossings(time, values, (high if rising else low) * vdd, rising)
        for middle in waves.crossings(time, values, vdd / 2, rising):
            before = bisect.bisect_right(start, middle) - 1
            after = bisect.bisect_left(end, middle)
            if before < 0 or after == len(end):
                raise MeasureError(f"the edge at {middle:g} s does not run from rail to rail")
            found.append(end[after] - start[before])
    if not found:
        raise MeasureError("no edges to judge")
    return found
