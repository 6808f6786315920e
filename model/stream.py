# ==============================================================================
# stream.py   bit-level model of reception with a gated ring
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model import ModelError

BIT_TIME = 10e-6


@dataclass(frozen=True)
class Receiver:
    """Timing of the gated ring in reception, all in seconds.

    offset_* is the first-edge offset epsilon as a fraction of Tb, signed, so
    a positive value is a late first edge. delay_* is tau_d after a rising or
    falling din edge. jitter is the rms change of one ring period.
    """
    period: float
    delay_rise: float
    delay_fall: float
    offset_rise: float
    offset_fall: float
    jitter: float = 0.0
    bit_time: float = BIT_TIME

    def __post_init__(self):
        for name in ("period", "bit_time"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, not {value!r}")
        for name in ("delay_rise", "delay_fall", "offset_rise", "offset_fall", "jitter"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")
        if min(self.delay_rise, self.delay_fall, self.jitter) < 0:
            raise ModelError("delays and jitter must not be negative")
        if max(self.delay_rise, self.delay_fall) >= self.bit_time / 2:
            raise ModelError("the data delay must stay below half a bit")


# ---------------------------------------------------------------- stimulus
def run_stream(bits, longest, seed):
    """Seeded pseudo-random bits whose runs of equal bits reach exactly longest."""
    if bits < 1 or longest < 1:
        raise ModelError("the stream needs bits and runs")
    rng = np.random.default_rng(seed)
    lengths = []
    total = 0
    while total < bits:
        length = int(rng.integers(1, longest + 1))
        length = min(length, bits - total)
        lengths.append(length)
        total += length
    first = int(rng.integers(0, 2))
    stream = []
    for index, length in enumerate(lengths):
        stream += [first ^ (index & 1)] * length
    return stream


def runs_of(bits):
    """(start, length, value) of every run of equal bits."""
    if not len(bits):
        raise ModelError("no bits")
    if set(bits) - {0, 1}:
        raise ModelError("bits must be 0 or 1")
    runs = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            runs.append((start, index - start, bits[start]))
            start = index
    return runs


# ---------------------------------------------------------------- one run
def run_errors(receiver, length, rising, rng=None):
    """Bits of one run of equal bits not received exactly once.

    The run starts with a din edge at time 0 and ends with the next one at
    length * Tb, where the ring is cleared. The gate releases the ring when
    ddin follows, tau_d later, and the first rising clk edge comes Tck/2 plus
    epsilon after that. Bit i lies in ddin from tau_d + i Tb for one bit; the
    last bit lasts until ddin follows the closing edge, which the opposite
    delay sets.
    """
    tb = receiver.bit_time
    delay = receiver.delay_rise if rising else receiver.delay_fall
    closing = receiver.delay_fall if rising else receiver.delay_rise
    offset = receiver.offset_rise if rising else receiver.offset_fall
    clear = length * tb

    first = delay + receiver.period / 2 + offset * tb
    count = int(max(0.0, (clear - first) / receiver.period)) + 3
    steps = np.full(count, receiver.period)
    steps[0] = first
    if receiver.jitter > 0:
        if rng is None:
            raise ModelError("jitter needs a seeded generator")
        noise = rng.standard_normal(count) * receiver.jitter
        noise[0] *= math.sqrt(0.5)
        steps = steps + noise
    edges = np.cumsum(steps)
    edges = edges[(edges < clear) & (edges > delay)]

    ends = delay + tb * np.arange(1, length + 1)
    ends[-1] = clear + closing
    windows = np.searchsorted(ends, edges, side="right")
    taken = np.bincount(windows, minlength=length)[:length]
    return int(np.count_nonzero(taken != 1))


# ---------------------------------------------------------------- stream
def stream_errors(receiver, bits, seed):
    """Bit errors over a whole stream, each din edge clearing the ring.

    The stream starts with a din edge into its first bit and ends with one
    after its last bit.
    """
    rng = np.random.default_rng(seed)
    errors = 0
    for _, length, value in runs_of(bits):
        errors += run_errors(receiver, length, bool(value), rng)
    return errors


def longest_run(receiver, seed, limit=2000, repeats=4):
    """Longest run length up to which every run is received without error.

    Each length is tried after a rising and a falling edge, repeats times
    each with jitter. Returns limit if no length up to it fails.
    """
    rng = np.random.default_rng(seed)
    for length in range(1, limit + 1):
        for rising in (True, False):
            for _ in range(repeats if receiver.jitter > 0 else 1):
                if run_errors(receiver, length, rising, rng):
                    return length - 1
    return limit


# ---------------------------------------------------------------- prediction
def predicted_longest_run(alpha, epsilon):
    """(0.5 - eps) / alpha for a fast ring, 0.5 + (1/3 - eps) / alpha for a slow one.

    alpha is (Tck - Tb) / Tb, so a negative alpha is a fast ring. epsilon is
    the first-edge offset as a fraction of Tb, taken as a magnitude.
    """
    if not (math.isfinite(alpha) and math.isfinite(epsilon)):
        raise ModelError("alpha and epsilon must be finite")
    if alpha == 0:
        raise ModelError("no run limit without a period error")
    epsilon = abs(epsilon)
    if alpha < 0:
        return (0.5 - epsilon) / -alpha
    return 0.5 + (1 / 3 - epsilon) / alpha
