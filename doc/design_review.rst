Design review
=============

The plan was reviewed before design work started, and a second reading of
the plan against the specification added four cases. Each finding below has
its failing case, its severity, the fix and the test or run that covers it.
Where the part that a test needs is not built yet, the row says so and the
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Slow corner, 150 °C: a trial released after 4 cycles while s still
       recovers from a group moved off d overshoots VTH+, and the search ends
       two codes low.
     - High
     - trial_rst covers the first 224 of 288 cycles, 5.1 τ_s at code 0 at
       the slow corner (τ_s measured at 439 µs), and the flag is sampled
       64 cycles after the release (see R15).
     - ``trimmed_trip`` at every corner. The trim bench prints the rising
       trip points of the found code and both neighbours, and the own rows
       ``trim_found_above`` and ``trim_next_below`` hold the result to the
       largest code that trips above 150 °C. ``search.dat`` in the run
       folder records out, flag and trial_rst over the whole search.
   * - R2
     - R_L sized at 27 °C leaves code 31 above 140 °C at the fast corner.
     - High
     - R_L is 27 MΩ at 150 °C (36 MΩ at 27 °C), sized for 9.5 units at the
       trip with the Schmitt trigger's VTH+ of 1.21 V.
     - ``block`` prints ``rl_150_mohm``. ``code0_trip`` and ``code31_trip``
       at every corner, with sweeps to 210 °C.
   * - R3
     - The trim span of ln(33/2)/slope is tight against the corner spread.
     - High
     - The typical trimmed code is centred (code 7, N = 9) by the measured
       slope, and VTH+ does not follow vdd (0.01 % over 3.0 to 3.6 V).
     - ``code0_trip`` and ``code31_trip`` at every corner, and ``block``
       prints ``slope_per_k``. ``make crossings`` ran the codes bench at the
       crossings of passives against transistors (see R19).
   * - R4
     - Blanking of 30 µs is shorter than the power-up decay at the slow
       corner and 125 °C.
     - Medium
     - The start-up RC gives T_b of 66 to 93 µs at 125 °C and 60 to 85 µs
       at 175 °C over the corners. All mirror PMOS share one well on vdd,
       which the mirror file states.
     - ``powerup_quiet`` at every corner, and the own rows ``blanking_125``
       and ``blanking_175``.
   * - R5
     - The Schmitt input stage draws 0.3 to 0.5 µA at 125 °C per unit W/L.
     - Medium
     - The Schmitt trigger compares two currents that both come from its
       input, through a 0.3/10 input device, so it draws about 5 nA at
       125 °C with the flag low.
     - ``idd`` prints ``share_schmitt_na`` beside ``idd_na``.
   * - R6
     - The idd bench measured vdd alone and the logic draws nothing in
       d_cosim.
     - Medium
     - ``idd_na`` is the current of vdd plus vdd_core, with the search as
       the 144 standard cells of its routed netlist held as in operation.
     - ``idd_125`` and ``idd_27``. The routed search's gates run in the
       idd bench's own gate deck and their
       current is in ``idd_na`` (the bench prints ``analog_na`` beside it).
   * - R7
     - A DC sweep after the transient restarts the logic, so the sweeps
       would judge the wrong code.
     - Medium
     - The tester in the trim bench writes code_out back to code_in and
       lowers trim_en. The bench decodes the DAC's select lines, refuses a
       code that differs from code_out and sweeps at the decoded code.
     - Own row ``trim_code_error`` (decoded code minus code_out) at every
       corner. The planted fault ``code_in_off_by_one`` makes it fail.
   * - R8
     - With rst_n never pulsed or vdd_core absent, trial_rst could start
       asserted and hold the flag low.
     - Medium
     - trial_rst is trim_en AND the window, the code is code_in while
       trim_en is low, and every shifter powers up with no reset and every
       group on s when both its inputs are low.
     - Own rows ``powerup_trip_norst`` and ``powerup_trip_nocore``, and
       Icarus case b in ``tests/logic``.
   * - R9
     - A model with one activation energy errs by 1.6 °C at code 0.
     - Medium
     - The model's leakage takes the JUNCAP2 form, fitted at 135, 150 and
       170 °C.
     - ``model_agreement`` at every corner, from the ``model`` bench. A
       single activation energy fitted at the same three temperatures puts
       code 0 0.70, 0.52 and 1.34 °C from the JUNCAP2 form at tt, slow and
       fast (design notes, "Model of errors and noise").
   * - R10
     - A gmin of 1e-15 S swamps a unit's 27 °C current.
     - Medium
     - Every run sets gmin to 1e-17 S, rshunt to 1e15 Ω and abstol to
       1 fA, against a measured unit current of 322 to 439 fA at 27 °C.
       Cutting gmin and rshunt tenfold moves the unit current by 0.26 to
       0.35 %.
     - Own row ``gmin_shift``, from the ``block`` bench: the unit current
       at 27 °C with gmin and rshunt cut tenfold.
   * - R11
     - The flag stays latched after the search when bit 0 tripped.
     - Medium
     - The search applies the result with one more 224-cycle reset window
       before done rises.
     - Own row ``trim_flag_at_done``: the flag as done rises, at every
       corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A vdd step inside 3.0 to 3.6 V charges the junction capacitance of s
       through the mirror input, and the mirrored transient raises the flag
       below 150 °C. Confirmed: at code 7 and 140 °C a 0.3 V step drives
       out from 0.50 V to 1.98 V and the flag rises. Only the 0.3 V step at
       125 °C stays quiet.
     - High
     - A rise detector in the start-up block asserts blank and pre_n again
       for T_b after any rise of about 0.08 V, so s recharges through the
       precharge stack with the Schmitt input held low.
     - Own row ``supply_step_quiet`` (0.3 and 0.6 V steps at 125 and
       140 °C) at every corner.
   * - 2
     - A six-transistor Schmitt trigger's VTH+ follows vdd, so a die trimmed
       at 3.0 V and used at 3.6 V trips outside 150 ±3 °C.
     - Medium
     - The Schmitt trigger compares two currents drawn from its input, so
       VTH+ moves 0.01 % over 3.0 to 3.6 V.
     - Own rows ``trimmed_trip_3v0`` and ``trimmed_trip_3v6`` at every
       corner, and ``schmitt_supply``.
   * - 3
     - The trimmed trip point is judged on the schematic, never on the
       extracted leak_dac and mirror with the search.
     - High
     - leak_dac and mirror are drawn by ``layout/draw.py``, and every bench
       of ``signoff/gunlek.toml`` simulates their extracted netlists. The
       trim bench refuses to run when the corner's netlist holds either of
       them as a schematic.
     - Every trim row at every corner, on the extracted core. Unit tests of
       ``trim.missing_extractions`` in ``tests/test_measure.py``.
   * - 4
     - A second search after clk stops and trim_en toggles returns the old
       code with done already high.
     - Medium
     - The sequencer and done are cleared asynchronously while trim_en is
       low, so a search starts with the first clock after trim_en rises.
       code_out holds the last result until the next search ends.
     - Icarus case c in ``tests/logic``: two searches at different die
       codes with the clock stopped between them and no rst_n pulse.

