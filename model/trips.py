"""Trip points of the sense chain."""

import numpy as np

from . import leakage

CODES = range(32)
FIXED_UNITS = 2
TRIM_C = 150.0
NOMINAL_GAIN = 32

# Switch terminals on s: the s side of every group's switch to s, and the
# group side of both switches of every group steered to s. Whatever the
# code, five of them belong to switches that are off, whose own leakage
# (I_off) comes on top.
SWITCHES_FIXED = 5
SWITCHES_PER_GROUP = 2

# Largest share of the largest DAC current that the unit and switch currents
# may leave unexplained
DAC_TOLERANCE = 0.005

# Temperatures over which a trip is sought
SEARCH_RANGE_C = (60.0, 260.0)

# Smooth block quantities are quadratics in x = (T - 150) / 50 with a linear
# term in y = (vdd - 3.3) / 0.3
SCALE_C = 50.0


class TripError(Exception):
    pass


def groups_on_s(code):
    code = np.asarray(code, dtype=int)
    return sum((code >> bit) & 1 for bit in range(5))


def switches_on_s(code):
    return SWITCHES_FIXED + SWITCHES_PER_GROUP * groups_on_s(code)


def fit_dac(codes, currents_a):
    """I_u, I_sw and I_off from DAC currents at several codes, I_s = (2 + n) I_u - (5 + 2 g(n)) I_sw - I_off."""
    currents = np.asarray(currents_a, dtype=float)
    if len(codes) != currents.size or currents.size < 5 or not np.all(np.isfinite(currents)):
        raise TripError("the DAC fit needs five finite currents or more, one for each code")
    basis = np.array([[FIXED_UNITS + code, -switches_on_s(code), -1] for code in codes], dtype=float)
    coefficients, *_ = np.linalg.lstsq(basis, currents, rcond=None)
    worst = float(np.max(np.abs(basis @ coefficients - currents)) / np.max(np.abs(currents)))
    unit, switch, off = (float(value) for value in coefficients)
    if not unit > 0:
        raise TripError(f"the units carry no forward current ({unit:.3g} A)")
    if worst > DAC_TOLERANCE:
        raise TripError(f"the units and switches leave {100 * worst:.2f} % of the DAC current unexplained")
    return {"unit_a": unit, "switch_a": switch, "off_a": off, "dac_residual_pct": 100 * worst}


def _basis(temperatures_c, supplies_v):
    x = (np.asarray(temperatures_c, dtype=float) - TRIM_C) / SCALE_C
    y = leakage.supply_offset(supplies_v)
    return np.column_stack([x ** 2, x, np.ones_like(x), y])


def _check_runs(temperatures_c, supplies_v, values, name, signed=False):
    shape = np.shape(temperatures_c)
    if len(temperatures_c) < 5 or np.shape(supplies_v) != shape or np.shape(values) != shape:
        raise TripError(f"{name} needs five block runs or more, each with a temperature and a supply")
    if np.unique(np.asarray(supplies_v, dtype=float)).size < 2:
        raise TripError(f"{name} needs block runs at two supplies or more")
    if not np.all(np.isfinite(values)) or not (signed or np.all(np.asarray(values) > 0)):
        raise TripError(f"{name} needs finite, positive values")


def fit_smooth(temperatures_c, supplies_v, values, logarithmic=False, signed=False, name="a block quantity"):
    """Quadratic in x with a linear term in y, of the value or of its logarithm, with its worst residual.

    The residual is relative to each value, or to the largest value where the
    values may take either sign.
    """
    _check_runs(temperatures_c, supplies_v, values, name, signed and not logarithmic)
    basis = _basis(temperatures_c, supplies_v)
    y = np.asarray(values, dtype=float)
    target = np.log(y) if logarithmic else y
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    fitted = basis @ coefficients
    if logarithmic:
        relative = fitted - target
    elif signed:
        relative = (fitted - target) / np.max(np.abs(target))
    else:
        relative = fitted / target - 1
    return {"coefficients": [float(value) for value in coefficients[:3]], "supply": float(coefficients[3]),
            "logarithmic": logarithmic, "residual_pct": float(100 * np.max(np.abs(relative)))}


def smooth(fit, temperature_c, supply_v=leakage.SUPPLY_REFERENCE_V):
    x = (np.asarray(temperature_c, dtype=float) - TRIM_C) / SCALE_C
    value = np.polyval(fit["coefficients"], x) + fit["supply"] * leakage.supply_offset(supply_v)
    return np.exp(value) if fit["logarithmic"] else value


def fit_gain(temperatures_c, supplies_v, sense_a, output_a, unit_a):
    """G(T, vdd) and K(vdd) from I_out = G I_s + K I_u at the trip current, least squares on relative error."""
    _check_runs(temperatures_c, supplies_v, output_a, "the gain fit")
    sense = np.asarray(sense_a, dtype=float)
    output = np.asarray(output_a, dtype=float)
    unit = np.asarray(unit_a, dtype=float)
    if sense.shape != output.shape or unit.shape != output.shape or np.any(sense <= 0) or np.any(unit <= 0):
        raise TripError("the gain fit needs a positive sense and unit current for every output current")
    offsets = leakage.supply_offset(supplies_v)
    basis = np.column_stack([_basis(temperatures_c, supplies_v) * sense[:, None], unit, offsets * unit])
    coefficients, *_ = np.linalg.lstsq(basis / output[:, None], np.ones_like(output), rcond=None)
    relative = basis @ coefficients / output - 1
    gain = {"coefficients": [float(value) for value in coefficients[:3]], "supply": float(coefficients[3]),
            "logarithmic": False, "residual_pct": float(100 * np.max(np.abs(relative)))}
    return gain, {"constant": float(coefficients[4]), "supply": float(coefficients[5])}


