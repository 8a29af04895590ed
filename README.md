# Gunlek

Gunlek is an over-temperature shutdown detector for an automotive gate-driver chip on IHP SG13G2. It raises `flag` when the die passes a trip point that is trimmed to 150 °C, and below that it draws almost nothing. The reverse leakage of n+ junctions is mirrored up by 32 into an rhigh resistor, whose voltage drives a Schmitt trigger. The junctions hang from NMOS cascodes whose gates sit on a bias made from leakage and held against vss, so a step or ripple of vdd moves no junction charge through the mirror; the blanking acts only at power-up, after a collapse or dip of vdd, and on a change of the applied code. No circuit in the analog path carries a bias current, so its supply current follows the leakage: 31.5 nA at 125 °C (extracted core, tt). The routed trim search's gates on vdd_core add 725 nA at 125 °C, so the detector draws 756 nA in all (row idd_125 of the CI run). At 27 °C the idd bench gives no figure on this version (see `signoff/pending`); the earlier front end drew 22.3 nA there, 0.24 nA of it analog. The trip point is set by the number of leakage units on the sense node, which a successive-approximation search trims with the die held at 150 °C.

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

Every figure below comes from `signoff run signoff/gunlek.toml` in the clean-clone CI run of ce36c54, which took 1,497 s with an empty HOME and stopped after gunlek, whose core_late_quiet row failed at slow before it was listed in `signoff/pending`, so leak_dac and mirror did not run in it. The clean-clone CI run of 1490875, with that row pending and the same circuits and benches, passed in 1,351 s: bias, leak_dac and mirror end in SIGNOFF PASS and gunlek in SIGNOFF OPEN on its pending rows alone. leak_dac, mirror and bias are drawn and simulated as extracted ("extracted core"); the other blocks, code_watch among them, are schematics, and the search runs in d_cosim, or as standard cells in the idd bench. The search finds code 8 at tt, 6 at slow and 11 at fast. Rows marked pending are unmet, with the reason and the best figure in `signoff/pending`; a row with no figure in a column had a run at that corner that stopped or gave no value, and where one of a row's runs gave no value, the run records no figure for that row at all, so its figures are in its pending reason. The open items are power-up at code 0 (out of reach, with three recorded attempts), vdd_core arriving after vdd at the slow corner, and the idd bench's 27 °C point, which the operating-point sweep does not reach on this version (idd_27 is a stretch row and prints no figure). The drawn cells are signed off by `signoff run signoff/leak_dac.toml` (row group16_ratio), `signoff run signoff/mirror.toml` (row gain) and `signoff run signoff/bias.toml` (row vb_supply), each with DRC, LVS and its row on the extracted netlist. CI runs the same benches through `signoff run`, with the planted faults. The rows of the powerup bench run at code_in 16.

