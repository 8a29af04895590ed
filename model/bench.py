"""Model bench: block runs, the fit, and the model against code sweeps."""

import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
from model import leakage, noise, params as parameters, trips  # noqa: E402

# Block runs span the rising and falling trips of every code at every corner
GRID_C = list(range(110, 190, 5))
FIT_POINTS_C = (135, 150, 170)

# Code sweeps on transistors, each from below its falling trip
SWEEPS = {0: (130, 215), 8: (115, 200), 16: (115, 200), 24: (105, 190), 31: (95, 170)}
SWEEP_STEP_C = 0.25

# Block runs at both ends of the supply range and at its middle
SUPPLIES_V = (3.0, 3.3, 3.6)

# The mirror's output is set to the load current in three steps, to 0.1 %
LOAD_GUESS_OHM = 40e6
MIRROR_ITERATIONS = 2
MIRROR_MATCH = 1e-3

# The DAC at code 0, at each group alone and at code 31, which separates the
# units from the switches
DAC_CODES = (0, 1, 2, 4, 8, 16, 31)

# Schmitt input sweeps, in 1 mV steps
SCHMITT_RANGE_V = (0.1, 1.9)


class BenchError(Exception):
    pass


def code_drive(rail="vdd"):
    """Select lines driven from the rail through 10 kohm, as a shifter output would."""
    lines = [".param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}",
             ".param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}",
             ".param b0={code-2*floor(code/2)}"]
    for bit in range(5):
        lines.append(f"vs{bit} s{bit} 0 {{{rail}*b{bit}}}")
        lines.append(f"vb{bit} sb{bit} 0 {{{rail}*(1-b{bit})}}")
        lines.append(f"rs{bit} s{bit} sel{bit} 10k")
        lines.append(f"rb{bit} sb{bit} selb{bit} 10k")
    return "\n".join(lines)


SCHMITT_DECK = """\
* supply, and the input through 5 Mohm into a small node capacitance
vsup vdd 0 {{supply}}
vin src 0 0.3
rsrc src in 5meg
cin in 0 0.2p

* resets released, flag loaded
vblank blank 0 0
vtrial trial 0 0
xdut in flag blank trial vdd 0 schmitt
cflag flag 0 1p

.control
set failed = 0
{steps}
if $failed = 1
  echo "schmitt: FAILED, a threshold was not found"
end
.endc
"""

SCHMITT_STEP = """
* thresholds at {temp} degC
option temp = {temp}
dc vin {low} {high} 1m
let rise = -1
meas dc rise when v(flag)={half} rise=1
set vth_rise = "$&rise"
dc vin {high} {low} -1m
let fall = -1
meas dc fall when v(flag)={half} fall=1
if $vth_rise < 0
  set failed = 1
end
if fall < 0
  set failed = 1
end
echo "vth_rise_at_{temp} = $vth_rise"
echo "vth_fall_at_{temp} = $&fall"
"""

MIRROR_DECK = """\
vsup vdd 0 {{supply}}
vblank_n blank_n vdd 0
vpre pre 0 0
vpre_n pre_n vdd 0

* mirror and bias, s and d sunk by sources, out held at VTH+ through an ammeter
isense s 0 1n
idump d 0 1n
xmir vdd 0 s d mir_out vb mirror
xbias vb s blank_n pre pre_n okv lost vdd 0 bias
vio mir_out held 0
vheld held 0 {{vth}}

* load alone, held at VTH+
vload load_source 0 {{vth}}
vil load_source load_top 0
xload load_top 0 rload

.control
{steps}
.endc
"""

# The sink on s starts at the load current over 32, takes one step to the
# load current over the output current, and then secant steps, so that out
# carries the load current at VTH+ as at a trip. Shell variables carry the
# sink from one operating point to the next, because each op opens a plot of
# its own.
MIRROR_STEP = """
* mirror at {temp} degC
alterparam vth = {vth}
reset
option temp = {temp}
set sink = {guess:.6e}
alter isense = $sink
alter idump = $sink
op
set last_sink = "$sink"
set last_out = "$&vio#branch"
let sink = $sink * vil#branch / vio#branch
set sink = "$&sink"
{iterations}alter isense = $sink
alter idump = $sink
op
echo "mirror_sink_at_{temp} = $sink"
echo "mirror_iout_at_{temp} = $&vio#branch"
echo "mirror_iload_at_{temp} = $&vil#branch"
echo "mirror_s_at_{temp} = $&v(s)"
echo "mirror_vb_at_{temp} = $&v(vb)"
"""

