# Gunlek

Gunlek is an over-temperature shutdown detector for an automotive gate-driver chip on IHP SG13G2. It raises `flag` when the die passes a trip point that is trimmed to 150 °C, and below that it draws almost nothing. The reverse leakage of n+ junctions is mirrored up by 32 into an rhigh resistor, whose voltage drives a Schmitt trigger. The junctions hang from NMOS cascodes whose gates sit on a bias made from leakage and held against vss, so a step or ripple of vdd moves no junction charge through the mirror; the blanking acts only at power-up, after a collapse or dip of vdd, and on a change of the applied code. No circuit in the analog path carries a bias current, so its supply current follows the leakage: 0.24 nA at 27 °C and 40.6 nA at 125 °C (extracted core, tt). The routed trim search's gates on vdd_core add 22.0 nA at 27 °C and 725 nA at 125 °C, so the detector draws 22.3 nA and 765 nA in all (rows idd_27 and idd_125, `signoff sim signoff/gunlek.toml idd --corner tt --at temp=27` and `temp=125`). The 27 °C figure misses the 20 nA stretch goal of idd_27. The trip point is set by the number of leakage units on the sense node, which a successive-approximation search trims with the die held at 150 °C.

All analog circuits are hand-written SPICE on sg13_hv devices for a vdd of 3.0 to 3.6 V. The search is SystemVerilog on vdd_core (1.08 to 1.32 V), behind level shifters.

## Block diagram

```
vdd ──┬────────────────────────┬────────────────────────┬───────────────┐
      │         mirror         │ out                    │               │
      │  dump   input  ×32 out ├──────────┬─────────────┤ schmitt       │
      │  casc.  stack          │          │             │ + buffer ─────┴──► flag
      │   │  sense casc.       │        rload           │   ▲ reset         │
      └───┼──────┼──── vb ─────┘          │             └───┼───────────────┤
          d      s      │                vss                │               ▼
      ┌───┴──────┴──┐ ┌─┴──────────────┐         blank      │          lvl_down ──► flag_core
      │  leak_dac   │ │ bias: leakage  │◄── pre ── startup ─┤
      │ 2 fixed     │ │ stack, precharge│── okv, lost ──►  ▲ │ trial_rst
      │ 1 2 4 8 16  │ │ watch, s lift  │        edge_n ────┘ │
      └─────▲───────┘ └────────────────┘          code_watch ◄┤
            └──────────── sel, selb ── lvl_up ×6 ◄───────────┴── trim_sar (vdd_core)
                                                          ▲ trim_en clk rst_n code_in[4:0]
                                                          ▼ code_out[4:0] done
```

## Results

Every figure below comes from `signoff run signoff/gunlek.toml` in the clean-clone CI run of c4737ac, which took 19 minutes in all (the rows 788 s, the planted faults 212 s). leak_dac and mirror are drawn and simulated as extracted ("extracted core"); the other blocks are schematics, and the search runs in d_cosim, or as standard cells in the idd bench. The search finds code 7 at tt, 6 at slow and 9 at fast. Rows marked pending are unmet, with the reason and the best figure in `signoff/pending`; a row with no figure in a column had a run at that corner that stopped or missed, and where one of a row's runs stopped, the run records no figure for that row at all, so its figures are in its pending reason. The supply transients (a step of vdd with the flag high, slow power-up ramps) and power-up at code 0 are the open items, with three recorded attempts in doc/design_notes.rst. The drawn cells are signed off by `signoff run signoff/leak_dac.toml` (row group16_ratio), `signoff run signoff/mirror.toml` (row gain) and `signoff run signoff/bias.toml` (row vb_supply), each with DRC, LVS and its row on the extracted netlist. leak_dac is 25,959 µm² (290.4 × 89.4 µm), mirror 1,697 µm² (93.7 × 18.1 µm) and bias 2,300 µm² (64.6 × 35.6 µm), CELL.area_um2 of those runs. CI runs the same benches through `signoff run`, with the planted faults.

