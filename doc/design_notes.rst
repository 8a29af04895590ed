Design notes
============

The figures below come from the schematic, simulated at the sign-off corners
by ``signoff run signoff/gunlek.toml`` (the bench is named with each figure).
Nothing is drawn or extracted yet.

Measured against the plan
-------------------------

The ``block`` bench runs leak_dac, mirror and rload together at code 8
(10 units on s) and prints the quantities that the plan estimated by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan estimate
     - tt
     - slow
     - fast
   * - Unit current at 27 °C (fA)
     - 19
     - 84.4
     - 71.4
     - 94.1
   * - Its change with gmin and rshunt cut tenfold (%)
     - under 5
     - 0.94
     - 1.11
     - 0.78
   * - Unit current at 150 °C (pA)
     - 147
     - 147.6
     - 143.0
     - 152.5
   * - Slope of ln(I_u R_L), 140 to 160 °C (1/K)
     - 0.079
     - 0.0773
     - 0.0786
     - 0.0762
   * - R_L at 150 °C (MΩ)
     - 34
     - 27.1
     - 33.8
     - 20.3
   * - Junction capacitance of s, 10 units (pF)
     - 1.5
     - 1.56
     - 1.75
     - 1.39
   * - Total capacitance of s (pF)
     - 3
     - 1.95
     - 2.14
     - 1.78
   * - τ_s at 150 °C (µs)
     - 115 to 200
     - 199
     - 227
     - 174
   * - Mirror gain at 150 °C
     - 32
     - 31.87
     - 31.74
     - 32.02

The unit leaks four times the estimate at 27 °C, because generation and
gate-edge terms that the hand estimate dropped dominate there. At 150 °C the
estimate holds within 1 %. R_L is smaller than planned because the Schmitt
trigger's VTH+ is 1.21 V instead of 1.65 V. It was sized for 9.5 units at the
trip at 150 °C, and the search finds code 7 at tt, 6 at slow and 9 at fast.