Review of the first circuit as built
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - tt, 160 °C, code 7, flag high: a vdd step from 3.0 to 3.3 V in
       10 µs re-blanked the Schmitt input and the flag was low for 285 µs.
     - High
     - Not fixed. Three attempts were built (design notes, "Supply
       transients"): a flag latch with a re-bias of s, a leakage-timed flag
       filter with a free Schmitt input, and the same filter with the
       landed blanking. None met every row at tt, so none landed.
     - Pending ``supply_step_hold``, with the three attempts' figures.
   * - R13
     - A step from 3.6 to 3.0 V left s above its bias, the mirror starved
       and the flag was low for 241 to 259 µs at every corner.
     - High
     - Not fixed. Attempt 1 added a fall detector and a re-bias switch that
       pulls s down while blank holds a high flag, and attempts 2 and 3 a
       filter that outlasts the starvation. Attempt 3 held the flag through
       the −0.6 V step at tt, and missed power-up rows.
     - Pending ``supply_step_hold`` and ``supply_step_quiet_fall``.
   * - R14
     - A 1 ms power-up ramp raised a false flag: 88 µs above 0.3 V at
       125 °C at tt, and 1073 µs at −40 °C at the slow corner.
     - High
     - Not fixed. Attempt 1 kept the rise detector armed during blanking,
       and attempts 2 and 3 held the timer with a slope detector while vdd
       rises faster than about 1 V/ms. All three kept 1 µs and 1 ms ramps
       quiet at tt, and all three stopped the solver on some slow ramps.
     - Own rows ``powerup_ramp_quiet`` and ``powerup_ramp_trip`` of the
       ``powerup_drive`` bench, pending with their figures.
   * - R15
     - d sat 0.13 V below s at code 8 and up to 0.44 V at code 0, and
       τ_s at code 0 at the slow corner exceeded a fifth of the 112-cycle
       window.
     - Medium
     - The replica stack is 2.3 times the input stack, which matches the
       current densities at code 8. A trial is 288 cycles, 224 of them
       reset, and the flag is sampled 64 cycles after the release.
     - Own rows ``dump_offset`` (at most 20 mV at code 8) and
       ``reset_window`` (τ_s at code 0 at most 448 µs), every corner. The
       ``block`` bench prints V(s) − V(d) and the off-switch current at
       codes 0, 8, 16 and 31.
   * - R16
     - The mismatch run varies no leakage unit, and nothing said so.
     - Medium
     - README.md and the design notes state which devices the mismatch
       runs vary, and the notes give the published die-level estimate that
       the model is to carry.
     - ``make mismatch``, recorded in the design notes, and ``make
       model-population``, whose dies carry the published estimate as a
       die-level leakage spread, labelled as one.
   * - R17
     - The steps from code 0 to 1 and 1 to 2 are 5.3 and 3.7 °C, so a die
       with 2.4 to 3.3 times the typical leakage trims outside ±3 °C.
     - Medium
     - None inside the specification's DAC. The model's population is to
       give the fraction of dies outside ±3 °C, and the datasheet the range
       of leakage over which ±3 °C holds.
     - ``make model-population`` gives the fraction of dies outside ±3 °C
       and the range of leakage over which ±3 °C holds, recorded in the
       design notes, and the datasheet ("Production figures") states the
       range of leakage over which the trimmed trip holds ±3 °C.
   * - R18
     - Power-up was judged at code 16 only.
     - Medium
     - The ``powerup_drive`` bench judges codes 0 and 31 at 175 °C and code
       31 25 °C above its own trip. Code 31 rises within 73 to 161 µs.
       Code 0 has only 0.1 to 4.6 °C of overdrive at 175 °C and rises after
       444 to 628 µs. At fast no detector answers 0.1 °C within 200 µs, and
       at tt and slow the precharge delays it, which attempt 2 of the
       supply-transient fix avoided at tt (design notes, "Power-up at the
       extreme codes").
     - Own rows ``powerup_trip_code31`` and
       ``powerup_trip_code31_overdrive``, met at every corner, and
       ``powerup_trip_code0``, pending with its figures.
   * - R19
     - Code 0 tripped at 165.1 °C at ff with wcs at 3.0 V, and code 31 at
       139.9 °C at ss with bcs at 3.6 V, 0.1 °C from each limit.
     - Medium
     - The units' junctions are combs with a large share of edge, whose
       shallower slope widens the span from 36 to 40 °C.
     - ``make crossings``, recorded in the design notes.
   * - R20
     - The idd transient stopped at the blanking edge at some
       temperatures, and signoff voids a run after any ngspice error.
     - Low
     - The idd bench no longer runs a transient of the analog top. It
       solves the settled operating point, swept from 125 °C to the die
       temperature, and fails if the flag or blank is high there.
     - ``idd_125`` and ``idd_27`` at tt, and ``make idd-sweep`` from 27
       to 140 °C, recorded in the design notes ("Supply current"). Listed
       miss: at −40 and 0 °C the operating-point bench refuses the run,
       because below about 15 °C the sweep solves with blank high. The
       transient bench that it replaced gave 6.30 and 10.26 nA there, not
       settled.


Review of the changed start-up
------------------------------

Attempt 1 at the supply transients (the flag hold, the fall detector and
the re-bias switch) was reviewed before sign-off by a reviewer who had only
the specification and the changed circuit, and who ran attack decks on a
copy of it at tt (schematic core, about 23 runs). Attempt 1 did not land,
so these findings stand against it. The same attack cases ran on attempt 3
at tt: S1 still held (the flag never rose in 1.5 ms), S2's single step left
a stale flag for 11.05 ms and its 1 kHz wave stopped the solver, S3 gave
3.25 µA from a run that had not settled, and solver stops remained (S4).
Attempts 2 and 3 did not land either, so they were not reviewed further.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - tt, code 7, die 5 °C above its trip, a 0.3 V square wave on vdd
       (3.3 to 3.6 V, 10 µs edges, a step every 100 µs) from 150 µs after
       power-up: the flag never rose in 1.5 ms, out peaked at 1.03 V. With
       a step every 150 µs the flag rose 80 µs after a blank ended.
     - High
     - Not fixed. Each blank that holds a low flag precharges s and resets
       the Schmitt input, and just above the trip out needs longer than the
       gap between edges to recover. The run also stopped on a too-small
       time step at three blank edges and finished only with a 30 ns
       largest step.
     - Pending ``supply_step_hold``. Attempts 2 and 3 did not fix it
       (design notes, "Supply transients").
   * - S2
     - tt, code 7, flag high, die 25 °C below its rising trip: a single
       +0.3 V step (1 µs edges) kept the flag high until 728 µs, and 1 kHz
       and 5 kHz square waves of 0.3 V kept it high for the whole run.
     - High
     - Not fixed. The re-bias switch pulls s down for the whole blank, out
       is driven to vdd, and after the release out falls only as fast as s
       returns to its bias, about 0.7 ms.
     - Pending ``supply_step_hold``. Attempts 2 and 3 did not fix it
       (design notes, "Supply transients").
   * - S3
     - tt, 125 °C, flag low, a 3.0 to 3.6 V step: the supply current
       averages 23.5 µA for 40 µs after the step, and a 2 kHz square wave
       of 0.6 V averages 3.4 µA.
     - Medium
     - Not fixed. The detection node stays asserted for about 40 µs after
       vdd stops, and its ratioed inverter then draws a crowbar current;
       the running timer adds about 1 µA. The specification's 2 µA is a
       steady figure with the flag low, which ``idd_125`` holds.
     - Pending ``supply_step_hold``. Attempts 2 and 3 did not fix it
       (design notes, "Supply transients").
   * - S4
     - Transients stopped with "timestep too small" on vdd at blank edges
       in three of the attack decks (tt and fast, 126 to 156 °C).
     - Low
     - Not fixed. The same stops at the slow and fast corners kept
       attempt 1 from landing.
     - Pending ``supply_step_hold``. Attempts 2 and 3 did not fix it
       (design notes, "Supply transients").
