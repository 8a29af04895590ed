"""Mismatch spread and trim residual of the model's population.

    python3 -m model.spread RUN_FOLDER [--samples N]

reads the block figures of every sample of the model_blocks bench that
`signoff sim model/population.toml model_blocks --samples N --out RUN_FOLDER`
left, writes model/params/spread.json, and prints the trim residual of 10,000
dies at each corner whose parameter file exists.
"""

import argparse
import json
import os
import sys

from . import params as parameters, population

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

FIGURES = {"gain": "gain_150", "load": "load_150_mohm", "vth_rise": "vth_rise_150_v", "vth_fall": "vth_fall_150_v"}
CORNERS = ("tt", "slow", "fast")
DIES = 10000
SEED = 1


def samples_in(folder):
    """Block figures of each sample's command log under the run folder."""
    logs = sorted(os.path.join(path, "command.log") for path, _, files in os.walk(folder) if "command.log" in files)
    found = []
    for log in logs:
        values = measure.read_values(log)
        missing = [figure for figure in FIGURES.values() if figure not in values]
        if missing:
            raise population.PopulationError(f"{log}: no {', '.join(missing)} (the sample failed?)")
        found.append({name: values[figure] for name, figure in FIGURES.items()})
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.spread")
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, help="the number of samples that the run must hold")
    options = parser.parse_args(arguments)

    try:
        # Write the spread of the mismatch samples
        samples = samples_in(options.folder)
        if options.samples is not None and len(samples) != options.samples:
            raise population.PopulationError(f"{options.folder} holds {len(samples)} samples, "
                                             f"not {options.samples}")
        document = population.spread_document(samples)
        with open(population.SPREAD_FILE, "w") as handle:
            json.dump(document, handle, indent=1)
            handle.write("\n")
        print(f"spread: {len(samples)} mismatch samples, block runs at 150 degC, tt")
        for name, sigma in document["sigma_pct"].items():
            print(f"spread: sigma of {name} = {sigma:.3f} %")
        print(f"spread: wrote {population.SPREAD_FILE}")
        print(f"spread: die-level leakage sigma of ln I = {population.LEAKAGE_SIGMA_LN:.3f}, an estimate "
              f"from a published {population.LEAKAGE_OFFSET_C:g} degC offset taken as "
              f"{population.LEAKAGE_COVERAGE_SIGMA:g} sigma")

        # Trim residual and the leakage range at each corner
        covariance = population.load_spread()
        for corner in CORNERS:
            params = parameters.load_corner(corner)
            print(f"population {corner}: parameters from the {params.get('netlist', 'unknown netlist')}, "
                  f"dies trimmed at 150 degC at a supply drawn from {population.SUPPLY_RANGE_V[0]:.1f} to "
                  f"{population.SUPPLY_RANGE_V[1]:.1f} V; suffixes _3v0 and _3v6 give their trips at the ends")
            figures = population.residual(params, covariance, DIES, SEED)
            for name, value in figures.items():
                text = f"{value:.4g}" if isinstance(value, float) else str(value)
                print(f"population {corner}: {name} = {text}")
            for window in population.TRIM_WINDOWS_C:
                found = population.leakage_range(params, window)
                if found is None:
                    print(f"population {corner}: leakage_range_{window:g}_c = none, the typical die "
                          f"trims outside +-{window:g} degC")
                else:
                    print(f"population {corner}: leakage_range_{window:g}_c = {found[0]:.3f} to {found[1]:.3f} "
                          f"times the typical die's at {params['vdd_v']:g} V, without mismatch")
    except (population.PopulationError, parameters.ParamsError, measure.MeasureError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