τ_s is 227 µs at the slow corner, so the 112-cycle reset window covers
4.9 τ_s there. The search still finds the right code at every corner (the
trim bench's ``trim_found_above`` and ``trim_next_below`` rows), so the trial
stays at 128 cycles. A longer τ_s, for example from the wiring of the drawn
array, would call for 256-cycle trials.

Trim span
~~~~~~~~~

The span ln(33/2)/slope is 36.2 °C at tt, 35.7 °C at slow and 36.8 °C at
fast. The ``codes`` bench puts code 0 at 170.1, 168.4 and 172.9 °C and
code 31 at 134.6, 133.1 and 137.1 °C (tt, slow, fast). The specification's
bounds (above 165 °C and below 140 °C) therefore hold with 3.4 °C to spare for
code 0 at the slow corner and 2.9 °C for code 31 at the fast corner. The
crossings (ff with wcs at 3.0 V for code 0, ss with bcs at 3.6 V for code 31)
are not run yet.

Design failures
---------------

Precharge leakage reached s
   The first precharge stack (15 diode stacks behind two switches) put the
   junctions of its wide devices on nodes that fed s. At 150 °C their leakage
   cut the mirror gain from 32 to 20. The stack was rebuilt as an output stack
   of 15 times the input W/L whose drain feeds s through two long switches, so
   that its wide devices sit near vdd while it is off. The gain is 31.9.

Operating point at 27 °C
   With every branch at femtoamperes, ngspice's operating point does not
   converge at 27 °C, and its transient fallback leaves the start-up block
   blanking and s 1.5 V low. The idd bench therefore starts from the
   power-up ramp and reads the current after 20 ms (the 10 ms value is
   printed beside it).

Schmitt trigger after power-up
   The comparator node was held only by leakage after power-up, and the
   decision inverter stayed half on, which drew 1 µA at 27 °C for seconds.
   blank and trial_rst now pull the comparator node to vdd. idd at 27 °C
   fell from 1009 nA to 0.51 nA.

Groups left uncharged at the slow corner, -40 °C
   The PMOS group switches, with their well on vdd and s still near 1.3 V
   during power-up, barely conducted at ss and -40 °C. The groups then
   charged through s for longer than the blanking, the mirror passed 37 nA
   into the load and the flag rose at 150 µs. The switches are now
   transmission gates. Their NMOS adds 0.2 µm² of n+ to a group, which
   counts as unit area.

DC sweeps below 100 °C
   DC temperature sweeps that start below about 110 °C stall in the
   operating point, and some points converge into the other state of the
   Schmitt trigger. Every sweep now starts at 115 °C. A trip point is the
   first crossing after which the flag stays past half the supply for 8
   points (2 °C), and the count of shorter excursions is printed as
   ``dc_glitches``.

Transients stalling at the blanking edge
   Transients stopped with "timestep too small" on the contact nodes of
   rhigh devices and on the floating precharge nodes as blank fell. The load
   went from eight segments to two, the precharge, start-up and Schmitt
   nodes got wire load estimates (2 to 5 fF, 50 fF on blank and pre_n), and
   every run sets rshunt to 1e15 Ω. With Gear integration the power-up at
   tt and -40 °C still stopped at the blanking edge whatever the tolerances,
   so every run uses the trapezoidal method. The search transient prints
   every 200 ns and, if ngspice still stops with "timestep too small", the
   trim bench runs it again with a print step of 150 ns and then 250 ns and
   says so in its log. The last stalls, on the supply node as blank fell,
   went away once the benches gave vdd the host chip's rail decoupling
   (100 pF behind the 100 Ω source, 10 ns, far below the 10 µs ramps and
   steps).

Solver stops after the rise detector was added
   With the rise detector in the start-up block, the sign-off run at tt
   stopped twice. The codes bench's sweep at code 0 stopped at 116.75 °C with
   "timestep too small" on vdd, and the idd bench's 20 ms transient at
   125 °C stopped at 80 µs, as the start-up stage flipped and blank fell. A
   stopped sweep or transient gives no figure: the bench fails. Both were
   solver limits, not circuit faults: the sweep passed with 500 Newton
   iterations per point (itl2, default 50), and the transient passed on a
   retry, with the same current (19.82 nA, schematic, the idd bench at tt
   and 125 °C run by hand with each largest step) as a run with a 5 µs
   largest step. Every run now sets itl2=500, and the idd bench tries the transient
   with ngspice's own largest step, then 5 µs, then 2 µs, and fails if all
   three stop early. The sweep reading also refuses a sweep that does not
   reach its last temperature, so that a sweep stopped after the trip can
   no longer give a figure.

d_cosim outside a transient
   d_cosim gives no outputs in an operating point or a DC sweep, and its
   Icarus image runs once in an ngspice process. The trim bench therefore
   runs two ngspice processes: the search, and then the sweeps with the
   detector's core pins driven as the logic drives them with trim_en low.
   The codes, midcode and idd benches drive the core pins the same way.

Bridge edges
   An adc_bridge with a band between its thresholds passes 0, X, 1 to
   Icarus, which counts two clock edges. Every bridge has one threshold at
   half of vdd_core.

Level shifter default
   One shifter cell cannot power up with no reset and with every group on s
   when both outputs mean "high is active". The search therefore gives the
   shifters the inverted code (code_n), so the state with vdd_core absent
   steers every group to s.

Supply step
~~~~~~~~~~~

A vdd step of 0.3 V in 10 µs at code 7 and 140 °C drove out from 0.50 V to
1.98 V and raised the flag (``supply_step`` bench, tt). Of the 12 cases (0.3
and 0.6 V from 3.0 V, 125 and 140 °C, three corners) only the 0.3 V step at
125 °C stayed quiet. The charge C_s times the step must reach s, and through
the mirror input it is multiplied by 32.

A capacitor from vdd to s only spreads the same charge over a longer time,
and a PMOS from vdd to s whose gate lags vdd gets only the step as gate
drive. A charge pump from vdd through a capacitor and a PMOS diode into s
(cap_cmim of 3.75 pF, 20/0.5 diode) halved the peak at 140 °C, and the
diode's junction leakage cut the settled current by a third at 125 °C.

The fix is a rise detector in the start-up block. Node hp follows vdd through
a gate capacitor and bleeds away through a diode-connected NMOS. A rise of
about 0.08 V pulls a node below a reference made from the leakage of an off
NMOS, and that node pulls the timing node back to vdd, so blank and pre_n are
asserted for another T_b. All 12 cases now keep the flag below 30 µV. The
closest is the slow corner at 140 °C with a 0.3 V step, where out peaks at
1.28 V, just under VTH+ there.

The bench had a fault of its own. At 140 °C the settled Schmitt input lies
between VTH- and VTH+, and the operating point settled with the flag high.
The bench now starts the Schmitt trigger in its low state, as blanking
leaves it, and refuses the run if the flag is high before the step.

Note that a step also clears a legitimate flag. At 160 °C the flag is low for
about 330 µs after a 0.3 or 0.6 V step, while out climbs back from the reset.