MIRROR_ITERATION = """alter isense = $sink
alter idump = $sink
op
let sink = $sink + (vil#branch - vio#branch) * ($sink - $last_sink) / (vio#branch - $last_out)
set last_sink = "$sink"
set last_out = "$&vio#branch"
set sink = "$&sink"
"""

DAC_DECK = """\
vsup vdd 0 {{supply}}
{drive}

* s and d held at the bias of s at a trip, through ammeters
vbias bias 0 1.6
vis bias dac_s 0
vid bias dac_d 0
xdac dac_s dac_d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd 0 leak_dac

.control
{steps}
.endc
"""

DAC_STEP = """
* code {code} at {temp} degC
alterparam code = {code}
reset
option temp = {temp}
alter vbias = {bias:.6f}
op
echo "dac_is_at_{temp}_code{code} = $&vis#branch"
"""

SWEEP_DECK = """\
.include "$ROOT/benches/supplies.cir"
.include "$ROOT/benches/code_drive.cir"

.control
set wr_singlescale
set wr_vecnames
save flag vdd_source
{steps}
let supply = v(vdd_source)[0]
echo "vdd_v = $&supply"
.endc
"""

SWEEP_STEP = """
* sweep up at code {code}
alterparam code = {code}
reset
dc temp {low} {high} {step}
wrdata code{code}.dat v(flag)
"""

NOISE_DECK = """\
.param code={code}
vsup vdd 0 {{vdd}} ac 1
{drive}
vblank_n blank_n vdd 0
vpre pre 0 0
vpre_n pre_n vdd 0

* sense chain into the Schmitt trigger, resets released through 10 kohm
xdac s d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd 0 leak_dac
xmir vdd 0 s d out vb mirror
xbias vb s blank_n pre pre_n okv lost vdd 0 bias
xload out 0 rload
rblank blank 0 10k
rtrial trial 0 10k
xschmitt out flag blank trial vdd 0 schmitt
cflag flag 0 1p

.control
set wr_singlescale
set wr_vecnames
* The noise analysis solves its own operating point, which needs more
* iterations than the default 100 with the Schmitt trigger latched.
option temp = {temp} itl1=1000
op
echo "noise_out_v = $&v(out)"
echo "noise_flag_v = $&v(flag)"
noise v(out) vsup dec 10 {low} {high} 1
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
setplot noise2
print all
.endc
"""


def run(folder, name, text):
    """Run one deck with ngspice in the run folder and return its log."""
    try:
        log = spice.run(folder, name, text, "model")
    except spice.RunError as error:
        raise BenchError(f"{name}.sp failed (exit {error.code}): " + "; ".join(error.lines[-5:]))
    if "source stepping failed" in log:
        raise BenchError(f"{name}.sp: an operating point did not converge")
    return log


def values_of(folder, name):
    return measure.read_values(os.path.join(folder, f"{name}.log"))


def need(values, name, log):
    try:
        return measure.need(values, name, log)
    except measure.MeasureError as error:
        raise BenchError(str(error))


# Block runs

def supply_tag(supply):
    return f"{supply:.1f}".replace(".", "v")


def schmitt_runs(folder, temperatures, supply):
    name = f"schmitt_{supply_tag(supply)}"
    steps = "".join(SCHMITT_STEP.format(temp=t, low=SCHMITT_RANGE_V[0], high=SCHMITT_RANGE_V[1], half=supply / 2)
                    for t in temperatures)
    text = spice.deck(f"Gunlek model: Schmitt thresholds over temperature, vdd {supply:g} V",
                      SCHMITT_DECK.format(steps=steps), params={"supply": supply})
    log = run(folder, name, text)
    if "schmitt: FAILED" in log:
        raise BenchError(f"{name}.sp: a threshold was not found")
    values = values_of(folder, name)
    rise = [need(values, f"vth_rise_at_{t}", f"{name}.log") for t in temperatures]
    fall = [need(values, f"vth_fall_at_{t}", f"{name}.log") for t in temperatures]
    if not all(0 < low < high for low, high in zip(fall, rise)):
        raise BenchError(f"{name}.log: a threshold is missing or VTH- is not below VTH+")
    return rise, fall


