"""Gunlek sweep measurements."""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field}")
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name, path="sweep"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def crossing(x, y, level, rising, hold=1):
    """First x at which y crosses level in the given direction and stays past it
    for hold points, interpolated."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("crossing needs two equal columns of two points or more")
    beyond = [value > level if rising else value < level for value in y]
    for index in range(1, len(y)):
        if beyond[index] and not beyond[index - 1] and all(beyond[index:index + hold]):
            before, after = y[index - 1], y[index]
            share = (level - before) / (after - before)
            return x[index - 1] + share * (x[index] - x[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g} between {x[0]:g} and {x[-1]:g}")


def glitches(y, level, rising, hold):
    """Runs of fewer than hold points past level that return, which a DC sweep
    of a latch can only show where the solver restarted into the other state."""
    beyond = [value > level if rising else value < level for value in y]
    count, run = 0, 0
    for index, state in enumerate(beyond):
        if state:
            run += 1
        else:
            if 0 < run < hold:
                count += 1
            run = 0
    return count


HOLD = 8
# temperature sweeps, in degC: the trim and midcode benches sweep UP (and
# the trim bench DOWN), the codes bench CODE0 and CODE31
UP = (115, 200)
DOWN = (200, 115)
CODE0 = (130, 215)
CODE31 = (95, 170)


def trip_point(table, supply, rising, signal="v(flag)", path="sweep", span=None, tolerance=1e-6):
    """Temperature at which the flag passes half the supply and stays past it.
    With span=(first, last), the sweep must run from first to last, within
    tolerance, so that a sweep that the solver aborted part way gives no
    figure."""
    temperature = column(table, "temp-sweep", path)
    if span is not None and not (abs(temperature[0] - span[0]) < tolerance and abs(temperature[-1] - span[1]) < tolerance):
        raise MeasureError(f"{path}: the sweep runs from {temperature[0]:g} to {temperature[-1]:g} degC, "
                           f"not from {span[0]:g} to {span[1]:g} (aborted by the solver?)")
    flag = column(table, signal, path)
    start, end = flag[0], flag[-1]
    if rising and not (start < 0.1 * supply and end > 0.9 * supply):
        raise MeasureError(f"{path}: flag does not go from low to high ({start:.3g} V to {end:.3g} V)")
    if not rising and not (start > 0.9 * supply and end < 0.1 * supply):
        raise MeasureError(f"{path}: flag does not go from high to low ({start:.3g} V to {end:.3g} V)")
    return crossing(temperature, flag, supply / 2, rising, HOLD)


def sweep_glitches(table, supply, rising, signal="v(flag)", path="sweep"):
    return glitches(column(table, signal, path), supply / 2, rising, HOLD)


def decode(select, supply):
    """Code from the select lines sel0..sel4, each a voltage at vdd level."""
    code = 0
    for bit, voltage in enumerate(select):
        if voltage > 0.8 * supply:
            code |= 1 << bit
        elif voltage >= 0.2 * supply:
            raise MeasureError(f"sel{bit} at {voltage:.3g} V is neither low nor high")
    return code


def read_values(path):
    """name = number lines of a run log, last value of each name."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, rest = line.partition("=")
                if equals and name.strip() and " " not in name.strip():
                    try:
                        values[name.strip()] = float(rest.split()[0])
                    except (ValueError, IndexError):
                        pass
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    return values


def need(values, name, path="run.log"):
    if name not in values:
        raise MeasureError(f"{path}: {name} was not printed")
    return values[name]


FINE_STEP = 0.01


def fine_trip(folder, name, supply, values, log):
    """Rising trip from the fine sweep around the coarse one, over the range
    that the sweep log gives."""
    span = (need(values, f"{name}_fine_from_c", log), need(values, f"{name}_fine_to_c", log))
    table = read_table(f"{folder}/{name}_fine.dat")
    return trip_point(table, supply, True, path=f"{name}_fine.dat", span=span, tolerance=FINE_STEP / 2)


