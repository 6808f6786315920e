# ==============================================================================
# jitter.py   period jitter estimate from stage noise
# ==============================================================================

import math
import re

from model import ModelError

TRANSITIONS = 6
STAGE_DEVICES = ("xmps", "xmpi", "xmni", "xmns")

TOTAL_LINE = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$")


def integrated_rms(frequency, density):
    """rms of a noise density in V/sqrt(Hz), trapezoidal in frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ModelError("a noise spectrum needs two or more points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ModelError("noise frequencies are not rising")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        if not (math.isfinite(d0) and math.isfinite(d1)) or d0 < 0 or d1 < 0:
            raise ModelError("noise density is not finite and positive")
        power += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return math.sqrt(power)


def device_totals(log_text, stage="xstage"):
    """Integrated output noise of the drain current of each stage device."""
    totals = {}
    for line in log_text.splitlines():
        found = TOTAL_LINE.match(line)
        if not found:
            continue
        name, value = found.groups()
        parts = name.split(".")
        if len(parts) < 4 or parts[1] != stage or not parts[3].endswith("_idid"):
            continue
        try:
            totals[parts[2]] = float(value)
        except ValueError:
            raise ModelError(f"unreadable noise total: {line.strip()}") from None
    return totals


def check_stage_noise(totals):
    """Every starving and input device must make finite, nonzero noise.

    A starving device drawn as a series stack reports each finger under its
    name and position (xmns1 to xmns6), and every finger must report.
    """
    for device in STAGE_DEVICES:
        fingers = [name for name in totals if re.fullmatch(re.escape(device) + r"\d*", name)]
        if not fingers:
            raise ModelError(f"no noise reported for {device} of the stage")
        for name in fingers:
            value = totals[name]
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} of the stage makes no noise ({value!r})")


def period_jitter(noise_rms, slews):
    """rms period jitter from one stage's output noise and the slews of a period.

    Each transition moves by noise / slew at the threshold, and the
    transitions of one period add in power, so for equal slews this is
    noise / slew * sqrt(transitions per period).
    """
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise ModelError(f"stage noise must be positive, not {noise_rms!r}")
    if len(slews) != TRANSITIONS:
        raise ModelError(f"{len(slews)} slews, one for each of {TRANSITIONS} transitions needed")
    if any(not (math.isfinite(slew) and slew > 0) for slew in slews):
        raise ModelError("slews must be positive")
    return noise_rms * math.sqrt(sum(1 / slew ** 2 for slew in slews))