def mirror_runs(folder, temperatures, thresholds, supply):
    """Gain, load and the bias of s with out at VTH+ and the load current through it."""
    name = f"mirror_{supply_tag(supply)}"
    steps = "".join(MIRROR_STEP.format(temp=t, vth=vth, guess=vth / (trips.NOMINAL_GAIN * LOAD_GUESS_OHM),
                                       iterations=MIRROR_ITERATION * MIRROR_ITERATIONS)
                    for t, vth in zip(temperatures, thresholds))
    text = spice.deck(f"Gunlek model: mirror and load at the trip current, vdd {supply:g} V",
                      MIRROR_DECK.format(steps=steps), params={"supply": supply, "vth": thresholds[0]})
    run(folder, name, text)
    values = values_of(folder, name)
    rows = []
    for t, vth in zip(temperatures, thresholds):
        sink = need(values, f"mirror_sink_at_{t}", f"{name}.log")
        output = need(values, f"mirror_iout_at_{t}", f"{name}.log")
        load = need(values, f"mirror_iload_at_{t}", f"{name}.log")
        if not (sink > 0 and output > 0 and load > 0):
            raise BenchError(f"{name}.log: at {t} degC the mirror carries no forward current")
        if abs(output / load - 1) > MIRROR_MATCH:
            raise BenchError(f"{name}.log: at {t} degC the output current is {output / load:.4f} times the load's")
        rows.append({"temp_c": t, "supply_v": supply, "sense_a": sink, "output_a": output, "gain": output / sink,
                     "load_ohm": vth / load, "s_v": need(values, f"mirror_s_at_{t}", f"{name}.log"),
                     "vb_v": need(values, f"mirror_vb_at_{t}", f"{name}.log")})
    return rows


def dac_runs(folder, temperatures, biases, supply):
    """Unit and switch currents with s and d held at the bias of s at a trip."""
    name = f"dac_{supply_tag(supply)}"
    steps = "".join(DAC_STEP.format(temp=t, code=code, bias=bias)
                    for t, bias in zip(temperatures, biases) for code in DAC_CODES)
    text = spice.deck(f"Gunlek model: unit and switch leakage over temperature, vdd {supply:g} V",
                      DAC_DECK.format(drive=code_drive("supply"), steps=steps), params={"supply": supply, "code": 0})
    run(folder, name, text)
    values = values_of(folder, name)
    rows = []
    for t in temperatures:
        currents = [need(values, f"dac_is_at_{t}_code{code}", f"{name}.log") for code in DAC_CODES]
        try:
            rows.append({"temp_c": t, "supply_v": supply, **trips.fit_dac(DAC_CODES, currents)})
        except trips.TripError as error:
            raise BenchError(f"{name}.log: at {t} degC {error}")
    return rows


def block_runs(folder, temperatures, supply):
    """Every block quantity at one supply over temperature, one row a temperature."""
    rise, fall = schmitt_runs(folder, temperatures, supply)
    mirror = mirror_runs(folder, temperatures, rise, supply)
    dac = dac_runs(folder, temperatures, [row["s_v"] for row in mirror], supply)
    return [{**held, **leaking, "vth_rise_v": r, "vth_fall_v": f}
            for held, leaking, r, f in zip(mirror, dac, rise, fall)]