Rows of the specification:

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| trimmed_trip_tt | 147 to 153 degC | 150.3 (temp=150) |  |  | extracted core | met |
| trimmed_trip | 147 to 153 degC | 150.3 (temp=150) | 151.1 (temp=150) | 150.8 (temp=150) | extracted core | met |
| trimmed_trip_stretch | 148.5 to 151.5 degC | 150.3 (temp=150) | 151.1 (temp=150) | 150.8 (temp=150) | extracted core | met (stretch) |
| midcode_sigma | ≤ 2.0 degC | 0.7203 (sigma of 40 samples) |  |  | extracted core | met |
| code0_trip | ≥ 165 degC | 173.9 | 171.1 | 177.9 | extracted core | met |
| code31_trip | ≤ 140 degC | 132.4 | 128.6 | 136.6 | extracted core | met |
| hysteresis | 8 to 16 degC | 13.9 (temp=150) | 14.19 (temp=150) | 13.2 (temp=150) | extracted core | met |
| idd_125 | ≤ 2000 nA | 756.3 (temp=125) |  |  | extracted core | met |
| idd_27 | ≤ 20 nA |  |  |  | none | not measured |
| powerup_quiet | ≤ 0.3 V | 0.003256 (temp=-40), 0.002999 (temp=125) | 0.003086 (temp=-40), 0.002778 (temp=125) | 0.003463 (temp=-40), 0.003315 (temp=125) | extracted core | met |
| powerup_trip | ≤ 200 us | 95.4 (temp=175) | 107.4 (temp=175) | 80.47 (temp=175) | extracted core | met |
| model_agreement | -2 to 2 degC | -0.09381 | 0.06592 | -0.07518 | extracted core | met |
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
| powerup_trip_nocore | ≤ 200 us | 87.67 (temp=175 vdd_core=0) | 99.3 (temp=175 vdd_core=0) | 73.61 (temp=175 vdd_core=0) | extracted core | met |
| powerup_blank_end | ≤ 200 us | 115.4 (temp=-40), 83.39 (temp=125), 75.83 (temp=175) | 132 (temp=-40), 96.21 (temp=125), 87.67 (temp=175) | 94.83 (temp=-40), 68.12 (temp=125), 61.86 (temp=175) | extracted core | met |
| powerup_trip_norst | ≤ 200 us | 95.4 (temp=175) | 107.4 (temp=175) | 80.46 (temp=175) | extracted core | met |
| trimmed_trip_3v0 | 147 to 153 degC | 150.1 (temp=150) | 151.1 (temp=150) | 150.6 (temp=150) | extracted core | met |
| trimmed_trip_3v6 | 147 to 153 degC | 150.4 (temp=150) | 151.4 (temp=150) | 150.9 (temp=150) | extracted core | met |
| trim_found_above | ≥ 150 degC | 150.3 (temp=150) | 151.1 (temp=150) | 150.8 (temp=150) | extracted core | met |
| trim_next_below | ≤ 150 degC | 149.2 (temp=150) | 149.6 (temp=150) | 149.4 (temp=150) | extracted core | met |
| trim_code_error | 0 to 0 | 0 (temp=150) | 0 (temp=150) | 0 (temp=150) | extracted core | met |
| trim_flag_at_done | -0.3 to 0.3 V | 0 (temp=150) | 0 (temp=150) | 0 (temp=150) | extracted core | met |
| trim_exit_quiet | ≤ 0.3 V | 0 (temp=150) | 0 (temp=150) | 0 (temp=150) | extracted core | met |
| gmin_shift | ≤ 5 % | 0.248 | 1.696 | 0.088 | extracted core | met |
| dump_offset | ≤ 20 mV | 1.178 | 0.619 | 2.149 | extracted core | met |
| reset_window | ≤ 448 us | 75.08 | 66.45 | 91.77 | extracted core | met |
| schmitt_supply | -3 to 3 % | 0.008238 (temp=150) | -0.007825 (temp=150) | 0.01722 (temp=150) | schematic | met |
| schmitt_ratio | 1.9 to 3.5 | 2.782 (temp=150) | 2.872 (temp=150) | 2.666 (temp=150) | schematic | met |
| blanking_125 | ≥ 50 us | 82.77 (temp=125) | 95.18 (temp=125) | 67.78 (temp=125) | schematic | met |
| blanking_175 | ≤ 120 us | 75.58 (temp=175) | 87.11 (temp=175) | 61.82 (temp=175) | schematic | met |
| supply_step_quiet | ≤ 0.3 V | 3.16e-07 (step_v=0.3 temp=125), 5.415e-07 (step_v=0.3 temp=140), 4.696e-07 (step_v=0.6 temp=125), 7.026e-07 (step_v=0.6 temp=140) | 2.428e-07 (step_v=0.3 temp=125), 3.772e-07 (step_v=0.3 temp=140), 4.051e-07 (step_v=0.6 temp=125), 5.475e-07 (step_v=0.6 temp=140) | 5.272e-07 (step_v=0.3 temp=125), 9.671e-07 (step_v=0.3 temp=140), 6.716e-07 (step_v=0.6 temp=125), 1.118e-06 (step_v=0.6 temp=140) | extracted core | met |
| supply_step_quiet_fall | ≤ 0.3 V | 1.791e-07 (temp=125), 4.05e-07 (temp=140) | 9.831e-08 (temp=125), 2.258e-07 (temp=140) | 4.216e-07 (temp=125), 8.62e-07 (temp=140) | extracted core | met |
| supply_step_hold | ≥ 0 V | 1.5 (above_trip_c=5 step_v=0.3), 1.5 (above_trip_c=5 step_v=0.6), 1.5 (above_trip_c=5 step_v=-0.6) | 1.5 (above_trip_c=5 step_v=0.3), 1.5 (above_trip_c=5 step_v=0.6), 1.5 (above_trip_c=5 step_v=-0.6) | 1.5 (above_trip_c=5 step_v=0.3), 1.5 (above_trip_c=5 step_v=0.6), 1.5 (above_trip_c=5 step_v=-0.6) | extracted core | met |
| supply_step_hold_175 | ≥ 0 V | 1.5 (step_v=0.3 temp=175), 1.5 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | 1.5 (step_v=0.3 temp=175), 1.5 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | 1.5 (step_v=0.3 temp=175), 1.5 (step_v=0.6 temp=175), 1.5 (step_v=-0.6 temp=175) | extracted core | met |
| powerup_ramp_quiet | ≤ 0.3 V | 0.003424 (ramp=1u temp=-40), 0.003203 (ramp=1u temp=125), 0.002919 (ramp=1m temp=-40), 0.006235 (ramp=1m temp=125) | 0.003258 (ramp=1u temp=-40), 0.003035 (ramp=1u temp=125), 0.002747 (ramp=1m temp=-40), 0.004483 (ramp=1m temp=125) | 0.00363 (ramp=1u temp=-40), 0.003418 (ramp=1u temp=125), 0.003127 (ramp=1m temp=-40), 0.009079 (ramp=1m temp=125) | extracted core | met |
| powerup_ramp_near_trip | ≤ 0.3 V | 0.01225 (above_trip_c=-3 code=7 ramp=1m) | 0.007954 (above_trip_c=-3 code=7 ramp=1m) | 0.01956 (above_trip_c=-3 code=7 ramp=1m) | extracted core | met |
| powerup_ramp_trip | ≤ 200 us | 89.69 (ramp=1u temp=175), 0 (ramp=1m temp=175) | 101.3 (ramp=1u temp=175), 26.97 (ramp=1m temp=175) | 75.07 (ramp=1u temp=175), 0 (ramp=1m temp=175) | extracted core | met |
| powerup_trip_code0 | ≤ 200 us |  |  |  | none | pending: not met, out of reach by the analysis and three attempts in doc/design_notes.rst (Power-up at code 0): code 0 trips at 173.9, 171.1 and 177.9 degC on the extracted core at tt, slow and fast, so the die at 175 degC has 1.1 and 3.9 degC of overdrive at tt and slow and none at fast, and a threshold detector whose input settles with a 60 to 90 us time constant needs at least 5 degC to answer within 200 us; best figures of the sense front end 466 and 392 us at tt and slow (powerup_drive, extracted leak_dac, mirror and bias), no rise at fast |
| powerup_trip_code31 | ≤ 200 us | 87.67 (code=31 temp=175) | 99.3 (code=31 temp=175) | 73.61 (code=31 temp=175) | extracted core | met |
| powerup_trip_code31_overdrive | ≤ 200 us | 140.9 (above_trip_c=25 code=31) | 164.2 (above_trip_c=25 code=31) | 104.2 (above_trip_c=25 code=31) | extracted core | met |
| code_change_quiet | ≤ 0.3 V | 1.549e-06 (code_from=16), 1.55e-06 (code_from=31) | 1.041e-06 (code_from=16), 1.041e-06 (code_from=31) | 2.632e-06 (code_from=16), 2.633e-06 (code_from=31) | extracted core | met |
| core_late_quiet | ≤ 0.3 V | 1.55e-06 | 3 | 2.633e-06 | extracted core | pending: not met at slow: with vdd_core arriving 1 ms after vdd and the die 5 degC below the trip of code 7 (144.6 degC), the flag stays at 3.0 V after code 7 arrives; the code watch pulses edge_n and sets the restart latch, but the latch is cleared when rc passes about 1.72 V, 1.28 V below vdd, before the start-up stage flips at slow and 3.0 V, so no blanking follows (a run by hand of the CI deck with the start-up nodes saved); tt and fast met (1.5 uV); a clear on the stage's own output, tried once, stopped the start-up bench's restart at slow and 175 degC and was not landed |
| supply_ripple_hold | ≥ 0 V | 1.625 (above_trip_c=5 ripple_hz=1000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=1000 ripple_v=0.3), 1.625 (above_trip_c=5 ripple_hz=100000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=100000 ripple_v=0.3) | 1.625 (above_trip_c=5 ripple_hz=1000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=1000 ripple_v=0.3), 1.625 (above_trip_c=5 ripple_hz=100000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=100000 ripple_v=0.3) | 1.625 (above_trip_c=5 ripple_hz=1000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=1000 ripple_v=0.3), 1.625 (above_trip_c=5 ripple_hz=100000 ripple_v=0.1), 1.575 (above_trip_c=5 ripple_hz=100000 ripple_v=0.3) | extracted core | met |
| supply_ripple_quiet | ≤ 0.3 V | 1.098e-06 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.1), 2.153e-06 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.3), 1.099e-06 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.1), 2.159e-06 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.3) | 8.181e-07 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.1), 1.921e-06 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.3), 8.189e-07 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.1), 1.927e-06 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.3) | 1.891e-06 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.1), 2.9e-06 (above_trip_c=-5 ripple_hz=1000 ripple_v=0.3), 1.893e-06 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.1), 2.905e-06 (above_trip_c=-5 ripple_hz=100000 ripple_v=0.3) | extracted core | met |
| supply_step_small_quiet | ≤ 0.3 V | 7.366e-07 (below_trip_c=1 step_v=0.05), 8.807e-07 (below_trip_c=1 step_v=0.3), 4.601e-07 (below_trip_c=10 step_v=0.05), 5.994e-07 (below_trip_c=10 step_v=0.3) | 3.839e-07 (below_trip_c=1 step_v=0.05), 5.34e-07 (below_trip_c=1 step_v=0.3), 2.341e-07 (below_trip_c=10 step_v=0.05), 3.814e-07 (below_trip_c=10 step_v=0.3) | 1.755e-06 (below_trip_c=1 step_v=0.05), 1.892e-06 (below_trip_c=1 step_v=0.3), 1.14e-06 (below_trip_c=10 step_v=0.05), 1.271e-06 (below_trip_c=10 step_v=0.3) | extracted core | met |
| supply_dip_quiet | ≤ 0.3 V | 2.214e-06 (dip_v=1.5), 1.051e-06 (dip_v=2.5) | 1.742e-06 (dip_v=1.5), 7.351e-07 (dip_v=2.5) | 3.262e-06 (dip_v=1.5), 1.924e-06 (dip_v=2.5) | extracted core | met |