def trim(folder, log="run.log", sweep_log="sweep.log"):
    """Figures of the trim bench from its transient values and sweeps."""
    values = read_values(f"{folder}/{log}")
    supply = need(values, "vdd_v", log)
    code_out = int(round(need(values, "code_out", log)))
    flag_at_done = need(values, "flag_at_done_v", log)
    flag_exit = need(values, "flag_exit_v", log)
    select = [need(values, f"sel{bit}_v", log) for bit in range(5)]

    decoded = decode(select, supply)
    figures = {"code": code_out, "code_decoded": decoded, "code_error": decoded - code_out,
               "flag_at_done_v": flag_at_done, "flag_exit_v": flag_exit}
    failures = []
    if decoded != code_out:
        failures.append(f"the DAC decodes code {decoded}, the search gave {code_out}")
    if flag_at_done > supply / 2:
        failures.append(f"flag is high ({flag_at_done:.3g} V) when done rises")
    if decoded != code_out:
        return figures, failures

    up = read_table(f"{folder}/up.dat")
    down = read_table(f"{folder}/down.dat")
    sweep_values = read_values(f"{folder}/{sweep_log}")
    coarse = trip_point(up, supply, True, path="up.dat", span=UP)
    rise = fine_trip(folder, "up", supply, sweep_values, sweep_log)
    if abs(rise - coarse) > 0.25:
        raise MeasureError(f"the fine sweep puts the trip at {rise:.3f} degC, the coarse one at {coarse:.3f}")
    fall = trip_point(down, supply, False, path="down.dat", span=DOWN)
    figures.update(trip_rise_c=rise, trip_rise_coarse_c=coarse, trip_fall_c=fall, hyst_c=rise - fall,
                   dc_glitches=sweep_glitches(up, supply, True) + sweep_glitches(down, supply, False))
    for name, sweep, level in (("trip_rise_3v0_c", "up_3v0.dat", 3.0), ("trip_rise_3v6_c", "up_3v6.dat", 3.6)):
        figures[name] = trip_point(read_table(f"{folder}/{sweep}"), level, True, path=sweep, span=UP)
    if code_out < 31:
        figures["trip_rise_next_c"] = fine_trip(folder, "up_next", supply, sweep_values, sweep_log)
    if code_out > 0:
        figures["trip_rise_previous_c"] = trip_point(read_table(f"{folder}/up_previous.dat"), supply, True,
                                                     path="up_previous.dat", span=UP)
    return figures, failures


def codes(folder):
    values = read_values(f"{folder}/run.log")
    supply = need(values, "vdd_v")
    figures = {"dc_glitches": 0}
    for code, span in ((0, CODE0), (31, CODE31)):
        table = read_table(f"{folder}/code{code}.dat")
        figures[f"trip_rise_code{code}_c"] = trip_point(table, supply, True, path=f"code{code}.dat", span=span)
        figures["dc_glitches"] += sweep_glitches(table, supply, True)
    return figures, []


def midcode(folder):
    values = read_values(f"{folder}/run.log")
    supply = need(values, "vdd_v")
    table = read_table(f"{folder}/up.dat")
    return {"trip_rise_c": trip_point(table, supply, True, path="up.dat", span=UP),
            "dc_glitches": sweep_glitches(table, supply, True)}, []


def solver_failures(path):
    """Operating points that ngspice gave up on. Such an op still leaves a
    plot of its last iterate and raises no error, so its values must not be
    read."""
    try:
        with open(path) as handle:
            return sum(1 for line in handle if "source stepping failed" in line)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")


def block(folder):
    failed = solver_failures(f"{folder}/run.log")
    if failed:
        raise MeasureError(f"run.log: {failed} operating points did not converge, so no figure of the deck holds")
    return {}, []


BENCHES = {"block": block, "codes": codes, "midcode": midcode}


def main(arguments):
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES or not folder:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [RUN_FOLDER, default $SIGNOFF_DIR]", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        figures, failures = BENCHES[bench](folder)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"measure {bench}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
