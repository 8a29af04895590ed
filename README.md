# Gunlek

Gunlek is an over-temperature shutdown detector for an automotive gate-driver chip on IHP SG13G2. It raises `flag` when the die passes a trip point that is trimmed to 150 °C, and below that it draws almost nothing. The reverse leakage of n+ junctions is mirrored up by 32 into an rhigh resistor, whose voltage drives a Schmitt trigger. No circuit in the analog path carries a bias current, so the supply current follows the leakage: 0.5 nA at 27 °C and 20 nA at 125 °C. The trip point is set by the number of leakage units on the sense node, which a successive-approximation search trims with the die held at 150 °C.

All analog circuits are hand-written SPICE on sg13_hv devices for a vdd of 3.0 to 3.6 V. The search is SystemVerilog on vdd_core (1.08 to 1.32 V), behind level shifters.

## Block diagram

```
vdd ──┬──────────────────┬────────────────────────┬───────────────┐
      │      mirror      │ out                    │               │
      │  dump  in  ×32   ├──────────┬─────────────┤ schmitt       │
      │  stack stack out │          │             │ + buffer ─────┴──► flag
      │   │     │  pre   │        rload           │   ▲ reset         │
      └───┼─────┼───▲────┘          │             └───┼───────────────┤
          d     s   │ pre_n        vss                │               ▼
      ┌───┴─────┴───┴──┐                     blank    │          lvl_down ──► flag_core
      │    leak_dac    │        startup ──────────────┤
      │ 2 fixed units  │                              │ trial_rst
      │ 1 2 4 8 16     │◄── sel, selb ── lvl_up ×6 ◄──┴── trim_sar (vdd_core)
      └────────────────┘                                  ▲ trim_en clk rst_n code_in[4:0]
                                                          ▼ code_out[4:0] done
```

| Block | File | Contents |
|---|---|---|
| leak_dac | cells/leak_dac.spice | 33 leakage units of 250 µm² each (gated-off NMOS, source and drain joined), 2 fixed on s, groups of 1 to 16 steered to s or d by transmission gates |
| mirror | cells/mirror.spice | Self-biased cascoded PMOS mirror, gain 32, with a replica stack for d and a switched precharge stack |
| rload | cells/rload.spice | rhigh, 27 MΩ at 150 °C |
| schmitt | cells/schmitt.spice | Current-comparing Schmitt trigger fed from its input alone, output buffer, input reset |
| startup | cells/startup.spice | Power-on blanking (T_b of 60 to 93 µs) from an rhigh and MOS capacitor RC, no static current |
| lvl_up | cells/lvl_up.spice | Core-to-vdd shifter that powers up with no reset and every group on s when vdd_core is absent |
| lvl_down | cells/lvl_down.spice | flag to flag_core |
| gunlek | cells/gunlek.spice | Analog top with estimated wire loads |
| trim_sar | rtl/trim_sar.sv | Search, two-stage flag synchroniser, code_in bypass |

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

## Results

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, which is installed on the machine (`signoff help`). It judges every row of the specification, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, with its reason. It also needs ngspice 45 with its d_cosim library, Icarus Verilog 13 and the IHP SG13G2 PDK under `$PDK_ROOT`, all of which the machine has.

Run the trim search at the typical corner and print the code and the trimmed trip point:

    make trim

Run the tests (the lock, the measurement code and the search's Icarus cases):

    make test

Both commands build what they need into `build/` first. Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=codes CORNER=slow` | One bench at one corner through `signoff sim` |
| `make signoff` | The whole sign-off on every configuration in `signoff/`, then the pending list |
| `make lock` | Compares `signoff/gunlek.limits.toml` with the locked limits |

CI runs `.ci/run`, which installs its system packages, runs `make test` and then `make signoff`.

## Documents

- doc/design_notes.rst: the measured quantities against the plan's estimates, and each design failure with its cause and fix.
- doc/design_review.rst: the review findings, each with its fix and the test or run that covers it.