class Die:
    """One die: a corner's fitted blocks and its own factors on each, at one supply unless told."""

    def __init__(self, params, leakage_factor=1.0, gain_factor=1.0, load_factor=1.0,
                 rise_factor=1.0, fall_factor=1.0, supply_v=None):
        self.params = params
        self.leakage_factor = leakage_factor
        self.gain_factor = gain_factor
        self.load_factor = load_factor
        self.rise_factor = rise_factor
        self.fall_factor = fall_factor
        self.supply_v = params["vdd_v"] if supply_v is None else supply_v

    def supply_of(self, supply_v):
        return self.supply_v if supply_v is None else supply_v

    def unit_current(self, temperature_c, supply_v=None):
        return self.leakage_factor * leakage.unit_current(temperature_c, self.params["leakage"],
                                                          self.supply_of(supply_v))

    def switch_current(self, temperature_c, supply_v=None):
        return self.leakage_factor * smooth(self.params["switch"], temperature_c, self.supply_of(supply_v))

    def off_current(self, temperature_c, supply_v=None):
        return self.leakage_factor * smooth(self.params["switch_off"], temperature_c, self.supply_of(supply_v))

    def sense_current(self, code, temperature_c, supply_v=None):
        """I_s = (2 + n) I_u - (5 + 2 g(n)) I_sw - I_off."""
        return ((FIXED_UNITS + code) * self.unit_current(temperature_c, supply_v)
                - switches_on_s(code) * self.switch_current(temperature_c, supply_v)
                - self.off_current(temperature_c, supply_v))

    def gain(self, temperature_c, supply_v=None):
        return self.gain_factor * smooth(self.params["gain"], temperature_c, self.supply_of(supply_v))

    def junctions(self, supply_v=None):
        fit = self.params["junctions"]
        return self.gain_factor * (fit["constant"] + fit["supply"] * leakage.supply_offset(self.supply_of(supply_v)))

    def output_current(self, code, temperature_c, supply_v=None):
        """I_out = G I_s + K I_u."""
        return (self.gain(temperature_c, supply_v) * self.sense_current(code, temperature_c, supply_v)
                + self.junctions(supply_v) * self.unit_current(temperature_c, supply_v))

    def load(self, temperature_c, supply_v=None):
        return self.load_factor * smooth(self.params["load"], temperature_c, self.supply_of(supply_v))

    def threshold(self, temperature_c, rising=True, supply_v=None):
        if rising:
            return self.rise_factor * smooth(self.params["vth_rise"], temperature_c, self.supply_of(supply_v))
        return self.fall_factor * smooth(self.params["vth_fall"], temperature_c, self.supply_of(supply_v))

    def out(self, code, temperature_c, supply_v=None):
        """Voltage of the Schmitt input, I_out R_L."""
        return self.output_current(code, temperature_c, supply_v) * self.load(temperature_c, supply_v)

    def trip(self, code, rising=True, supply_v=None):
        """Temperature at which out meets VTH+ (rising) or VTH- (release)."""
        return solve(lambda temperature_c: float(margin(self, code, temperature_c, rising, supply_v)),
                     *SEARCH_RANGE_C)

    def trips(self, rising=True, supply_v=None):
        return [self.trip(code, rising, supply_v) for code in CODES]


def margin(die, code, temperature_c, rising=True, supply_v=None):
    """ln(out / VTH), which rises through zero at the trip, and -inf where out is not positive."""
    out = np.asarray(die.out(code, temperature_c, supply_v), dtype=float)
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(out > 0, np.log(np.where(out > 0, out, 1.0)), -np.inf) - np.log(
            die.threshold(temperature_c, rising, supply_v))


def solve_all(die, rising=True, supply_v=None, codes=None, iterations=40):
    """Trips of a die whose factors, supply and codes may be arrays, by bisection on every element at once.

    Factors and supply of shape (dies, 1) give a table of shape (dies, 32),
    or of the shape of codes where given.
    """
    codes = np.arange(len(CODES)) if codes is None else np.asarray(codes, dtype=int)
    factors = (die.leakage_factor, die.gain_factor, die.load_factor, die.rise_factor, die.fall_factor)
    shape = np.broadcast(codes, *map(np.asarray, factors), np.asarray(die.supply_of(supply_v))).shape
    low = np.full(shape, SEARCH_RANGE_C[0])
    high = np.full(shape, SEARCH_RANGE_C[1])
    starts_below = margin(die, codes, low, rising, supply_v) < 0
    ends_above = margin(die, codes, high, rising, supply_v) > 0
    if not (np.all(starts_below) and np.all(ends_above)):
        raise TripError(f"a die has a code with no trip between {SEARCH_RANGE_C[0]:g} and {SEARCH_RANGE_C[1]:g} degC")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        below = margin(die, codes, middle, rising, supply_v) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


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
