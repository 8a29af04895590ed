"""Unit leakage in the JUNCAP2 form."""

import math

import numpy as np

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15

# Reference of the fitted currents, so that each term is its share at 150 degC
REFERENCE_C = 150.0

# Supply terms are linear in y = (vdd - 3.3) / 0.3
SUPPLY_REFERENCE_V = 3.3
SUPPLY_SCALE_V = 0.3

# Bandgap of the hv NMOS area junction (PHIGBOT of the kit's PSP model card)
AREA_BANDGAP_V = 1.1984

# Range of the fitted bandgap of the generation and tunnelling term
GENERATION_BANDGAP_RANGE_V = (0.2, 1.6)

# Largest relative residual that a fit may leave at any block run
FIT_TOLERANCE = 0.01


class FitError(Exception):
    pass


def supply_offset(supply_v):
    return (np.asarray(supply_v, dtype=float) - SUPPLY_REFERENCE_V) / SUPPLY_SCALE_V


def bandgap(phig, temperature_k):
    """Bandgap at a temperature, with the JUNCAP2 shift from its value at 0 K."""
    return phig - 7.02e-4 * temperature_k ** 2 / (1108.0 + temperature_k)


def ftd(temperature_c, phig, reference_c=REFERENCE_C):
    """JUNCAP2 temperature factor, 1 at the reference temperature.

    ftd = (T/Tr)^1.5 exp((Eg(Tr)/kTr - Eg(T)/kT) / 2), so the ideal (diffusion)
    current scales as ftd^2 and the generation current as ftd.
    """
    temperature = np.asarray(temperature_c, dtype=float) + KELVIN
    reference = reference_c + KELVIN
    exponent = 0.5 * (bandgap(phig, reference) / (BOLTZMANN_EV * reference)
                      - bandgap(phig, temperature) / (BOLTZMANN_EV * temperature))
    return (temperature / reference) ** 1.5 * np.exp(exponent)


def unit_current(temperature_c, params, supply_v=SUPPLY_REFERENCE_V):
    """I_u(T, vdd) = I_diff ftd(T, Eg_area)^2 + I_gen (1 + gamma y) ftd(T, Eg_gen), in A."""
    diffusion = params["diffusion_a"] * ftd(temperature_c, params["area_bandgap_v"]) ** 2
    generation = (params["generation_a"] * (1 + params["generation_supply"] * supply_offset(supply_v))
                  * ftd(temperature_c, params["generation_bandgap_v"]))
    return diffusion + generation


def _linear_fit(temperatures, offsets, currents, generation_bandgap):
    """I_diff, I_gen and gamma I_gen for one generation bandgap, least squares on relative error."""
    generation = ftd(temperatures, generation_bandgap)
    basis = np.column_stack([ftd(temperatures, AREA_BANDGAP_V) ** 2, generation, offsets * generation])
    weights = 1.0 / currents
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], currents * weights, rcond=None)
    fitted = basis @ coefficients
    residual = np.log(fitted / currents) if np.all(fitted > 0) else None
    return coefficients, residual


def fit_unit_current(temperatures_c, supplies_v, currents_a):
    """Fit I_diff, I_gen, gamma and the generation bandgap to unit currents over temperature and supply.

    The currents enter linearly, so each trial bandgap gets its own linear
    least-squares fit, and the bandgap is searched on a grid and then refined.
    """
    temperatures = np.asarray(temperatures_c, dtype=float)
    offsets = supply_offset(supplies_v)
    currents = np.asarray(currents_a, dtype=float)
    if temperatures.shape != currents.shape or offsets.shape != currents.shape or temperatures.size < 5:
        raise FitError(f"the leakage fit needs five block runs or more, got {temperatures.size}")
    if np.unique(offsets).size < 2:
        raise FitError("the leakage fit needs block runs at two supplies or more")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise FitError("the leakage fit needs finite, positive unit currents")

    def cost(bandgap_v):
        _, residual = _linear_fit(temperatures, offsets, currents, bandgap_v)
        return math.inf if residual is None else float(np.sum(residual ** 2))

    # Scan the bandgap, then narrow the best step by golden sections
    low, high = GENERATION_BANDGAP_RANGE_V
    grid = np.arange(low, high + 1e-9, 0.005)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise FitError(f"the generation bandgap runs to the end of its range ({grid[best]:.3f} V)")
    left, right = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) < cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    generation_bandgap = 0.5 * (left + right)

    # Check the result
    coefficients, residual = _linear_fit(temperatures, offsets, currents, generation_bandgap)
    if residual is None or np.any(coefficients[:2] <= 0):
        raise FitError(f"the leakage fit gives a term of the wrong sign ({coefficients[0]:.3g} A, {coefficients[1]:.3g} A)")
    worst = float(np.max(np.abs(residual)))
    if worst > FIT_TOLERANCE:
        raise FitError(f"the leakage fit leaves {100 * worst:.2f} % at a block run, above {100 * FIT_TOLERANCE:g} %")
    return {"diffusion_a": float(coefficients[0]), "generation_a": float(coefficients[1]),
            "generation_supply": float(coefficients[2] / coefficients[1]),
            "area_bandgap_v": AREA_BANDGAP_V, "generation_bandgap_v": float(generation_bandgap),
            "residual_pct": float(100 * worst)}


def fit_single_activation(temperatures_c, currents_a):
    """I = I0 exp(-Ea/k (1/T - 1/Tr)), fitted in ln I."""
    inverse = 1.0 / (np.asarray(temperatures_c, dtype=float) + KELVIN) - 1.0 / (REFERENCE_C + KELVIN)
    slope, intercept = np.polyfit(inverse, np.log(np.asarray(currents_a, dtype=float)), 1)
    return {"current_a": float(math.exp(intercept)), "activation_ev": float(-slope * BOLTZMANN_EV)}


def single_activation_current(temperature_c, params):
    inverse = 1.0 / (np.asarray(temperature_c, dtype=float) + KELVIN) - 1.0 / (REFERENCE_C + KELVIN)
    return params["current_a"] * np.exp(-params["activation_ev"] / BOLTZMANN_EV * inverse)
