"""Trim bench: the search in a transient, then trip point sweeps at the code found."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
SWEEP = f"dc temp {measure.UP[0]} {measure.UP[1]} 0.25"
DOWN_SWEEP = f"dc temp {measure.DOWN[0]} {measure.DOWN[1]} -0.25"

# The search's clock: 1736 cycles of 10 us from 45 us, written to clock.txt for
# the deck's digital source. As a pulse source of 20 ns edges, each edge was a
# breakpoint after which the solver started again from a 2 ns step, which made
# two thirds of the 62,000 time points of a search at tt. An event of a
# digital source only shortens the step to its time.
CLOCK_START = 45e-6
CLOCK_PERIOD = 10e-6
CLOCK_CYCLES = 1736


def write_clock(folder):
    """Write the search's clock for d_source: each edge where the pulse source's
    20 ns ramp crossed half of vdd_core."""
    lines = ["* time clk", "0 0s"]
    for cycle in range(CLOCK_CYCLES):
        rise = CLOCK_START + cycle * CLOCK_PERIOD + 10e-9
        lines += [f"{rise:.9e} 1s", f"{rise + CLOCK_PERIOD / 2:.9e} 0s"]
    with open(os.path.join(folder, "clock.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


SWEEP_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
save flag vdd_source

* up from the low state and down from the high state
{sweep}
wrdata up.dat v(flag)
let nominal = v(vdd_source)[0]
set nominal = "$&nominal"
{fine_up}
{down}
wrdata down.dat v(flag)

* up at both ends of the supply range
alter vsupply dc = 3.0
{sweep}
wrdata up_3v0.dat v(flag)
alter vsupply dc = 3.6
{sweep}
wrdata up_3v6.dat v(flag)
alter vsupply dc = $nominal
{neighbours}
quit 0
.endc
"""

NEIGHBOUR = """
* up at code {code}
alterparam code = {code}
reset
{sweep}
wrdata {name}.dat v(flag)
{fine}
"""

# The coarse sweep places the rising trip within 0.25 degC. The rows that hold
# the search to the largest code that trips above 150 degC need it closer, so
# the trip is swept again in steps of 0.01 degC. That sweep starts 20 degC
# below the trip, beneath the falling trip, because a fresh operating point
# inside the hysteresis band can settle in either state.
FINE = """
* refine the rising trip of {name}
let half = $nominal / 2
meas dc coarse when v(flag)=$&half rise=1
let low = floor(coarse * 4) / 4 - 20
let high = low + 20.5
set low = "$&low"
set high = "$&high"
echo "{name}_fine_from_c = $low"
echo "{name}_fine_to_c = $high"
dc temp $low $high 0.01
wrdata {name}_fine.dat v(flag)
"""


class Mismatch(Exception):
    """The DAC holds another code than the search found."""

    def __init__(self, figures, failures):
        super().__init__(failures)
        self.figures, self.failures = figures, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)", file=sys.stderr)
        return 2
    problem = spice.core_problem("trim", os.environ["SIGNOFF_NETLIST"])
    if problem:
        print(problem, file=sys.stderr)
        return 1
    # Refuse any other die temperature, since the search is defined at 150 degC and
    # a run without the rows' temperature (a mismatch run, say) gets the corner's own
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None or abs(float(temperature) - 150) > 1e-6:
        print(f"trim: the search runs with the die at 150 degC, not at {temperature}; "
              "run it with --at temp=150", file=sys.stderr)
        return 1
    if not os.path.exists(os.path.join(ROOT, "build", "trim_sar_cosim.vvp")):
        print("trim: build/trim_sar_cosim.vvp is missing (make build/trim_sar_cosim.vvp)", file=sys.stderr)
        return 1

    try:
        # Run the search and store its values
        with open(os.path.join(ROOT, "benches", "trim_search.cir")) as handle:
            search = handle.read()
        search_deck = spice.deck("Gunlek trim search", search, top=True)
        write_clock(folder)
        spice.run(folder, "search", search_deck, "trim")
        values = measure.read_values(os.path.join(folder, "search.log"))
        supply = measure.need(values, "vdd_v", "search.log")
        select = [measure.need(values, f"sel{bit}_v", "search.log") for bit in range(5)]
        code = measure.decode(select, supply)
        code_out = int(round(measure.need(values, "code_out", "search.log")))
        if code != code_out:
            figures, failures = measure.trim(folder, "search.log")
            raise Mismatch(figures, failures)

        # Sweep at the code that the DAC holds, and at its neighbours
        neighbours = "".join(NEIGHBOUR.format(code=number, name=name, sweep=SWEEP,
                                              fine=FINE.format(name=name) if fine else "")
                             for number, name, fine in ((code + 1, "up_next", True), (code - 1, "up_previous", False))
                             if 0 <= number <= 31)
        drive = ""
        for part in ("supplies.cir", "code_drive.cir"):
            with open(os.path.join(ROOT, "benches", part)) as handle:
                drive += handle.read()
        control = SWEEP_CONTROL.format(sweep=SWEEP, down=DOWN_SWEEP, neighbours=neighbours,
                                       fine_up=FINE.format(name="up"))
        sweep_deck = spice.deck("Gunlek trim sweeps", drive + control, top=True, params={"code": code})
        spice.run(folder, "sweep", sweep_deck, "trim")

        figures, failures = measure.trim(folder, "search.log")
    except Mismatch as mismatch:
        figures, failures = mismatch.figures, mismatch.failures
    except measure.MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"done_us = {measure.need(values, 'done_us', 'search.log'):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"trim: FAILED, {failure}")
    if figures["code_error"] != 0:
        print("trim: no trip point is printed, because the sweeps would not run at the code found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