Generated by tools/results_table.py from the values of `signoff run signoff/gunlek.toml in the clean-clone CI run of ce36c54`.

## Blocks

| Block | File | Contents |
|---|---|---|
| leak_dac | cells/leak_dac.spice | 33 leakage units (gated-off NMOS, source and drain joined, each a comb of 61.8 µm² with 540 µm of edge), 2 fixed on s, groups of 1 to 16 steered to s or d by transmission gates. Drawn in common centroid inside a ring of dummy units |
| mirror | cells/mirror.spice | Cascoded PMOS mirror, gain 32, whose input stack draws the current of s through an NMOS sense cascode. An NMOS dump cascode from vdd holds d at the bias of s at code 8, and both cascodes have their gates on vb. Drawn with the input and output stacks about a common centre and the cascodes in the substrate beside them |
| bias | cells/bias.spice | Cascode gate bias vb, the leakage of an off PMOS into four long NMOS diodes held on 2 pF, with its power-up precharge, the supply monitor okv, the bias watch lost (set while vb lies more than about 0.26 V below its level) and the lift of s while blank is high. Drawn with vb kept short and clear of the vdd wiring |
| rload | cells/rload.spice | rhigh, two 8,350 µm strips, 40.5 MΩ at 150 °C (block bench at tt, CI run of ce36c54) |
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

