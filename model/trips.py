"""Trip points of the sense chain."""

import math

import numpy as np

from . import leakage

CODES = range(32)
FIXED_UNITS = 2
TRIM_C = 150.0

# Temperatures over which a trip is sought
SEARCH_RANGE_C = (60.0, 260.0)

# Smooth block quantities are quadratics in x = (T - 150) / 50
SCALE_C = 50.0


class TripError(Exception):
    pass


def fit_smooth(temperatures_c, values, logarithmic=False):
    """Quadratic in (T - 150) / 50, of the value or of its logarithm, with its worst relative residual."""
    x = (np.asarray(temperatures_c, dtype=float) - TRIM_C) / SCALE_C
    y = np.asarray(values, dtype=float)
    if x.size < 4 or x.shape != y.shape or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise TripError("a block quantity needs four finite, positive values or more")
    target = np.log(y) if logarithmic else y
    coefficients = np.polyfit(x, target, 2)
    fitted = np.polyval(coefficients, x)
    relative = fitted - target if logarithmic else fitted / target - 1
    return {"coefficients": [float(value) for value in coefficients], "logarithmic": logarithmic,
            "residual_pct": float(100 * np.max(np.abs(relative)))}


def smooth(fit, temperature_c):
    x = (np.asarray(temperature_c, dtype=float) - TRIM_C) / SCALE_C
    value = np.polyval(fit["coefficients"], x)
    return np.exp(value) if fit["logarithmic"] else value


class Die:
    """One die: a corner's fitted blocks and its own factors on each."""

    def __init__(self, params, leakage_factor=1.0, gain_factor=1.0, load_factor=1.0,
                 rise_factor=1.0, fall_factor=1.0):
        self.params = params
        self.leakage_factor = leakage_factor
        self.gain_factor = gain_factor
        self.load_factor = load_factor
        self.rise_factor = rise_factor
        self.fall_factor = fall_factor

    def unit_current(self, temperature_c):
        return self.leakage_factor * leakage.unit_current(temperature_c, self.params["leakage"])

    def gain(self, temperature_c):
        return self.gain_factor * smooth(self.params["gain"], temperature_c)

    def load(self, temperature_c):
        return self.load_factor * smooth(self.params["load"], temperature_c)

    def threshold(self, temperature_c, rising=True):
        if rising:
            return self.rise_factor * smooth(self.params["vth_rise"], temperature_c)
        return self.fall_factor * smooth(self.params["vth_fall"], temperature_c)

    def out(self, code, temperature_c):
        """Voltage of the Schmitt input, (2 + code) I_u G R_L."""
        units = FIXED_UNITS + code
        return units * self.unit_current(temperature_c) * self.gain(temperature_c) * self.load(temperature_c)

    def trip(self, code, rising=True):
        """Temperature at which out meets VTH+ (rising) or VTH- (release)."""
        def margin(temperature_c):
            return math.log(self.out(code, temperature_c)) - math.log(self.threshold(temperature_c, rising))

        return solve(margin, *SEARCH_RANGE_C)

    def trips(self, rising=True):
        return [self.trip(code, rising) for code in CODES]


def solve(function, low, high, tolerance=1e-6):
    """Root of an increasing function by bisection."""
    at_low, at_high = function(low), function(high)
    if not (at_low < 0 < at_high):
        raise TripError(f"no trip between {low:g} and {high:g} degC")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


def largest_code_above(trips, target_c=TRIM_C):
    """Largest code whose rising trip lies above the target, or None."""
    found = None
    for code, trip in enumerate(trips):
        if trip > target_c and (found is None or code > found):
            found = code
    return found


def search(trips, target_c=TRIM_C):
    """Code that the successive-approximation search keeps, or None.

    Each trial sets the next bit, from bit 4 down, and keeps it when the flag
    stays low at the target, which is when that code's rising trip lies above
    it. Where trips fall with the code, this is largest_code_above. A code of 0
    whose trip lies below the target is kept as well, as the logic keeps it,
    and is returned as None.
    """
    if len(trips) != len(CODES):
        raise TripError(f"the search needs {len(CODES)} trips, got {len(trips)}")
    kept = 0
    for bit in (16, 8, 4, 2, 1):
        if trips[kept | bit] > target_c:
            kept |= bit
    return kept if trips[kept] > target_c else None
