"""Supply current bench: the analog top and the search's gates, each in its own deck."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
GATES = os.path.join(ROOT, "build", "logic", "trim_sar_gates.spice")


def deck(title, source, skip_title=False, params=None):
    """A whole deck: a title, the corner's header and cells, the given
    parameters and a bench file."""
    with open(os.path.join(ROOT, "benches", source)) as handle:
        lines = handle.read().splitlines()
    if skip_title:
        lines = lines[1:]
    return spice.deck(title, "\n".join(lines), params=params)


def run(folder, name, text):
    """Run one deck with ngspice in the run folder and return its values."""
    spice.run(folder, name, text, "idd")
    return measure.read_values(os.path.join(folder, f"{name}.log"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if not folder or any(name not in os.environ for name in names):
        print(f"idd: {', '.join(names)} must be set (run through signoff)", file=sys.stderr)
        return 2
    try:
        die_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        print(f"idd: SIGNOFF_TEMP is not a temperature: {os.environ['SIGNOFF_TEMP']!r}", file=sys.stderr)
        return 2
    if not os.path.isfile(GATES):
        print(f"idd: the search's gate netlist {os.path.relpath(GATES, ROOT)} is missing "
              "(make build/logic/trim_sar_gates.spice)", file=sys.stderr)
        return 1
    problem = spice.core_problem("idd", os.environ["SIGNOFF_NETLIST"])
    if problem:
        print(problem, file=sys.stderr)
        return 1

    try:
        # Run the gates, then the analog top's operating point
        logic = run(folder, "logic", deck("Gunlek search leakage", "idd_logic.cir"))
        logic_na = measure.need(logic, "logic_na", "logic.log")
        logic_1ms_na = measure.need(logic, "logic_1ms_na", "logic.log")

        # Run the analog top
        analog = run(folder, "analog", deck("Gunlek supply current with the flag low", "idd.sp", skip_title=True,
                                            params={"die_c": f"{die_c:g}"}))
        names = ("analog_na", "schmitt_na", "schmitt_input_v")
        figures = {name: measure.need(analog, name, "analog.log") for name in names}
    except (OSError, measure.MeasureError) as error:
        print(f"idd: {error}", file=sys.stderr)
        return 1

    print(f"logic_na = {logic_na:.4f}")
    print(f"logic_1ms_na = {logic_1ms_na:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"idd_na = {figures['analog_na'] + logic_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