Before the analog deck runs, `benches/idd.py` reads the `gunlek` subcircuit of `cells/gunlek.spice` and writes it into the run folder with a 0 V source in series with the vdd and the vdd_core pin of every instance, so the split follows any change of the top. Each share is named after its instance without the leading x: `share_mirror_na` is the mirror's current from vdd and `share_shift4_core_na` the current of xshift4 from vdd_core. A resistor or other element wired to a supply outside an instance stops the bench, while capacitors may stay on the rails. The shares must add up to `analog_na` within 0.05 pA (half the last digit of `idd_na`), or the bench fails, and `share_residual_na` prints what they leave. `idd_na` is `analog_na` plus `logic_na`. At tt and 125 °C (extracted core, row idd_125 of the CI run of ce36c54):

| Figure | 125 °C |
|---|---|
| logic_cells | 144 |
| logic_na | 724.7770 |
| analog_na | 31.4999 |
| share_mirror_na | 11.2388 |
| share_schmitt_na | 17.3089 |
| share_bias_na | 0.6824 |
| share_startup_na | 0.2293 |
| share_watch_na (code_watch) | 0.2183 |
| share_dac_na | 0.0433 |
| Six lvl_up shifters, vdd and vdd_core | 1.6882 |
| share_shift_flag_core_na | 0.0906 |
| idd_na | 756.2769 |

At 27 °C the bench refuses its run on this version (see `signoff/pending`).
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
- doc/flag_vs_temp.png (the flag over temperature at the trimmed code, rising and falling), doc/trip_vs_code.png (the rising trip of every code, model and transistors), doc/idd_vs_temp.png (the supply current with the flag low from 27 to 140 °C, of the earlier front end: the sweep of this version has no point under 100 °C, see `signoff/pending`) and doc/powerup.png (a power-up at 175 °C): generated by `tools/plots.py` from `make plot-runs`, `make idd-sweep` and `signoff sim signoff/gunlek.toml powerup --corner tt --out build/plots/powerup.tt`, whose deck writes `powerup.dat` (time, v(vdd), v(flag)). `tools/plots.py --help` names the files that each plot reads.
