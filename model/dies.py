"""Dies drawn from the model's population.

    python3 -m model.dies --corner tt --dies 1000 --seed 1 --out FILE

FILE is plain text. Lines that begin with # are comments: the first names the
corner, the count, the seed and the parameter files, the second names the
columns. Every other line is one die, with 34 fields separated by single
spaces:

    INDEX CODE TRIP0 TRIP1 ... TRIP31

INDEX counts the dies from 0. CODE is the die's expected code, the largest
code whose rising trip lies above 150 degC, or - where no code does. TRIPn is
the rising trip of code n in milli-degC, as an integer. Each die carries the
corner's fitted blocks, the mismatch of the mirror, the load and the Schmitt
trigger from model/params/spread.json, and a die-level leakage factor whose
spread is an estimate from a published offset (model/population.py). Its
trips are those at its own supply, drawn uniformly from 3.0 to 3.6 V, at which
it is trimmed.
"""

import argparse
import sys

import numpy as np

from . import params as parameters, population, trips

NO_CODE = "-"


def expected_code(millidegrees):
    """Largest code above 150 degC, judged on the integers written, so that a reader agrees."""
    code = trips.largest_code_above(millidegrees, target_c=1000 * trips.TRIM_C)
    return NO_CODE if code is None else str(code)


def write(path, corner, count, seed):
    params = parameters.load_corner(corner)
    covariance = population.load_spread()
    population.check_chain(params)
    leak, mismatch, supply = population.draw(count, seed, covariance)
    table = population.trip_table(population.dies(params, leak, mismatch), supply[:, None])
    low, high = population.SUPPLY_RANGE_V
    with open(path, "w") as handle:
        handle.write(f"# gunlek model dies: corner {corner}, {count} dies, seed {seed}, each at a supply drawn "
                     f"from {low:.1f} to {high:.1f} V, {parameters.path_of(corner)} and {population.SPREAD_FILE}\n")
        handle.write("# index code " + " ".join(f"trip{code}_mc" for code in trips.CODES) + "\n")
        for index, row in enumerate(table):
            millidegrees = [int(value) for value in np.rint(row * 1000)]
            fields = " ".join(str(value) for value in millidegrees)
            handle.write(f"{index} {expected_code(millidegrees)} {fields}\n")
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.dies", description="Dies drawn from the model's population")
    parser.add_argument("--corner", required=True, help="tt, slow or fast")
    parser.add_argument("--dies", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    if options.dies < 1:
        parser.error("--dies must be 1 or more")
    try:
        table = write(options.out, options.corner, options.dies, options.seed)
    except (parameters.ParamsError, population.PopulationError) as error:
        print(f"model.dies: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model.dies: {options.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"model.dies: wrote {options.dies} dies at {options.corner} to {options.out} "
          f"(rising trips {table.min():.1f} to {table.max():.1f} degC)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
