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
     - Fixed by the sense front end (design notes, "Sense front end"):
       the units hang from NMOS cascodes on a bias held against vss, so a
       step moves no junction charge through the mirror, and no rise of vdd
       starts the blanking. Three earlier attempts at a timed blanking are
       recorded in the design notes ("Supply transients").
     - ``supply_step_hold`` and ``supply_step_hold_175``, every corner.
   * - R13
     - A step from 3.6 to 3.0 V left s above its bias, the mirror starved
       and the flag was low for 241 to 259 µs at every corner.
     - High
     - Fixed as R12: s and d stay one gate voltage below vb whatever vdd
       does, so a fall leaves the mirror fed.
     - ``supply_step_hold`` (−0.6 V) and ``supply_step_quiet_fall``, every
       corner.
   * - R14
     - A 1 ms power-up ramp raised a false flag: 88 µs above 0.3 V at
       125 °C at tt, and 1073 µs at −40 °C at the slow corner.
     - High
     - Fixed. The start-up timer's resistor stays open until vdd is near
       the bottom of its range (okv), the bias is precharged at power-up,
       and the bias watch holds the blanking until vb is near its level
       (design notes, "Start-up and code changes").
     - Own rows ``powerup_ramp_quiet``, ``powerup_ramp_trip``,
       ``powerup_ramp_near_trip`` and ``powerup_blank_end`` of the
       ``powerup_drive`` and ``powerup`` benches, every corner.
   * - R15
     - d sat 0.13 V below s at code 8 and up to 0.44 V at code 0, and
       τ_s at code 0 at the slow corner exceeded a fifth of the 112-cycle
       window.
     - Medium
     - The dump cascode is 2.3 times the sense cascode, which matches the
       current densities at code 8 (it replaces the replica stack of the
       earlier front end). A trial is 288 cycles, 224 of them reset, and
       the flag is sampled 64 cycles after the release.
     - Own rows ``dump_offset`` (at most 20 mV at code 8) and
       ``reset_window`` (τ_s at code 0 at most 448 µs), every corner. The
       ``block`` bench prints V(s) − V(d) at code 8.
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
       31 25 °C above its own trip. Code 0 has 1.1 and 3.9 °C of overdrive
       at 175 °C at tt and slow and none at fast (extracted core), and
       rises after 466 and 392 µs. The analysis and three recorded attempts
       show the row out of reach (design notes, "Power-up at the extreme
       codes and slow ramps").
     - Own rows ``powerup_trip_code31`` and
       ``powerup_trip_code31_overdrive``, every corner, and
       ``powerup_trip_code0``, pending and marked out of reach with its
       three attempts' records.
   * - R19
     - Code 0 tripped at 165.1 °C at ff with wcs at 3.0 V, and code 31 at
       139.9 °C at ss with bcs at 3.6 V, 0.1 °C from each limit.
     - Medium
     - The units' junctions are combs with a large share of edge, whose
       shallower slope widens the span from 36 to 40 °C.
     - ``make crossings``, recorded in the design notes. On the sense
       front end the codes bench gives code 0 at 168.88 °C at ff with wcs
       and code 31 at 138.62 °C at ss with bcs (extracted core), margins
       of 3.9 and 1.4 °C; the second lies under the 1.5 °C asked for and is
       listed in ``signoff/pending``.
   * - R20
     - The idd transient stopped at the blanking edge at some
       temperatures, and signoff voids a run after any ngspice error.
     - Low
     - The idd bench no longer runs a transient of the analog top. It
       solves the settled operating point, swept from 125 °C to the die
       temperature, and fails if the flag or blank is high there.
     - ``idd_125`` and ``idd_27`` at tt, and ``make idd-sweep`` from −40
       to 140 °C, recorded in the design notes ("Supply current").


Review of the changed start-up
------------------------------

Attempt 1 at the supply transients (the flag hold, the fall detector and
the re-bias switch) was reviewed before sign-off by a review given only
the specification and the changed circuit, which ran attack decks on a
copy of it at tt (schematic core, about 23 runs). Attempt 1 did not land,
so these findings stand against it. The same attack cases ran on attempt 3
at tt: S1 still held (the flag never rose in 1.5 ms), S2's single step left
a stale flag for 11.05 ms and its 1 kHz wave stopped the solver, S3 gave
3.25 µA from a run that had not settled, and solver stops remained (S4).
Attempts 2 and 3 did not land either, so they were not reviewed further.
The sense front end removes the part that these findings turned on, the
blanking on a supply edge; the last column names the rows that now judge
each case on it.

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
     - Fixed by the sense front end, which leaves nothing in the supply
       range that starts the blanking: ``supply_ripple_hold``,
       ``supply_ripple_quiet``, ``supply_step_hold`` and
       ``supply_step_small_quiet``, every corner.
   * - S2
     - tt, code 7, flag high, die 25 °C below its rising trip: a single
       +0.3 V step (1 µs edges) kept the flag high until 728 µs, and 1 kHz
       and 5 kHz square waves of 0.3 V kept it high for the whole run.
     - High
     - Not fixed. The re-bias switch pulls s down for the whole blank, out
       is driven to vdd, and after the release out falls only as fast as s
       returns to its bias, about 0.7 ms.
     - Fixed by the sense front end, which leaves nothing in the supply
       range that starts the blanking: ``supply_ripple_hold``,
       ``supply_ripple_quiet``, ``supply_step_hold`` and
       ``supply_step_small_quiet``, every corner.
   * - S3
     - tt, 125 °C, flag low, a 3.0 to 3.6 V step: the supply current
       averages 23.5 µA for 40 µs after the step, and a 2 kHz square wave
       of 0.6 V averages 3.4 µA.
     - Medium
     - The rise detector, its detection node and its ratioed inverter are
       gone, and a step no longer starts the blanking or its timer.
     - ``idd_125`` holds the steady figure. No run of this version measured
       the current in the 40 µs after a step; that case is not rerun.
   * - S4
     - Transients stopped with "timestep too small" on vdd at blank edges
       in three of the attack decks (tt and fast, 126 to 156 °C).
     - Low
     - Not fixed. The same stops at the slow and fast corners kept
       attempt 1 from landing.
     - Fixed by the sense front end, which leaves nothing in the supply
       range that starts the blanking: ``supply_ripple_hold``,
       ``supply_ripple_quiet``, ``supply_step_hold`` and
       ``supply_step_small_quiet``, every corner.


Review of the drawn core
------------------------

The drawn core met every row of the specification, and the review of it
traced the supply faults that no timed blanking had cured to one choice: s
sat at vdd less two stack voltages and carried picofarads of junction
capacitance to vss. The fixes below are one change of the sense front end,
described in the design notes ("Sense front end" and "Start-up and code
changes").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21
     - tt, code 7, die 10 °C above its trip, a square ripple of 0.1 V or
       more at kilohertz rates: every rise re-blanked the Schmitt input and
       the flag was low for 1.68 ms of 1.70 ms.
     - High
     - The units hang from NMOS cascodes whose gates sit on a bias held
       against vss, so a supply step moves no junction charge through the
       mirror, and the rise detector is gone. Nothing in range starts the
       blanking.
     - Own rows ``supply_ripple_hold`` (die 5 °C above its trip, flag never
       low) and ``supply_ripple_quiet`` (5 °C below, never high), 0.1 and
       0.3 V at 1 and 100 kHz, every corner.
   * - R22
     - tt, code 7, die 2.4 °C below its trip: a rise of 0.06 V raised a flag
       that latched until the die cooled by 12 °C.
     - High
     - As R21. The charge that a 0.6 V step still pushes through the mirror
       is bounded by hand and measured in the design notes ("Sense front
       end").
     - Own row ``supply_step_small_quiet`` (0.05 and 0.3 V rises, die 1 and
       10 °C below its trip), with ``supply_step_quiet``,
       ``supply_step_quiet_fall``, ``supply_step_hold`` and
       ``supply_step_hold_175``, every corner.
   * - R23
     - Lowering trim_en with another code on code_in, or vdd_core arriving
       after vdd, left a flag latched in the hysteresis band.
     - High
     - The code watcher restarts the blanking on any edge of a select line,
       and the blanking lifts s above its level, so out approaches the new
       code's level from below. The datasheet states the order of the pins,
       and the trim bench follows it.
     - Own rows ``code_change_quiet`` (7, then 16 or 31, then 7 again),
       ``core_late_quiet`` (vdd_core 1 ms after vdd) and ``trim_exit_quiet``,
       every corner. ``core_late_quiet`` fails at slow (flag held at 3.0 V:
       the restart latch is cleared before the start-up stage flips) and
       stands in ``signoff/pending``.
   * - R24
     - The trimmed trip moved by 1.3 °C between 3.6 and 3.0 V at fast,
       because the units' bias followed vdd.
     - Medium
     - The bias follows vdd by 24 to 48 mV over 3.0 to 3.6 V, against 0.6 V
       before. The model carries the supply, and its population draws it.
     - ``trimmed_trip_3v0`` and ``trimmed_trip_3v6``, the own row
       ``vb_supply`` of ``signoff/bias.toml``, and the supply sensitivity
       before and after in the design notes.
   * - R25
     - The idd bench ran the synthesised search, not the routed one.
     - Medium
     - The idd deck runs the routed netlist of the flow and prints its cell
       count and every block's share.
     - ``idd_125`` and ``idd_27`` (``logic_cells``), and ``make
       idd-sweep``.
   * - R26
     - Seven runs of the pending transient rows stopped the solver at a
       blanking edge, so they gave no figure.
     - Medium
     - The start-up stage runs on 0.3/2 devices with 20 to 50 fF on its
       nodes, its restart latch is held by gate capacitors, every internal
       node of the new cells carries a wire load, and the transient benches
       hold the truncation error seven times tighter (trtol=1). No
       tolerance or step that a met row ran with was loosened.
     - Every row at every corner gives a figure in the sign-off run.

Review of the new front end
---------------------------

Before the new cells were drawn, a review given only the specification and
the changed circuits ran attack decks on a copy of the schematics (34 runs,
tt, slow and fast) and reported the cases below. The cases that it ran
without a fault were power-up over 10 µs at 147, 149.5 and
150 °C, 1 ms ramps at −40 and 175 °C, a 3.0 to 3.6 V step in 1 µs at
148 °C, a 20 kHz ripple of 0.6 V, dips to 2.5 and 2.0 V at 145 °C, code
changes 8 to 4 to 8 at 155 °C, a vdd_core dropout of 1 ms, the supply
current at 125 °C and the bias headroom at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - tt, 147 °C, code 8, a 1 ms ramp: the supply-level hold released the
       blanking at 1.64 V with vb at 1.60 V, vb crept up at the leakage
       current, and the flag latched at 725 µs.
     - High
     - A bias watch compares copies of the leakage source and of the bias
       stack. While vb lies more than about 0.26 V below its level it holds
       the blanking and the precharge, so the blanking ends only with the
       bias at its level. The same case now ends the blanking at 2.87 V
       with vb at 2.37 V and the flag below 12 mV.
     - Own row ``powerup_ramp_near_trip`` (1 ms ramp, die 3 °C below the
       trip of code 7), every corner.
   * - F2
     - tt, 147 °C, code 8, vdd to 1.5 V for 1 ms: no blanking on the
       return, vb drained to 1.49 V and the flag latched 255 µs later.
     - High
     - The bias watch of F1 sees the drained bias once vdd returns and
       restarts the blanking with the precharge. The same case now keeps the
       flag below 4 µV.
     - Own row ``supply_dip_quiet`` (1 ms dips to 1.5 and 2.5 V, die 3 °C
       below the trip), every corner.
   * - F3
     - slow, 145 °C, a 10 µs ramp through 100 Ω and 10 pF: the solver
       stopped at the regenerative edge that ends the blanking.
     - Medium
     - The start-up stage's devices went from 0.3/1 to 0.3/2 with 20 to
       50 fF on its nodes (R26). The same deck now runs through.
     - Every power-up row at every corner gives a figure.
   * - F4
     - tt, 140 °C, vdd_core arriving after vdd: code 31 raises the flag
       before vdd_core arrives.
     - Low
     - None. Without vdd_core the shifters apply code 31, the lowest trip,
       so a missing core supply cannot hold a flag off, and the datasheet
       says so. Once vdd_core brings the stored code, the code watcher
       clears the flag.
     - Own row ``core_late_quiet``.
   * - F5
     - slow, code 31: hysteresis of 17.0 °C.
     - Low
     - None. The specification holds the hysteresis at the trimmed code, 13
       to 14 °C at every corner. Code 31 is reached only by a die whose
       leakage is far below the typical.
     - ``hysteresis`` at every corner.