def fit(rows, supply):
    """The model's parameters from the block runs."""
    temperatures = [row["temp_c"] for row in rows]
    supplies = [row["supply_v"] for row in rows]

    def column(name):
        return [row[name] for row in rows]

    try:
        gain, junctions = trips.fit_gain(temperatures, supplies, column("sense_a"), column("output_a"),
                                         column("unit_a"))
        fitted = {"leakage": leakage.fit_unit_current(temperatures, supplies, column("unit_a")),
                  "switch": trips.fit_smooth(temperatures, supplies, column("switch_a"), logarithmic=True,
                                             name="the switch leakage"),
                  "switch_off": trips.fit_smooth(temperatures, supplies, column("off_a"), signed=True),
                  "gain": gain, "junctions": junctions,
                  "load": trips.fit_smooth(temperatures, supplies, column("load_ohm"), logarithmic=True),
                  "vth_rise": trips.fit_smooth(temperatures, supplies, column("vth_rise_v")),
                  "vth_fall": trips.fit_smooth(temperatures, supplies, column("vth_fall_v"))}
        points = {row["temp_c"]: row["unit_a"] for row in rows if row["supply_v"] == supply}
        fitted["single_activation"] = leakage.fit_single_activation(FIT_POINTS_C, [points[t] for t in FIT_POINTS_C])
    except (leakage.FitError, trips.TripError, ValueError, KeyError) as error:
        raise BenchError(f"the fit failed: {error}")
    fitted["block_runs"] = rows
    return fitted


def single_activation_error(fitted):
    """Trip of code 0 with one activation energy, minus the JUNCAP2 form's."""
    die = trips.Die(fitted)
    single = trips.Die(fitted)
    single.unit_current = lambda t, supply_v=None: leakage.single_activation_current(t, fitted["single_activation"])
    return single.trip(0) - die.trip(0)


def netlist_source(netlist):
    missing = spice.missing_extractions(netlist)
    return f"schematic of {', '.join(missing)}" if missing else "extracted core"


# Transistor runs

def code_sweeps(folder):
    steps = "".join(SWEEP_STEP.format(code=code, low=low, high=high, step=SWEEP_STEP_C)
                    for code, (low, high) in SWEEPS.items())
    first = next(iter(SWEEPS))
    text = spice.deck("Gunlek model: trip points on transistors", SWEEP_DECK.format(steps=steps),
                      top=True, params={"code": first})
    run(folder, "sweeps", text)
    supply = need(values_of(folder, "sweeps"), "vdd_v", "sweeps.log")
    found = {}
    for code, span in SWEEPS.items():
        path = os.path.join(folder, f"code{code}.dat")
        try:
            found[code] = measure.trip_point(measure.read_table(path), supply, True, path=f"code{code}.dat", span=span)
        except measure.MeasureError as error:
            raise BenchError(str(error))
    return found


