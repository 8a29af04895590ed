"""Chatter risk from a .noise run."""

import math

import numpy as np

# Band of the .noise run, in Hz
BAND_HZ = (0.1, 1e9)

# Time over which the chance of a false release is given, ten years in seconds
HORIZON_S = 10 * 365.25 * 24 * 3600

PREFIX = "onoise_total_"
LOAD = ".xload."


class NoiseError(Exception):
    pass


def contributions(log):
    """Integrated output noise of each device and of each of its sources, in V rms."""
    found = {}
    for line in log.splitlines():
        if line.startswith(PREFIX):
            name, equals, text = line[len(PREFIX):].rpartition(" = ")
            if equals:
                try:
                    found[name] = float(text)
                except ValueError:
                    found[name] = math.nan
    return found


def devices(parts):
    """The entries that total a device, which are those that other entries extend."""
    names = sorted(parts)
    return {name: parts[name] for index, name in enumerate(names)
            if index + 1 < len(names) and names[index + 1].startswith((name + "_", name + " "))}


def rms_frequency(frequency, density):
    """sqrt of the second moment of the power spectrum, the rate scale of Rice's formula."""
    power = np.asarray(density, dtype=float) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return math.sqrt(np.trapezoid(frequency ** 2 * power, frequency) / np.trapezoid(power, frequency))


def log10_chance(sigma_v, distance_v, frequency_hz, horizon_s=HORIZON_S):
    """log10 of the chance that Gaussian noise crosses a distance within the horizon.

    Rice's rate of upward crossings is f_rms exp(-d^2 / 2 sigma^2), and the
    chance within t is 1 - exp(-rate t), which is rate t while it is small.
    """
    exponent = distance_v ** 2 / (2 * sigma_v ** 2)
    log_rate_time = math.log(frequency_hz * horizon_s) - exponent
    if log_rate_time > -1e-3:
        return math.log10(-math.expm1(-math.exp(log_rate_time)))
    return log_rate_time / math.log(10)


def estimate(log, values, spectrum, die, code, temperature_c):
    """Noise at the Schmitt input in volts and degC, and the chance of a false release."""
    total = values.get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise NoiseError(f"noise.log: no positive onoise_total ({total})")
    parts = contributions(log)
    if not parts:
        raise NoiseError("noise.log: no noise contributions were printed")
    negative = sorted(name for name, value in parts.items() if not value >= 0)
    thermal = [value for name, value in parts.items() if LOAD in "." + name and name.endswith("thermal noise")]
    if not thermal or not all(value > 0 for value in thermal):
        raise NoiseError("noise.log: the load's rhigh devices give no thermal noise")
    load_thermal = math.sqrt(sum(value ** 2 for value in thermal))
    totals = devices(parts)

    # Print the largest devices, the load's sources and any negative entry
    print(f"model: .noise at code {code}, {temperature_c:.2f} degC, {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz: "
          f"{1e6 * total:.2f} uV rms at the Schmitt input, from {len(totals)} devices")
    for name, value in sorted(totals.items(), key=lambda item: -item[1] if item[1] >= 0 else math.inf)[:10]:
        print(f"model: noise of {name}: {1e6 * value:.3f} uV rms")
    for name, value in sorted(parts.items()):
        if LOAD in "." + name:
            print(f"model: noise of {name}: {1e6 * value:.3f} uV rms")
    for name in negative:
        print(f"model: noise of {name} is negative or not a number: {parts[name]}")
    if negative:
        raise NoiseError(f"noise.log: {len(negative)} noise entries are negative or not a number")

    # Convert to degC with the slope of out against VTH+ at the trip
    step = 0.05
    margin = [die.out(code, t) - die.threshold(t) for t in (temperature_c - step, temperature_c + step)]
    slope = (margin[1] - margin[0]) / (2 * step)
    if not slope > 0:
        raise NoiseError(f"out does not rise against VTH+ at {temperature_c:.2f} degC")
    frequency = spectrum.get("frequency")
    density = spectrum.get("onoise_spectrum")
    if frequency is None or density is None or len(frequency) < 10:
        raise NoiseError("noise_spectrum.dat: no spectrum")
    f_rms = rms_frequency(frequency, density)
    trip = die.trip(code)
    distance = float(die.threshold(trip) - die.threshold(trip, rising=False))
    print("model: the chatter figures are an estimate from .noise, because ngspice's devices are silent in transient")
    return {"noise_rms_uv": 1e6 * total, "noise_rms_mc": 1e3 * total / slope,
            "noise_rload_thermal_uv": 1e6 * load_thermal, "noise_negative_entries": len(negative),
            "noise_rms_frequency_hz": f_rms, "chatter_release_distance_v": distance,
            "chatter_estimate_log10_chance_10y": log10_chance(total, distance, f_rms)}
