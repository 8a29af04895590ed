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
     - trial_rst covers the first 112 of 128 cycles, about 5.6 τ_s at the
       typical corner (τ_s measured at 198 µs), and the flag is sampled in
       the last cycle.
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
       prints ``slope_per_k``. The crossings target is not built yet
       (pending ``crossings``).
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
     - ``idd`` prints ``schmitt_na`` beside ``idd_na``.
   * - R6
     - The idd bench measured vdd alone and the logic draws nothing in
       d_cosim.
     - Medium
     - ``idd_na`` is the current of vdd plus vdd_core, and the bench says
       that the search's gate leakage is missing.
     - ``idd_125`` and ``idd_27``. The gate netlist in the idd deck waits
       for the flow (pending ``idd_gates``).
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
     - Waits for the model (pending ``model``).
   * - R10
     - A gmin of 1e-15 S swamps a unit's 27 °C current.
     - Medium
     - Every run sets gmin to 1e-17 S, rshunt to 1e15 Ω and abstol to
       1 fA, against a measured unit current of 84 fA at 27 °C. Cutting
       gmin and rshunt tenfold moves the unit current by 0.8 to 1.1 %.
     - Own row ``gmin_shift``, from the ``block`` bench: the unit current
       at 27 °C with gmin and rshunt cut tenfold.
   * - R11
     - The flag stays latched after the search when bit 0 tripped.
     - Medium
     - The search applies the result with one more 112-cycle reset window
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
     - Not built yet. Once drawn, the trim bench must include the extracted
       netlists at every corner and fail if they are missing.
     - Pending ``extracted_trim``.
   * - 4
     - A second search after clk stops and trim_en toggles returns the old
       code with done already high.
     - Medium
     - The sequencer and done are cleared asynchronously while trim_en is
       low, so a search starts with the first clock after trim_en rises.
       code_out holds the last result until the next search ends.
     - Icarus case c in ``tests/logic``: two searches at different die
       codes with the clock stopped between them and no rst_n pulse.