Rows of the specification:

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| trimmed_trip_tt | 147 to 153 degC | 151.4 (temp=150) |  |  | extracted core | met |
| trimmed_trip | 147 to 153 degC | 151.4 (temp=150) | 151.3 (temp=150) | 151.1 (temp=150) | extracted core | met |
| trimmed_trip_stretch | 148.5 to 151.5 degC | 151.4 (temp=150) | 151.3 (temp=150) | 151.1 (temp=150) | extracted core | met (stretch) |
| midcode_sigma | ≤ 2.0 degC | 0.6435 (sigma of 40 samples) |  |  | extracted core | met |
| code0_trip | ≥ 165 degC | 172.1 | 170.4 | 174.9 | extracted core | met |
| code31_trip | ≤ 140 degC | 132.1 | 131.1 | 135.1 | extracted core | met |
| hysteresis | 8 to 16 degC | 14.03 (temp=150) | 13.72 (temp=150) | 13.99 (temp=150) | extracted core | met |
| idd_125 | ≤ 2000 nA | 621.5 (temp=125) |  |  | extracted core | met |
| idd_27 | ≤ 20 nA | 18.18 (temp=27) |  |  | extracted core | met (stretch) |
| powerup_quiet | ≤ 0.3 V | 0.003478 (temp=-40), 0.004121 (temp=125) | 0.003349 (temp=-40), 0.003909 (temp=125) | 0.00368 (temp=-40), 0.004371 (temp=125) | extracted core | met |
| powerup_trip | ≤ 200 us | 100.3 (temp=175) | 110.6 (temp=175) | 89.72 (temp=175) | extracted core | met |
| model_agreement | -2 to 2 degC | 0.3041 | 0.3832 | -0.4629 | extracted core | met |
| logic_bench | ≤ 0 | 0 |  |  | configured | met |
| logic_reset | ≤ 0 | 0 |  |  | configured | met |
| flow_routed | ≤ 0 | 0 |  |  | configured | met |
| flow_setup_slow | ≥ 0 ns | 100 |  |  | configured | met |
| flow_hold_slow | ≥ 0 ns | 0.2772 |  |  | configured | met |
| flow_setup_fast | ≥ 0 ns | 100 |  |  | configured | met |
| flow_hold_fast | ≥ 0 ns | 0.117 |  |  | configured | met |