def noise_run(folder, die, code, supply):
    """Output noise at the Schmitt input half a degree above the rising trip, flag high."""
    temperature = die.trip(code) + 0.5
    text = spice.deck("Gunlek model: noise at the Schmitt input near the trip",
                      NOISE_DECK.format(code=code, drive=code_drive(), temp=f"{temperature:.3f}",
                                        low=noise.BAND_HZ[0], high=noise.BAND_HZ[1]))
    log = run(folder, "noise", text)
    values = values_of(folder, "noise")
    spectrum = measure.read_table(os.path.join(folder, "noise_spectrum.dat"))
    try:
        if not need(values, "noise_flag_v", "noise.log") > supply / 2:
            raise BenchError("noise.log: the flag is low half a degree above the model's trip")
        return noise.estimate(log, values, spectrum, die, code, temperature)
    except noise.NoiseError as error:
        raise BenchError(str(error))


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Gunlek model bench")
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the block runs at 150 degC alone, for the mismatch population")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)", file=sys.stderr)
        return 2
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: cannot read the corner's supply: {error}", file=sys.stderr)
        return 1
    problem = spice.core_problem("model", os.environ["SIGNOFF_NETLIST"])
    if problem:
        print(problem, file=sys.stderr)
        return 1

    try:
        if options.blocks_only:
            row = block_runs(folder, [150], supply)[0]
            print_figures({"unit_current_150_pa": 1e12 * row["unit_a"], "switch_current_150_pa": 1e12 * row["switch_a"],
                           "gain_150": row["gain"], "load_150_mohm": 1e-6 * row["load_ohm"],
                           "vth_rise_150_v": row["vth_rise_v"], "vth_fall_150_v": row["vth_fall_v"],
                           "s_150_v": row["s_v"]})
            return 0

        # Fit the model to the block runs at every supply
        supplies = sorted(set(SUPPLIES_V) | {supply})
        rows = [row for level in supplies for row in block_runs(folder, GRID_C, level)]
        fitted = fit(rows, supply)
        fitted.update(corner=os.environ.get("SIGNOFF_CORNER", "unknown"), vdd_v=supply, supplies_v=supplies,
                      netlist=netlist_source(os.environ["SIGNOFF_NETLIST"]))
        die = trips.Die(fitted)
        rising = die.trips()
        falling = die.trips(rising=False)
        code = trips.search(rising)
        if code is None:
            raise BenchError("the model finds no code whose rising trip lies above 150 degC")
        single_error = single_activation_error(fitted)
        ends = {end: die.trip(code, supply_v=end) for end in (min(SUPPLIES_V), max(SUPPLIES_V))}

        # Compare with the transistors
        measured = code_sweeps(folder)
        errors = {number: rising[number] - trip for number, trip in measured.items()}
        worst = max(errors.values(), key=abs)

        # Estimate the chatter risk at the trimmed code
        chatter = noise_run(folder, die, code, supply)
    except (BenchError, trips.TripError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        print("model: FAILED, no figures printed", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(parameters.document(fitted), handle, indent=1)
        handle.write("\n")

    figures = {"trip_error_c": worst}
    for number, error in errors.items():
        figures[f"trip_transistor_code{number}_c"] = measured[number]
        figures[f"trip_error_code{number}_c"] = error
    for number, trip in enumerate(rising):
        figures[f"trip_model_code{number}_c"] = trip
    figures.update({
        "trim_code": code, "trim_trip_c": rising[code], "release_model_trim_c": falling[code],
        "hyst_model_trim_c": rising[code] - falling[code],
    })
    for end, trip in ends.items():
        figures[f"trim_trip_{supply_tag(end)}_c"] = trip
    figures.update({
        "unit_diffusion_150_pa": 1e12 * fitted["leakage"]["diffusion_a"],
        "unit_generation_150_pa": 1e12 * fitted["leakage"]["generation_a"],
        "unit_area_bandgap_v": fitted["leakage"]["area_bandgap_v"],
        "unit_generation_bandgap_v": fitted["leakage"]["generation_bandgap_v"],
        "unit_generation_supply": fitted["leakage"]["generation_supply"],
        "unit_fit_residual_pct": fitted["leakage"]["residual_pct"],
        "dac_fit_residual_pct": max(row["dac_residual_pct"] for row in rows),
        "switch_150_pa": float(1e12 * die.switch_current(150.0)),
        "switch_supply_ln_per_v": fitted["switch"]["supply"] / leakage.SUPPLY_SCALE_V,
        "switch_fit_residual_pct": fitted["switch"]["residual_pct"],
        "switch_off_150_pa": float(1e12 * die.off_current(150.0)),
        "switch_off_fit_residual_pct": fitted["switch_off"]["residual_pct"],
        "single_ea_ev": fitted["single_activation"]["activation_ev"],
        "single_ea_error_code0_c": single_error,
        "gain_150": float(die.gain(150.0)),
        "junctions_k": float(die.junctions()),
        "gain_fit_residual_pct": fitted["gain"]["residual_pct"],
        "load_150_mohm": float(1e-6 * die.load(150.0)),
        "load_fit_residual_pct": fitted["load"]["residual_pct"],
        "vth_rise_150_v": float(die.threshold(150.0)),
        "vth_fall_150_v": float(die.threshold(150.0, rising=False)),
        "vth_fit_residual_pct": max(fitted["vth_rise"]["residual_pct"], fitted["vth_fall"]["residual_pct"]),
        "s_trip_150_v": next(row["s_v"] for row in rows if row["temp_c"] == 150 and row["supply_v"] == supply),
    })
    figures.update(chatter)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
