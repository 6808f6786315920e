# ==============================================================================
# period.py   ring period against trim code, supply and temperature
# ==============================================================================

import math
from dataclasses import dataclass

from model import ModelError

BASE_UNITS = 50
MID_CODE   = 32


@dataclass(frozen=True)
class PeriodModel:
    """T = T32 ((B + 32) / (B + code))^k (1 + a_v (V - V0)) (1 + a_t (temp - T0))."""
    t32: float
    k: float
    supply_coeff: float
    temp_coeff: float
    vdd0: float
    temp0: float

    def period(self, code, vdd=None, temp=None):
        vdd = self.vdd0 if vdd is None else vdd
        temp = self.temp0 if temp is None else temp
        current = (BASE_UNITS + MID_CODE) / (BASE_UNITS + code)
        return (self.t32 * current ** self.k
                * (1 + self.supply_coeff * (vdd - self.vdd0))
                * (1 + self.temp_coeff * (temp - self.temp0)))


def _checked(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{what} is no positive period: {value!r}")
    return float(value)


# ---------------------------------------------------------------- code sweep
def fit_code_sweep(periods):
    """T32 and k from periods by code at the nominal supply and temperature.

    A least-squares line through log T against log((B + 32) / (B + code)).
    """
    codes = sorted(periods)
    if len(codes) < 2:
        raise ModelError(f"{len(codes)} codes in the sweep, at least 2 needed")
    for code in codes:
        if not 0 <= code <= 63:
            raise ModelError(f"code {code} out of range")
    x = [math.log((BASE_UNITS + MID_CODE) / (BASE_UNITS + code)) for code in codes]
    y = [math.log(_checked(periods[code], f"period at code {code}")) for code in codes]
    x_mean = sum(x) / len(x)
    y_mean = sum(y) / len(y)
    spread = sum((xi - x_mean) ** 2 for xi in x)
    slope = sum((xi - x_mean) * (yi - y_mean) for xi, yi in zip(x, y)) / spread
    return math.exp(y_mean - slope * x_mean), slope


# ---------------------------------------------------------------- coefficients
def linear_coefficient(low, high, offset_low, offset_high):
    """a of T = T0 (1 + a d) from two periods at offsets d from nominal.

    Only the ratio of the two periods is used, so the level T0 stays with the
    code sweep.
    """
    low = _checked(low, "low period")
    high = _checked(high, "high period")
    if offset_high == offset_low:
        raise ModelError("the two runs must differ in condition")
    ratio = high / low
    return (ratio - 1) / (offset_high - ratio * offset_low)


def fit(sweep, supply_runs, temp_runs, vdd0, temp0):
    """The model from a code sweep and two pairs of runs at code 32.

    supply_runs and temp_runs map a supply or a temperature to its period.
    """
    t32, k = fit_code_sweep(sweep)
    coefficients = []
    for runs, nominal, what in ((supply_runs, vdd0, "supply"), (temp_runs, temp0, "temperature")):
        if len(runs) != 2:
            raise ModelError(f"{len(runs)} {what} runs, 2 needed")
        (x_low, t_low), (x_high, t_high) = sorted(runs.items())
        coefficients.append(linear_coefficient(t_low, t_high, x_low - nominal, x_high - nominal))
    return PeriodModel(t32, k, coefficients[0], coefficients[1], vdd0, temp0)


def match_pct(model_period, transistor_period):
    model_period = _checked(model_period, "model period")
    transistor_period = _checked(transistor_period, "transistor period")
    return abs(model_period - transistor_period) / transistor_period * 100