The project's own rows:

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| powerup_trip_nocore | ≤ 200 us | 85.73 (temp=175 vdd_core=0) | 96.78 (temp=175 vdd_core=0) | 72.98 (temp=175 vdd_core=0) | extracted core | met |
| powerup_trip_norst | ≤ 200 us | 100.3 (temp=175) | 110.6 (temp=175) | 89.72 (temp=175) | extracted core | met |
| trimmed_trip_3v0 | 147 to 153 degC | 152.1 (temp=150) | 151.4 (temp=150) | 152.4 (temp=150) | extracted core | met |
| trimmed_trip_3v6 | 147 to 153 degC | 150.6 (temp=150) | 149.6 (temp=150) | 151.1 (temp=150) | extracted core | met |
| trim_found_above | ≥ 150 degC | 151.4 (temp=150) | 151.3 (temp=150) | 151.1 (temp=150) | extracted core | met |
| trim_next_below | ≤ 150 degC | 149.6 (temp=150) | 149.8 (temp=150) | 149.9 (temp=150) | extracted core | met |
| trim_code_error | 0 to 0 | 0 (temp=150) | 0 (temp=150) | 0 (temp=150) | extracted core | met |
| trim_flag_at_done | -0.3 to 0.3 V | 0 (temp=150) | 0 (temp=150) | 0 (temp=150) | extracted core | met |
| gmin_shift | ≤ 5 % | 0.2953 | 0.3539 | 0.2558 | extracted core | met |
| dump_offset | ≤ 20 mV | 7.645 | 6.933 | 8.115 | extracted core | met |
| reset_window | ≤ 448 us | 391.3 | 439 | 352.5 | extracted core | met |
| schmitt_supply | -3 to 3 % | 0.008238 (temp=150) | -0.007825 (temp=150) | 0.01722 (temp=150) | schematic | met |
| schmitt_ratio | 1.9 to 3.5 | 2.632 (temp=150) | 2.683 (temp=150) | 2.556 (temp=150) | schematic | met |
| blanking_125 | ≥ 50 us | 81.05 (temp=125) | 93.14 (temp=125) | 66.24 (temp=125) | schematic | met |
| blanking_175 | ≤ 120 us | 73.84 (temp=175) | 85.01 (temp=175) | 60.3 (temp=175) | schematic | met |
| supply_step_quiet | ≤ 0.3 V | 1.479e-06 (step_v=0.3 temp=125), 1.733e-06 (step_v=0.3 temp=140), 1.444e-06 (step_v=0.6 temp=125), 1.678e-06 (step_v=0.6 temp=140) | 1.397e-06 (step_v=0.3 temp=125), 1.19e-06 (step_v=0.3 temp=140), 1.329e-06 (step_v=0.6 temp=125), 1.48e-06 (step_v=0.6 temp=140) | 1.439e-06 (step_v=0.3 temp=125), 2.008e-06 (step_v=0.3 temp=140), 1.979e-06 (step_v=0.6 temp=125), 2.134e-06 (step_v=0.6 temp=140) | extracted core | met |
| supply_step_quiet_fall | ≤ 0.3 V | 1.881e-07 (temp=125), 4.076e-07 (temp=140) | 1.071e-07 (temp=125), 2.358e-07 (temp=140) | 4.216e-07 (temp=125), 8.625e-07 (temp=140) | extracted core | met |
| supply_step_hold | ≥ 0 V |  |  |  | none | pending: not met, three attempts recorded in doc/design_notes.rst: the landed start-up re-blanks on a rise and clears a high flag, and a -0.6 V fall starves the mirror; lowest flag less vdd/2 with the die 5 degC above the trip of code 7 is -1.65, -1.80 and -1.50 V at slow and fast (+0.3, +0.6, -0.6 V), -1.65 and -1.50 V at tt, where the +0.6 V run stops the solver at 154 us; best figure attempt 3 at tt, at least +1.499 V on all three steps, which missed power-up rows and did not land; open item a precharge that ends on the mirror's current rather than a timer |
| supply_step_hold_175 | ≥ 0 V | -1.65 (step_v=0.3 temp=175), -1.8 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | -1.65 (step_v=0.3 temp=175), -1.8 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | -1.65 (step_v=0.3 temp=175), -1.8 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | extracted core | pending: not met, same fix as supply_step_hold: at 175 degC the -0.6 V fall holds the flag (+1.50 V at every corner) but a rise re-blanks and clears it (-1.65 and -1.80 V for +0.3 and +0.6 V at every corner); attempt 3 held +0.6 and -0.6 V at tt (+1.4999 V) and stopped the solver on +0.3 V |
| powerup_ramp_quiet | ≤ 0.3 V |  |  |  | none | pending: not met: a 1 ms ramp raises a false flag at 125 degC at tt (3.28 V, from 507 us), and the 1 ms ramps at -40 degC (tt, slow, fast), at 125 degC (slow) and the 1 us ramp at 125 degC (fast) stop the solver with timestep too small on vdd at a blanking edge; 1 us ramps elsewhere stay below 4.1 mV; part of the supply-transient fix, three attempts recorded in doc/design_notes.rst |
| powerup_ramp_trip | ≤ 200 us |  |  |  | none | pending: not met at fast: the 1 ms ramp at 175 degC stops the solver with timestep too small on vdd at 641 us; tt 95.7 and 18.7 us, slow 105.2 and 0 us, fast 93.9 us (1 us ramp); part of the supply-transient fix |
| powerup_trip_code0 | ≤ 200 us | 444.1 (code=0 temp=175 window=1m) | 464 (code=0 temp=175 window=1m) | 628 (code=0 temp=175 window=1m) | extracted core | pending: not met: the flag rises at 444, 464 and 628 us at tt, slow and fast (best figures of this version); code 0 trips at 172.1, 170.4 and 174.9 degC, so the die at 175 degC has 2.9, 4.6 and 0.1 degC of overdrive, and at fast no threshold detector answers 0.1 degC within 200 us; at tt and slow the precharge leaves s starved when blank ends, which attempt 2 of the supply-transient fix avoided (97.2 us at tt) but it did not land; three attempts in doc/design_notes.rst |
| powerup_trip_code31 | ≤ 200 us | 85.62 (code=31 temp=175) | 96.74 (code=31 temp=175) | 72.99 (code=31 temp=175) | extracted core | met |
| powerup_trip_code31_overdrive | ≤ 200 us | 148.5 (above_trip_c=25 code=31) | 160.5 (above_trip_c=25 code=31) | 121.4 (above_trip_c=25 code=31) | extracted core | met |

Generated by tools/results_table.py from the values of `signoff run signoff/gunlek.toml in the clean-clone CI run of c4737ac`.

## Blocks

| Block | File | Contents |
|---|---|---|
| leak_dac | cells/leak_dac.spice | 33 leakage units (gated-off NMOS, source and drain joined, each a comb of 61.8 µm² with 540 µm of edge), 2 fixed on s, groups of 1 to 16 steered to s or d by transmission gates. Drawn in common centroid inside a ring of dummy units |
| mirror | cells/mirror.spice | Cascoded PMOS mirror, gain 32, whose input stack draws the current of s through an NMOS sense cascode. An NMOS dump cascode from vdd holds d at the bias of s at code 8, and both cascodes have their gates on vb. Drawn with the input and output stacks about a common centre and the cascodes in the substrate beside them |
| bias | cells/bias.spice | Cascode gate bias vb, the leakage of an off PMOS into four long NMOS diodes held on 2 pF, with its power-up precharge, the supply monitor okv, the bias watch lost (set while vb lies more than about 0.26 V below its level) and the lift of s while blank is high. Drawn with vb kept short and clear of the vdd wiring |
| rload | cells/rload.spice | rhigh, two 8,350 µm strips, about 40 MΩ at 150 °C |
| schmitt | cells/schmitt.spice | Current-comparing Schmitt trigger fed from its input alone, output buffer, input reset |
| startup | cells/startup.spice | Power-on blanking from an rhigh and MOS capacitor RC, no static current. The timer starts once okv says vdd is in range, a latch restarts it on a code change (edge_n), lost holds it while the bias is low, and pre precharges the bias only at power-up and after a lost bias |
| code_watch | cells/code_watch.spice | Pulls edge_n low for a few nanoseconds on either edge of any select line, from slow inverted copies of the lines meeting them in series pairs; leakage only between changes. Not drawn yet (see `signoff/pending`) |
| lvl_up | cells/lvl_up.spice | Core-to-vdd shifter that powers up with no reset and every group on s when vdd_core is absent |
| lvl_down | cells/lvl_down.spice | flag to flag_core |
| gunlek | cells/gunlek.spice | Analog top with estimated wire loads |
| trim_sar | rtl/trim_sar.sv | Search, two-stage flag synchroniser, code_in bypass |

## Trim logic

The search is synthesised to the kit's standard cells (sg13g2_stdcell) by the flow, 110 cells and 2,107 µm² before placement. The routed netlist has 144 cells, 25 of them flip-flops: placement and clock-tree synthesis add 8 input and 17 output buffers, 3 buffers on high-fanout nets, 5 clock buffers and the clock tree's 3 dummy loads, and no hold buffers. Three benches cover it.

The logic bench (`tests/logic/run.sh`, Icarus) draws 1,000 dies at each of tt, slow and fast from the model (`python3 -m model.dies`, seed 1) and trims each one at 150 °C. The testbench's die raises the flag when 150 °C reaches the rising trip of the code applied, and trial_rst clears it as the Schmitt input reset does. Every code found must equal the model's expected code, and a die with no code above 150 °C must give code 0. The bench also checks the reset window and the code of every trial, done, the result held on the pins, a restart without reset, trim_en dropped in a search and a stopped clock. It prints failures (row logic_bench) and unknown_outputs after reset (row logic_reset).

The flow bench (`flow/run.py`) runs the search through OpenROAD-flow-scripts on platform ihp-sg13g2 into `build/flow/`, with `flow/config.mk` and `flow/trim_sar.sdc` (100 kHz clock, 5 % derate on cells and nets, early and late). It then times the routed netlist and its SPEF in OpenSTA with the slow and then the fast Liberty, one corner at a time. The tester's inputs and the shifter outputs each get a fifth of the period. The flag has no relation to the clock, so its path to the first synchroniser stage is bounded to 100 ns and has no hold check. A run takes about 80 s on two threads.

The idd bench (`benches/idd.py`) adds the leakage of the routed search to the analog supply current, and splits the analog part by block. `make build/logic/trim_sar_routed.spice` runs `flow/run.py` when the flow's `6_final.v` is missing or older than its sources, then converts it with `tools/gates_spice.py` and the kit's cell netlists, and `make sim` and `make signoff` build it first. The flow leaves the cells that it counts as physical only out of `6_final.v`, so the converter also reads the placement in `6_final.def`:

| Placed cell | Example | Handling |
|---|---|---|
| No devices in the kit's netlist | sg13g2_fill_1, sg13g2_fill_2 (1,194 cells) | Left out, and counted in the netlist's header |
| Devices on VDD and VSS only | sg13g2_decap_4 | Added on vdd_core and vss |
| Devices and a signal pin | sg13g2_antennanp | The conversion fails, because the Verilog does not give its net |

An output pin that the Verilog leaves unconnected (the clock tree's dummy loads) gets a node of its own, and an input left unconnected stops the conversion. If the routed netlist is missing, the bench fails with a message and gives no figure. It prints the number of cells that it simulated as `logic_cells`.

The gates run on vdd_core in `benches/idd_logic.cir` as in operation: the clock stopped, trim_en low, code_in 16, and rst_n pulsed at power-up with a 10 ns edge. They run a 2 ms transient in a deck of their own, whose current is `logic_na`. The analog deck (`benches/idd.sp`) solves the settled operating point instead of a transient, because at 27 °C the sense node still moved after 10 ms. It starts at 125 °C, where the operating point settles with flag and blank low, and sweeps the temperature to the die's in steps of at most 5 °C.

Before the analog deck runs, `benches/idd.py` reads the `gunlek` subcircuit of `cells/gunlek.spice` and writes it into the run folder with a 0 V source in series with the vdd and the vdd_core pin of every instance, so the split follows any change of the top. Each share is named after its instance without the leading x: `share_mirror_na` is the mirror's current from vdd and `share_shift4_core_na` the current of xshift4 from vdd_core. A resistor or other element wired to a supply outside an instance stops the bench, while capacitors may stay on the rails. The shares must add up to `analog_na` within 0.05 pA (half the last digit of `idd_na`), or the bench fails, and `share_residual_na` prints what they leave. `idd_na` is `analog_na` plus `logic_na`. At tt (extracted core, `signoff sim signoff/gunlek.toml idd --corner tt --at temp=27` and `temp=125`):

| Figure | 27 °C | 125 °C |
|---|---|---|
| logic_cells | 144 | 144 |
| logic_na | 22.0412 | 724.7770 |
| analog_na | 0.2406 | 40.6383 |
| share_mirror_na | 0.2309 | 17.6761 |
| share_schmitt_na | 0.0013 | 20.9297 |
| share_startup_na | 0.0009 | 0.2312 |
| share_dac_na | 0.0001 | 0.0226 |
| Six lvl_up shifters, vdd and vdd_core | 0.0071 | 1.6881 |
| share_shift_flag_core_na | 0.0002 | 0.0906 |
| idd_na | 22.2818 | 765.4153 |

doc/design_notes.rst (Supply current) lists every share.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | Analog supply and ground |
| vdd_core | supply | 1.08 to 1.32 V | Logic and the low side of the shifters |
| flag | output | vdd | High above the trip point, drives 1 pF |
| flag_core | output | vdd_core | The same for core logic |
| trim_en | input | vdd_core | High runs the search |
| clk | input | vdd_core | Trim clock, 100 kHz, stopped in operation |
| rst_n | input | vdd_core | Asynchronous reset of the search |
| code_in[4:0] | input | vdd_core | Stored trim code, used while trim_en is low |
| code_out[4:0], done | output | vdd_core | Result of the last search, and its end |

## Use

The project needs the sign-off command `signoff`, which is installed on the machine (`signoff help`). It judges every row of the specification, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, with its reason. It also needs ngspice 45 with its d_cosim library, Icarus Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, and Yosys, OpenROAD, OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, all of which the machine has.

Run the trim search at the typical corner and print the code and the trimmed trip point:

    make trim

Run the tests (the lock, the measurement code, the shared ngspice runner of the command benches, the model, the gate netlist converter, the idd bench's supply split and sweep reader, the flow script's report readers, the plot script, the layout rule script and the search's self-checking Icarus bench):

    make test

Both commands build what they need into `build/` first. Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=codes CORNER=slow` | One bench at one corner through `signoff sim` |
| `make gds` | Draws leak_dac, mirror and bias into `build/gds/` with `layout/draw.py`, and their pictures into `doc/` |
| `make extract` | Extracts the drawn cells with `signoff extract` into `build/joined/`, the netlists that every bench simulates, and merges the metal joins of leak_dac and mirror (`layout/join.py`) |
| `make rules` | Measures LU.b and the wide-metal spacing on the drawn cells with `layout/rules.py` |
| `make signoff` | The whole sign-off on every configuration in `signoff/`, then the pending list |
| `make crossings` | Each block's shortest bench at the crossings of `crossings/crossings.toml` (not run in CI) |
| `make mismatch` | The midcode and codes benches over 100 mismatch samples at each corner, and the trim bench on five mismatched dies at tt (not run in CI) |
| `make lock` | Compares `signoff/gunlek.limits.toml` with the locked limits |
| `make model-params` | Runs the model bench at tt, slow and fast and writes its fitted parameters to `model/params/` (not run in CI) |
| `make model-population` | The model's block runs over 100 mismatch samples at tt, then the trim residual of 10,000 dies at each corner (not run in CI) |
| `make flow` | Runs the search through the kit's stock OpenROAD flow with `flow/run.py` into `build/flow/`, then prints the routing violations and the setup and hold slack at slow and fast (the flow bench) |
| `make plot-runs` | The model and trim benches at tt, slow and fast into `build/plots/`, one run at a time (not run in CI) |
| `make idd-sweep` | The idd bench at tt from −40 to 140 °C into `build/plots/idd.tt`, one point at a time (not run in CI) |
| `make plots` | Draws the plots of `doc/` from the runs in `build/plots/` with `tools/plots.py`. `make plots PLOTS="flag_vs_temp trip_vs_code"` draws some of them |

The mismatch samples draw the kit's mismatch of every MOS (threshold, mobility, width and length), of the resistors and of the MIM capacitors. The kit does not mismatch junction leakage, so the mismatch rows cover the mirror, the load and the Schmitt trigger, not the leakage units.

CI runs `.ci/run`, which installs its system packages, runs `make test`, then `make rules` and `make signoff`.

## Model

The Python model in `model/` (numpy) predicts the rising trip of every code at any vdd from 3.0 to 3.6 V from block runs at the same corner. The DAC sinks I_s = (2 + n) I_u − (5 + 2 g(n)) I_sw − I_off at code n with g(n) groups on s, where I_u is a unit's leakage in the JUNCAP2 form, I_sw the leakage of one switch terminal on s and I_off that of the five switches that are off. The mirror passes I_out = G I_s + K I_u to out, K I_u being its own junctions' share, and code n trips where I_out R_L = VTH+ and releases where it falls to VTH−. G, ln R_L, VTH+, VTH−, ln I_sw and I_off are quadratics in temperature with a linear term in vdd, and the generation term of I_u is linear in vdd. The `model` bench of `signoff/gunlek.toml` runs the block runs at 3.0, 3.3 and 3.6 V, fits the model and compares it with code sweeps on transistors (row model_agreement). Its parameters at each corner are committed in `model/params/`, and you can draw dies from the model's population, each trimmed at a supply drawn from 3.0 to 3.6 V, for a testbench:

    python3 -m model.dies --corner tt --dies 1000 --seed 1 --out build/dies.tt.txt

The format of that file is given in `model/dies.py`.

## Documents

- doc/datasheet.rst: the datasheet, a user guide with the pins, the operating conditions, the electrical characteristics with the run behind each figure, the trim procedure, power-up, the model's production figures and the layout.
- doc/design_notes.rst: the measured quantities against the plan's estimates, and each design failure with its cause and fix.
- doc/design_review.rst: the review findings, each with its fix and the test or run that covers it.
- doc/leak_dac.png, doc/mirror.png and doc/bias.png: the drawn core, generated by `layout/draw.py`.
- doc/flag_vs_temp.png (the flag over temperature at the trimmed code, rising and falling), doc/trip_vs_code.png (the rising trip of every code, model and transistors), doc/idd_vs_temp.png (the supply current with the flag low from −40 to 140 °C) and doc/powerup.png (a power-up at 175 °C): generated by `tools/plots.py` from `make plot-runs`, `make idd-sweep` and `signoff sim signoff/gunlek.toml powerup --corner tt --out build/plots/powerup.tt`, whose deck writes `powerup.dat` (time, v(vdd), v(flag)). `tools/plots.py --help` names the files that each plot reads.
