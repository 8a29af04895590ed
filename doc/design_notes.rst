Design notes
============

Each figure below names the run that made it. Unless it says otherwise, it
comes from ``signoff sim signoff/gunlek.toml BENCH --corner C`` with leak_dac
and mirror (and, on the sense front end, bias) drawn and extracted
(capacitance only, metal joins merged by ``layout/join.py``), and every other
block as its schematic. Sections written before the sense front end say so
where their figures were not rerun on it; "this version" means the sense
front end.

Measured against the plan
-------------------------

The ``block`` bench runs leak_dac, mirror, bias and rload together at code 8
(10 units on s) and prints the quantities that the plan estimated by hand.
Its columns come from the clean-clone CI run of ce36c54 (``signoff run
signoff/gunlek.toml``, block bench at each corner, extracted leak_dac,
mirror and bias).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan estimate
     - tt
     - slow
     - fast
   * - Unit current at 27 °C (fA)
     - 19
     - 109
     - 122
     - 79
   * - Its change with gmin and rshunt cut tenfold (%)
     - under 5
     - 0.25
     - 1.70
     - 0.09
   * - Unit current at 150 °C (pA)
     - 147
     - 92.2
     - 95.2
     - 89.9
   * - Slope of ln(I_u R_L), 140 to 160 °C (1/K)
     - 0.079
     - 0.0684
     - 0.0674
     - 0.0693
   * - R_L at 150 °C (MΩ)
     - 34
     - 40.5
     - 50.6
     - 30.4
   * - Junction capacitance of s, 10 units (pF)
     - 1.5
     - 1.20
     - 1.28
     - 1.11
   * - Total capacitance of s (pF)
     - 3
     - 1.18
     - 1.22
     - 1.11
   * - τ_s at 150 °C, code 8 (µs)
     - 115 to 200
     - 47.4
     - 47.1
     - 46.8
   * - τ_s at 150 °C, code 0 (µs)
     -
     - 75.1
     - 66.5
     - 91.8
   * - Mirror gain at 150 °C
     - 32
     - 31.90
     - 31.91
     - 31.65
   * - s, d and vb at 150 °C (V)
     -
     - 1.643, 1.642, 2.283
     - 1.616, 1.615, 2.306
     - 1.694, 1.692, 2.286

The unit leaks several times the plan's estimate at 27 °C, because its
junctions are combs (see the trim span below) and the edge junction's
generation current dominates there. At 150 °C the unit leaks 92 pA, below
the plan's 147 pA, because s now sits near 1.64 V, held from vb, instead of
two stack voltages below vdd, so the units see less reverse bias. τ_s at
code 8 fell from about 200 µs to 47 µs with the sense cascode; why the
bench's total capacitance of s comes out below its junction part was not
traced.
R_L is larger than planned because the Schmitt trigger's VTH+ is 1.21 V
instead of 1.65 V and the unit current is lower.

Trim span and the crossings
---------------------------

The span of the DAC is ln(33/2)/slope, and the three corners pair ss with
wcs and ff with bcs, where the shift of the Schmitt trigger partly cancels
the resistor's. The crossings of passives against transistors (ff with res
and cap wcs at 3.0 V for code 0, ss with bcs at 3.6 V for code 31) do not.
With 250 µm² rectangular units (slope 0.077 /K) the codes bench gave code 0
at 165.1 °C and code 31 at 139.9 °C there (schematic, ``signoff sim
crossings/crossings.toml codes`` at ff_wcs_3v0 and ss_bcs_3v6), 0.1 °C from
each limit, less than one sigma of the mid-code mismatch.

The Schmitt bench at 150 °C shows where the spread comes from. VTH+ is
1.220 V at tt, 1.284 V at slow, 1.168 V at fast, 1.034 V at ff with wcs and
1.428 V at ss with bcs (schematic, ``signoff sim ... schmitt --at
temp=150``). The reference branch's rhigh degeneration makes VTH+ fall as
the sheet resistance rises, so it adds to the load's own spread instead of
cancelling it. Together with the load, the two crossings sit 10.9 °C apart.

Attempt 1, a longer span from combed junctions. The JUNCAP2 edge junction
of the kit's hv NMOS has a slope of ln I of 0.045 /K at 140 to 160 °C,
against 0.081 /K for the area junction (unit runs of one device at several
as and ps, tt). Each unit's source and drain are now combs of 100 µm² with
322 µm of edge, drawn as a 1 µm spine and eleven 0.6 µm teeth. The unit
still leaks about 145 pA at 150 °C, so R_L and the trimmed codes stay where
they were, and the slope of ln(I_u R_L) falls from 0.077 to 0.068 /K at tt.
The span grows from 36 to 40 °C. The crossings' results are in the table of
``make crossings`` below. The first try of the comb (100 µm² with 300 µm of
edge, schematic) put code 0 at 166.9 °C at ff with wcs and code 31 at
137.9 °C at ss with bcs, 1.9 and 2.1 °C from the limits.

The comb has a cost. Generation current grows with the depletion width, so
the edge junction makes a unit's current depend more on its reverse bias,
which is the voltage of s and follows vdd. The trimmed trip now moves by
about 1.5 °C over 3.0 to 3.6 V at tt and 2 °C at slow, against 0.5 to
0.8 °C with rectangular units (trim bench, rows ``trimmed_trip_3v0`` and
``trimmed_trip_3v6``). Both rows still hold, with the 3.6 V trip at slow
about 1 °C above its limit at worst. On the sense front end the units' bias
follows vb instead of vdd, and the trimmed trip moves by only 0.25 °C over
3.0 to 3.6 V at every corner (see "Supply sensitivity of the trimmed trip"
below).

Crossings
~~~~~~~~~

``make crossings`` ran each block's shortest bench once at the four
crossings of ``crossings/crossings.toml``, extracted core, and the
schmitt, startup and powerup benches were run again at every crossing on
the landed start-up after attempt 1 (below) was set aside: slow and cold
(ss, wcs, 3.0 V, −40 °C), fast and hot at low supply (ff, bcs, 3.0 V,
175 °C), and passives against transistors (ff with wcs at 3.0 V, ss with
bcs at 3.6 V, 27 °C), with the codes bench at the last two. Every run
finished and no block stopped working. The benches that set no temperature
of their own (schmitt, startup, powerup) ran at the crossing's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0 (°C)
     - Code 31 (°C)
     - VTH+ (V)
     - T_b (µs)
     - Power-up
   * - ss, wcs, 3.0 V, −40 °C
     -
     -
     - 1.730
     - 128
     - quiet, 3.3 mV
   * - ff, bcs, 3.0 V, 175 °C
     -
     -
     - 1.095
     - 58
     - flag high at 89 µs
   * - ff, wcs, 3.0 V
     - 166.9
     - 127.9
     - 1.360
     - 124
     - quiet, 3.2 mV
   * - ss, bcs, 3.6 V
     - 178.1
     - 137.6
     - 1.697
     - 74
     - quiet, 3.8 mV

Code 0 holds its limit by 1.9 °C at ff with wcs and code 31 by 2.4 °C at ss
with bcs, both above the 1.5 °C (three sigma of the mid-code mismatch) that
the review asked for, so the first attempt is kept and no second one was
needed.

On this version only the codes bench was rerun at the two crossings of
passives against transistors (``signoff sim crossings/crossings.toml codes
--corner ff_wcs_3v0`` and ``ss_bcs_3v6``, leak_dac, mirror and bias
extracted): code 0 trips at 168.88 °C at ff with wcs and code 31 at
138.62 °C at ss with bcs, against 180.12 and 126.88 °C at the other ends.
Code 0 keeps 3.9 °C of margin. Code 31 keeps 1.4 °C, under the 1.5 °C that
the review asked for (2.4 °C on the earlier front end); the cause was not
traced in this version, and the shortfall is listed in ``signoff/pending``. The schmitt, startup, powerup and block benches were
not rerun at the crossings on this version; the table above is of the
earlier front end. The block bench at the crossings gives a dump offset of 6.5 to
8.3 mV at code 8 and τ_s at code 0 of 365 to 438 µs, within the own rows'
limits.

The dump node
-------------

The units that the code steers away from s sit on d, which the dump
cascode (NMOS 9.2/4 from vdd, gate on vb) holds one gate voltage below vb,
as the sense cascode holds s. The dump cascode carries the units on d
(31 − code) while the sense cascode carries those on s (2 + code), so its
width is 2.3 times the sense cascode's, the ratio at code 8, and the
current densities and so the two gate-source voltages match next to the
trimmed codes 6 to 11. The earlier front end needed a replica of the input
stack for this. The ``block`` bench prints V(s) − V(d) at code 8 and
150 °C as ``dump_offset_code8_mv``, and the own row ``dump_offset`` holds
its magnitude to 20 mV at every corner, as it did for the replica; its
figures are in the results table of the README. Far from the trimmed code
the two gate-source voltages differ by n V_T ln of the density ratio, some
tens of millivolts, which the units see as a change of reverse bias and
which the search visits only in its first trials.

Reset window and sample
-----------------------

On the earlier front end τ_s at code 0 was 439 µs at the slow corner, so
5 τ_s was 2.2 ms, and the 112-cycle window of the first design covered
2.5 τ_s there. A trial is now 288 cycles: 224 cycles of reset (2.24 ms) and
64 cycles (640 µs) before the sample. The own row ``reset_window`` holds
τ_s at code 0 to a fifth of the window at every corner. With the sense
cascode τ_s at code 0 is 75, 66 and 92 µs at tt, slow and fast (CI run of
ce36c54), so the window now covers more than 24 τ_s; it was kept, since the
search takes 17.3 ms at 100 kHz either way and the sample's margin grows.

On the earlier front end the 64 cycles after the release were needed
because releasing out kicks s.
The 32 output cascodes couple out's rise of about 1.3 V into s through
roughly 7 fF of gate-drain overlap, s steps up by about 4 mV and returns
with τ_s, and out settles with it. With 16 and then 32 cycles before the
sample the search read a code whose trip lay at 149.9 °C as not tripping at
150 °C (trim bench, slow corner, extracted core, ``search.dat``), and
``trim_found_above`` failed. With 64 cycles the deficit at the sample falls
to about 0.2 % of out, or 0.03 °C.

The trim bench measures the rising trips of the found code and the next one
again in steps of 0.01 °C, because the 0.25 °C steps of the other sweeps
place a trip only within 0.125 °C, which is too coarse for rows at exactly
150 °C.

Sense front end
---------------

The junction units hang from two NMOS cascodes in the mirror cell. The
sense cascode (4/4) sits between the mirror's input stack and s, the dump
cascode (9.2/4) between vdd and d, and both gates sit on vb, a bias held
against vss. s and d therefore stay one gate voltage below vb whatever vdd
does, and a change of vdd moves no junction charge through the mirror. Only
the input stack's own nodes follow the supply, and their capacitance is
nearly all to vdd. The earlier front end held s at vdd less two PMOS stack
voltages, so every supply step pushed C_s ΔV through the mirror input, 32
times over into the load. That one choice caused the review's findings R12
to R14 and R21 to R24, and three attempts at timed blanking had each traded
one row for another.

The bias cell makes vb from leakage alone. An off 20/0.5 PMOS feeds its
subthreshold leakage into four 0.3/10 NMOS diodes, and three 20 x 8 µm NMOS
gates hold vb with 2 pF. The source carries about 2 nA at 150 °C and still
1 pA at 27 °C, ten times what gmin draws from the stack there, so the
operating point at 27 °C does not depend on gmin (row ``gmin_shift``). The
settled vb lies near 2.3 V at 150 °C and sets s near 1.65 V, which leaves
the sense cascode 0.2 V or more of headroom at 3.0 V and the trip current at
the slow corner. vb follows vdd only through the source's own current, which
grows by 12 to 19 % from 3.0 to 3.6 V, so vb moves by 32.4, 48.0 and 24.4 mV at tt, slow and fast over that range
at 150 °C (own row ``vb_supply`` of ``signoff/bias.toml``, extracted).

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - tt: vb, precharge (V)
     - slow: vb, precharge (V)
     - fast: vb, precharge (V)
   * - 27
     - 1.683, 2.758
     - 1.679, 2.872
     - 1.678, 2.630
   * - 125
     - 2.125, 2.597
     - 2.174, 2.712
     - 2.099, 2.469
   * - 150
     - 2.283, 2.545
     - 2.332, 2.661
     - 2.274, 2.416
   * - 175
     - 2.502, 2.488
     - 2.533, 2.605
     - 2.536, 2.361

Figures of ``signoff sim signoff/bias.toml bias_supply --corner C``
(extracted bias cell, 3.3 V): the settled vb, and vb while pre holds the
precharge.

Bound on a supply step
~~~~~~~~~~~~~~~~~~~~~~

A step of 0.6 V in 10 µs still reaches the mirror input in two ways. The
nodes of the input stack must follow vdd, and the part of their capacitance
that does not go to vdd is about 10 fF: the gate-drain overlap of the 32
output cascodes to out, and the sense cascode's drain junction and overlap.
Their charge, 0.6 V x 10 fF = 6 fC, flows through the input stack. vb is
coupled to vdd through 8.7 fF (the leakage source's own capacitance and 1.9
fF of wiring, extracted) against its 2 pF, so it moves by
0.6 V x 8.7 fF / 2 pF = 2.6 mV, and s follows it. At code 7, with 1.3 pF on
s, that is another 3.4 fC. The mirror thus carries at most about 9.4 fC of
extra charge, 300 fC at out.

out has about 1 pF (the load's own capacitance, 32 drains and the Schmitt
input) and discharges through R_L, about 40 MΩ, so even if all 300 fC arrived
at once out would move by at most 0.3 V. At 140 °C the trip lies 12 °C
higher, where out sits at 0.524 V against VTH+ of 1.243 V, a margin of
0.72 V. At 5 °C above the trip out sits at 1.4 VTH+, about 1.23 V above
VTH−. The bound holds in both cases, and the runs give far less, because
the charge arrives over the 10 µs of the step and the ten microseconds that
the input stack takes to follow, while out discharges. The ``supply_step``
bench (0.6 V step at 140 °C, code 7) gives out from 0.524 to 0.577 V at
tt, and the ``supply_step_hold`` bench (5 °C above the trip) gives out's
lowest level at 1.602 V against 1.700 V before a −0.6 V step
(the clean-clone CI run of this version, extracted core; VTH+ at 140 °C
from the model bench).

Start of the bias at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From vss, vb would take C_b V / I_b to reach its level: 2 pF x 2.3 V /
0.5 nA, about 10 ms at 125 °C, and seconds at 27 °C. While pre is high at
power-up, a PMOS of 0.3/10 from vdd feeds 1 to 3 µA into three 1/1 diodes
(node q), and a transmission gate joins vb to q. q lies above the settled vb
up to 150 °C and within 0.18 V of it at 175 °C (table above), so when pre
falls vb creeps down to its level, which starves s for a while and delays a
flag rather than raising one. The creep takes about C_b m / I_b with
m = 4 n V_T, about 0.2 ms at 150 °C and 50 µs at 175 °C. The precharge
draws its microamperes only while pre is high. Settled, the bias cell draws
its leakage alone: 0.68 nA at 125 °C (``share_bias_na`` of the idd bench).

During the blanking a wide follower from vdd (10/1, forty times the sense
cascode's W/L) with its gate on vb lifts s about 0.1 V above the level that
the sense cascode holds. Once blank falls, the units pull s down to it, so
out starts from below, at power-up as after a code change.

The bias watch
~~~~~~~~~~~~~~

A quarter copy of the leakage source (5/0.5) pulls node lost up and a copy
of the stack's third diode (0.3/10) pulls it down; a gate of 8/2 holds lost
against vss so that a fast supply edge does not lift it. Settled, the stack
carries the whole source current and lost sits at vss. Once vb lies more than
about 0.26 V below its level, the stack carries less than a quarter of it
and lost rises. That happens after a dip of vdd has drained vb through the
stack, and on a slow ramp whose precharge ended early. lost then holds the
start-up timer and sets the precharge, so the blanking lasts until the bias
is back near its level. Without it, vb crept back up at the leakage
current, and s with it, through the sense cascode: the review's cases F1
and F2, a slow ramp and a 1 ms dip to 1.5 V with the die 3 °C below its
trip, each latched a false flag.

Above about 185 °C the settled vb exceeds the precharge level by more than
the watch's 0.26 V, so a power-up or a dip there holds the blanking, with
the flag low, until the die has cooled below that. This lies outside the
specified range and the datasheet states it.

Supply sensitivity of the trimmed trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench sweeps the found code at 3.0 and 3.6 V. Before the change s
followed vdd, and the combed units' generation current grew with it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: 3.0 / 3.6 V (°C)
     - Before (°C/V)
     - Now: 3.0 / 3.6 V (°C)
     - Now (°C/V)
   * - tt
     - 152.1 / 150.6
     - −2.5
     - 150.13 / 150.38
     - +0.42
   * - slow
     - 151.4 / 149.6
     - −3.0
     - 151.13 / 151.38
     - +0.42
   * - fast
     - 152.4 / 151.1
     - −2.2
     - 150.63 / 150.88
     - +0.42

Before, from the clean-clone CI run of c4737ac (extracted leak_dac and
mirror). Now, from ``signoff sim signoff/gunlek.toml trim --corner C``
(extracted leak_dac, mirror and bias, on this version: codes 8, 6
and 11 found, trips 150.28, 151.07 and 150.83 °C). The trimmed trip now
rises with vdd by 0.4 °C/V at every
corner, through the bias's own rise with vdd, where it fell by 2.2 to 3.0
°C/V.

Start-up and code changes
-------------------------

With the front end held against vss, nothing in the supply range needs the
blanking any more, so the start-up cell blanks only at power-up, after a
collapse of vdd, when the bias cell reports its bias lost, and on a change
of the applied code. The rise detector of the earlier cell is gone.

Power-up. The timing capacitor (four 70/10 PMOS gates, about 12 pF) hangs
from vdd and the 2400 µm rhigh pulls node rc to vss. A 1/0.5 switch in
series with the resistor stays open until the bias cell's okv rises, which
it does once vdd is near the bottom of its range (a 0.3/10 PMOS into two 4/1
diodes drives a 2/0.5 NMOS against a 0.3/50 pull-down). On a 1 ms ramp rc
therefore follows vdd and the timer starts only once vdd is in range, so
blank cannot end on the way up. Node pw, a 100 fF MIM capacitor from vdd
with a 0.3/4 clear, marks a power-up, and the precharge signal pre is the
NAND of blank and pw, so the bias is precharged only at power-up and after a
lost bias.

Code changes. code_watch meets each select line and a slow inverted copy of
it (0.3/20 inverters) in a series pair on edge_n, so either edge of any bit
pulls edge_n low for a few nanoseconds; a 0.3/4 PMOS pulls it up again.
The low pulse sets a restart latch in the start-up cell, which lifts rc to
vdd through a 0.5/2 PMOS and is cleared only once rc is within about 0.8 V
of vdd, so rc is driven past the stage's threshold and the timer then runs
its full T_b. Two 2/2 gates hold the latch's nodes so that it comes up idle
and a regenerative edge elsewhere cannot tip it. During the blanking the
Schmitt input is reset and s is lifted about 0.1 V above its level by the
follower in the bias cell, so out starts from below after the change, as at
power-up. The precharge does not act on a code change, so the settled bias
is left alone. Between changes code_watch carries leakage only.

Lost bias. While lost is high, a 0.5/2 PMOS holds rc at vdd and a 0.5/0.5
PMOS sets pw, so the blanking and the precharge last until the bias is back
near its level, and the timer then runs T_b. Holding rc, rather than
pulsing the restart latch, keeps a long dip of vdd from cycling the timer.

The rows that hold these are the own rows ``code_change_quiet`` (codes 16
and 31 to the trimmed code 7 with the die 3 °C below its trip),
``core_late_quiet`` (vdd_core arriving after vdd), ``supply_dip_quiet``
(1 ms dips to 1.5 and 2.5 V, die 3 °C below its trip),
``powerup_ramp_near_trip`` (1 ms ramp, code 7, die 3 °C below its trip)
and ``powerup_blank_end`` (end of the blanking within 200 µs of the ramp at
−40, 125 and 175 °C), with the trim bench's ``trim_exit_quiet`` (flag after
the search ends with code_out written back to code_in). Their figures at
every corner are in the results table of the README, from the clean-clone
CI run.

Supply transients
-----------------

The earlier front end held s at vdd less two PMOS stack voltages, so every
supply step pushed the junction capacitance's charge through the mirror,
and a rise detector re-blanked the Schmitt input on every rise of vdd. That
cleared a legitimate flag on a step and let a 1 ms ramp raise a false one
(review R12 to R14, and R21 to R24 on the drawn core). Three attempts at a
timed blanking were built on it, and each traded one row for another:

- Attempt 1 held the flag in an output latch during blanking and added a
  fall detector. It held the flag through ±0.6 V steps at tt, but ten runs
  of its benches stopped the solver at a blank edge at slow and fast, code
  0 did not raise the flag at 175 °C at slow, and a 0.3 V square wave with
  a step every 100 µs kept a die 5 °C above its trip from ever raising the
  flag (review S1 to S4).
- Attempt 2 filtered the output and ran the precharge only while a slope
  detector saw vdd rise. It met every power-up row at tt (code 0 at 175 °C
  in 97.2 µs), but a 0.3 V step at 125 and 140 °C raised the flag, because
  such a step does not reach the slope detector's threshold.
- Attempt 3 kept the landed blanking and added the filter, the slope
  detector and a join of s to d. It kept every step quiet and held the
  flag at tt, but power-up took 208.3 µs at code 0 at 175 °C and its 1 ms
  ramps and a +0.3 V step stopped the solver.

All three were run with ``signoff sim`` of their own benches on the
extracted leak_dac and mirror; none landed. The sense front end above
removes the cause instead: s is held from vb, which is held against vss,
so a step of vdd moves no junction charge through the mirror and nothing
in the supply range needs the blanking. The rows that the three attempts
left open (``supply_step_hold``, ``supply_step_hold_175``,
``powerup_ramp_quiet``, ``powerup_ramp_trip``) are met on this version,
and the own rows below judge what the review asked for beyond the
specification:

- ``supply_ripple_hold`` and ``supply_ripple_quiet``: 0.1 and 0.3 V square
  ripple at 1 and 100 kHz for 2 ms at code 7, die 5 °C above and below its
  trip. At tt the flag stayed at least 1.575 V above half of vdd and the
  quiet die's flag peaked at 2.2 µV (``signoff sim signoff/gunlek.toml
  supply_ripple --corner tt``, extracted core, this version).
- ``supply_step_small_quiet``: 0.1 and 0.3 V steps at 125 and 140 °C.
- ``supply_dip_quiet``: 1 ms dips to 1.5 and 2.5 V with the die 3 °C below
  its trip, which drain vb and call the bias watch.
- Each bench that starts from an operating point checks that vb has settled
  before its step (``vb_before``), since a bench that began with vb off its
  level would judge the creep rather than the step.

Their figures at every corner are in the results table of the README, from
the clean-clone CI run.

Power-up at the extreme codes and slow ramps
--------------------------------------------

The ``powerup_drive`` bench drives the core pins as the logic does with
trim_en low, at the code of the row, ramps vdd from 0 V through 100 Ω over
the ramp of the row and runs 400 µs after the ramp's end (1 ms for code 0).
For the overdrive row it first sweeps the temperature up from 95 °C at code
31 to find its rising trip, then runs the die 25 °C above it. Figures of
``signoff sim signoff/gunlek.toml powerup_drive --corner C`` on this
version (extracted leak_dac, mirror and bias):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
   * - powerup_trip_code31, 175 °C (µs)
     - 87.7
     - 99.3
   * - powerup_trip_code31_overdrive (µs)
     - 140.9
     - 164.2
   * - powerup_trip_code0, 175 °C (µs)
     - 466
     - 392
   * - powerup_ramp_quiet, 1 µs and 1 ms ramps, −40 and 125 °C, worst (mV)
     - 6.2
     - 4.5
   * - powerup_ramp_near_trip, code 7, 3 °C below its trip (mV)
     - 12.3
     - 8.0

The fast corner and the 1 µs ramp at 175 °C at tt are in the README's
results table from the CI run.

Code 31 powers up well within 200 µs, with the die at 175 °C and 25 °C
above its own trip. Code 0 does not, and the row stays in
``signoff/pending`` as out of reach. On the extracted core code 0 trips at
173.9, 171.1 and 177.9 °C at tt, slow and fast (codes bench), so a die at
175 °C has 1.1 and 3.9 °C of overdrive at tt and slow and none at fast.
After the blanking, out approaches its final value from below, with the
settling of s (τ_s at code 0 is 66 to 92 µs, ``block`` bench of the CI run),
of out through R_L and its 1 pF, and of vb's creep to its level after the
precharge. Taken together as one effective time constant τ, out crosses
VTH+ at

    t ≈ τ ln(1 / (1 − e^(−k ΔT)))

after the release, with k ≈ 0.068 /K the slope of ln(I_u R_L) and ΔT the
overdrive. The tt run fits τ ≈ 150 µs (1.1 °C of overdrive, 466 µs from
the start of the ramp with the blanking ending at about 76 µs). One degree
of overdrive gives t ≈ 2.7 τ, and 200 µs from the start of the ramp, with
about 120 µs left after the blanking, needs e^(−k ΔT) ≤ 0.55, ΔT of about
9 °C. The time grows without
bound as the overdrive goes to zero, for any threshold detector, and the
specification asks code 0 to trip above 165 °C at every crossing, which
leaves at most 10 °C at 175 °C, and the corners give 1.1, 3.9 and
−2.9 °C. Attempt 2 below reached 97.2 µs at tt because its
precharge left s close to its final level at the release. A start at or
above the final level is what raises a false flag for a die just below its
trip (own row ``powerup_ramp_near_trip``), so this version starts out from
below, and the bound applies. A die that is trimmed to code 0 leaks far more than the
typical die, so its own code 0 trips near 150 °C and it has about 25 °C of
overdrive at 175 °C, as the overdrive row judges for code 31.

The three recorded attempts: the landed front end before this version,
444, 464 and 628 µs at tt, slow and fast; attempt 2 of the supply-transient
fix, 97.2 µs at tt, which missed the small step and did not land; and this
version, whose precharge and bias watch keep every other power-up row but
leave code 0 at 466 and 392 µs at tt and slow and without a rise at fast.

Supply current
--------------

The supply current with the flag low is that of the settled operating
point, so the idd bench solves it rather than a transient. The bench solves
the operating point at 125 °C, where it settles with flag and blank low, and
sweeps the temperature to the die's in steps of at most 5 °C, each point
starting from the last. It fails if the flag or blank is high at the die
temperature.

On the sense front end the sweep holds that state down to 70 °C at tt and
then loses it: at 65 °C Newton's method did not converge from the 70 °C
point, gmin and source stepping failed, and ngspice's transient fallback
found the power-up state, with blank, pre and lost high and the precharge
drawing 6.8 µA (a run by hand of the 60 °C deck of ``make idd-sweep`` with
every start-up node saved). At 70 °C lost sat at 13 mV, far from its
threshold, and no node of the start-up cell was near a switching point, so
the jump is taken to be the solver's and not a state that the circuit
reaches; this was not proven. The bench therefore refuses the 27 and 60 °C
points, idd_27 (a stretch row) prints no figure on this version, and the
sweep below has no point under 100 °C. A sweep in steps of 1 °C was started
and stopped unfinished for lack of time. This stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - 100
     - 125
     - 140
   * - idd_na (nA)
     - 297.8
     - 756.3
     - 1486.0
   * - Gates, logic_na (nA)
     - 294.0
     - 724.8
     - 1227.7
   * - Analog, analog_na (nA)
     - 3.80
     - 31.50
     - 258.3
   * - share_mirror_na
     - 2.953
     - 11.239
     - 28.892
   * - share_bias_na
     - 0.164
     - 0.682
     - 1.517
   * - share_schmitt_na
     - 0.081
     - 17.309
     - 223.03
   * - share_startup_na, share_watch_na
     - 0.059, 0.058
     - 0.229, 0.218
     - 0.501, 0.462

The figures come from ``make idd-sweep`` on this version (``signoff sim
signoff/gunlek.toml idd --corner tt --at temp=-40,27,60,100,125,140``,
extracted leak_dac, mirror and bias, the search as its routed netlist, run
with ``-j 2``); the −40 °C point was stopped unfinished after 25 minutes.
The 125 °C figures agree with the CI run's ``idd_125``. The analog current
at 125 °C fell from 40.6 to 31.5 nA with the sense front end: the mirror's
share from 17.7 to 11.2 nA and the Schmitt trigger's from 20.9 to 17.3 nA. The bias cell
draws 0.68 nA there and the code watch 0.22 nA.

The search's gates are in idd_na as the routed netlist of the flow, 144
cells. ``make`` converts the flow's 6_final.v with ``tools/gates_spice.py``
and the kit's cell netlists. 6_final.v leaves out the cells that the flow
counts as physical only, among them decaps, which leak, so the converter
also reads 6_final.def. The 1,194 fill cells of this run have no devices
and are left out, and the run places no decap or antenna cell. The gates
run in a deck of their own, benches/idd_logic.cir, held as in operation
(clock stopped, trim_en low, code_in 16, rst_n pulsed at power-up, every
input through 10 kΩ), and benches/idd.py adds their current to the analog
deck's. The 111 cells that Yosys synthesised before placement drew
17.93 nA at 27 °C and 580.9 nA at 125 °C in the previous version of the
bench. The routed netlist draws 22.04 and 724.8 nA, 23 and 25 % more,
with its 33 buffers and 3 dummy loads. idd_125 is 765.4 nA, and idd_27 is
22.28 nA, which misses the 20 nA stretch goal by 2.3 nA.

The deck first pulsed rst_n with a 1 µs ramp. On the routed netlist the
transient then stopped at 150.36 µs with "timestep too small", as rst_n
passed 0.43 V at the new input buffer. With a largest step of 100 ns the
same deck ran to the end, but the code_out flip-flops came out set after
the reset and the held-state check refused the run. One flip-flop with
the same input buffer and hold multiplexer, stepped at 1 ns and at
100 ns, stayed reset. rst_n now rises in 10 ns, as a host's output does.
The gates then draw 22.0412 nA at 27 °C with a largest step of 1 µs and
of 100 ns, and with a 100 ns edge.

Shares of the analog current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table of this section is of the earlier front end (the CI run of
c4737ac); the shares of this version at 100 to 140 °C are in the table
above.

The idd bench splits analog_na by block. benches/idd.py reads the
``gunlek`` subcircuit of cells/gunlek.spice and writes it into the run
folder with a 0 V source in series with the vdd and the vdd_core pin of
every instance, and a ``.save`` of each. The split therefore follows the
top as it changes, and a new block gets its share without an edit to the
bench. Before, a replica of the Schmitt trigger on a supply of its own
stood in for its current. The analog deck writes the sweep as an ASCII raw
file, and idd.py reads the total and every share at the die temperature
from it. Every run must find the shares' sum within 0.05 pA of analog_na,
or it fails. The rails' own rshunt (1e15 Ω on four nodes) carries 9 fA
that is in analog_na but in no share, which every run prints as
``share_residual_na = -0.000009``.

.. list-table::
   :header-rows: 1

   * - Share (nA)
     - 27 °C
     - 125 °C
     - 140 °C
   * - share_mirror_na
     - 0.230891
     - 17.676089
     - 44.097139
   * - share_schmitt_na
     - 0.001290
     - 20.929674
     - 232.937094
   * - share_startup_na
     - 0.000949
     - 0.231187
     - 0.505899
   * - share_dac_na
     - 0.000139
     - 0.022551
     - 0.069092
   * - share_shift4_na
     - 0.001103
     - 0.242692
     - 0.504873
   * - share_shift3_na, share_shift2_na, share_shift1_na, share_shift0_na
     - 0.001125 to 0.001128
     - 0.249158 to 0.249163
     - 0.520152 to 0.520160
   * - share_shift_reset_na
     - 0.001096
     - 0.242686
     - 0.504867
   * - share_shift4_core_na, share_shift_reset_core_na
     - 0.000031
     - 0.012019
     - 0.025407
   * - share_shift3_core_na to share_shift0_core_na
     - 0.000084
     - 0.045520
     - 0.098192
   * - share_shift_flag_core_na
     - 0.000169
     - 0.090623
     - 0.195870
   * - analog_na
     - 0.2406
     - 40.6383
     - 281.3390

At 27 °C the mirror draws 96 % of the analog current. The analog current
grows from 41 to 281 nA between 125 and 140 °C because the Schmitt input
then lies above VTH−, where its two branches conduct (232.9 nA at
140 °C). The shifters of bit 4 and of the trial reset draw less from
both supplies than those of bits 3 to 0, because code 16 and the released
reset hold their inputs low and the others' high.

At 27 °C the analog part moves by about 2 pA (1 %) with the solver's path
to the operating point. The deck of the previous version, with the Schmitt
replica, gave 0.2426 nA, the same deck without the replica 0.2418 nA,
with the ammeters 0.2406 nA, and without them but with vntol cut from 1 µV
to 1 nV 0.2427 nA (runs by hand on the netlists of the 27 °C run). With
vntol at 1 nV and the ammeters, and with reltol at 1e-5, the sweep ended
with blank high and the deck refused it. At 125 °C the previous deck and
this one agree (40.64 nA).

Run time of CI
--------------

The clean-clone CI run of ce36c54 (the sense front end) took 1,497 s with
an empty HOME, while other runs of ``signoff sim`` shared the machine's
cores: the rows 1,066 s and the planted faults of gunlek 270 s. It stopped
after the gunlek configuration, whose ``core_late_quiet`` failed at slow,
so the leak_dac and mirror configurations did not run in it. The clean-clone CI run of
1490875, with that row listed in ``signoff/pending``, passed in 1,351 s
with an empty HOME: the gunlek rows 904 s and its planted faults 284 s,
bias, leak_dac and mirror signed off, and gunlek open on its pending rows
alone. Before the
sense front end, the clean-clone CI run of c4737ac took 1,137 s: the idd
bench solves operating points instead of a 10 ms transient, the trim search
is clocked from a digital source, and the supply_fall and supply_step_hold
decks use Gear's rule at a largest step of 1 µs. Each of those changes and
the settings that failed are in the design failures below.

Trim logic
----------

The search's self-checking bench (tests/logic, the ``logic`` bench) trims
1,000 dies at each of tt, slow and fast, drawn with seed 1 from the
model's population by ``python3 -m model.dies`` when the bench runs. Each
die in SystemVerilog raises its flag when 150 °C lies at or above the
rising trip of the code applied, and the search's trial reset clears it,
as the Schmitt input reset does. Every found code is checked against the
model's expected code, and every trial's window and code, done, the code
held on the pins, a restart without reset, trim_en dropped with the clock
stopped and running, and a clock stopped for 500 cycles are checked as
well. It gives ``failures = 0`` and ``unknown_outputs = 0`` in about 60 s.
The planted logic fault ``flag_sampled_first_cycle`` gives 2,991 failures.

``flow/run.py`` runs the search through the kit's stock OpenROAD flow with
the settings that ``signoff help closing`` gives for ihp-sg13g2, a 10 µs
clock and a 5 % derate on cells and nets, and times the routed netlist in
OpenSTA one corner at a time. It takes 76 to 85 s on two threads and gives
no routing violation, setup slack of 100.05 and 100.03 ns and hold slack
of 0.277 and 0.117 ns at slow and fast (``signoff sim signoff/gunlek.toml
flow``). The tester's inputs and the outputs get 20 % of the period each,
and flag, which is asynchronous, gets a 100 ns largest delay to the first
synchroniser stage and no hold check.

Mismatch
--------

``make mismatch-sweeps`` runs the midcode and codes benches with 100
fixed-seed samples at each corner (extracted core). Each sample draws the
kit's mismatch of every MOS (threshold, mobility, width and length), of the
rhigh and other resistors (sheet resistance, width and length) and of the
MIM capacitors. The kit does not mismatch junction leakage: a unit's
leakage is a current density times its drawn area and edge, so every unit
leaks the same in every sample, and these figures cover the mirror, the
load and the Schmitt trigger, not the leakage units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid-code trip, range (σ), °C
     - Code 0, range (σ), °C
     - Code 31, range (σ), °C
   * - tt
     - 139.9 to 142.9 (0.58)
     - 170.9 to 173.4 (0.46)
     - 130.6 to 134.1 (0.64)
   * - slow
     - 138.4 to 141.4 (0.56)
     - 169.4 to 171.6 (0.42)
     - 129.6 to 132.9 (0.63)
   * - fast
     - 142.4 to 145.6 (0.58)
     - 173.9 to 176.1 (0.44)
     - 133.4 to 136.9 (0.64)

Every sample meets the code rows, and 3σ of the mid-code trip is at most
1.75 °C against the specification's 6 °C. The trips are read from sweeps in
0.25 °C steps, so single figures carry ±0.125 °C.

``make mismatch-trim`` runs the trim bench at tt on the nominal die and on
five mismatched dies (seeds 1 to 5 of ``signoff sim signoff/gunlek.toml trim
--corner tt --samples 5 --at temp=150``, extracted core). Every die found
code 7, as the nominal one did.

.. list-table::
   :header-rows: 1

   * - Die
     - Code
     - Rising trip (°C)
     - Falling trip (°C)
     - Next code's rising trip (°C)
   * - nominal
     - 7
     - 151.41
     - 137.38
     - 149.61
   * - sample 1
     - 7
     - 151.30
     - 137.38
     - 149.51
   * - sample 2
     - 7
     - 150.32
     - 135.88
     - 148.50
   * - sample 3
     - 7
     - 150.86
     - 136.88
     - 149.06
   * - sample 4
     - 7
     - 150.66
     - 136.88
     - 148.85
   * - sample 5
     - 7
     - 151.25
     - 137.38
     - 149.45

All five dies trim to within 150.3 and 151.3 °C, inside 150 ±3 °C. They
all land on the same code because the kit's mismatch moves the trip by
about 0.6 °C (σ) while a code step is about 1.8 °C here. The falling trips
come from sweeps in 0.25 °C steps and the rising ones from 0.01 °C steps.

No published figure for the spread of junction leakage between units of
one array was found. The nearest published figure is die to die: in
"Diode Leakage Current Based Low Power, On-chip High Temperature Sensor
Circuit" (Huque, Islam, Blalock and Tolbert), the discussion of its Fig. 2
reports a 20 °C offset between measured and simulated leakage of one diode.
At the measured slope of 0.068 /K that is a factor of about 3.9 in leakage.
The model's population carries that as an estimate of the die-level spread,
labelled as one (see the model below).

Model of errors and noise
-------------------------

The model in ``model/`` predicts the rising trip of every code at any vdd
from 3.0 to 3.6 V from block runs at the same corner. At code n, with g(n)
of its five groups steered to s, the DAC sinks I_s from s and the mirror
passes I_out to out:

.. code-block:: text

   I_s(n)  = (2 + n) I_u − (5 + 2 g(n)) I_sw − I_off
   I_out   = G I_s + K I_u

Code n trips where I_out R_L = VTH+ and releases where the same product
falls to VTH−. The search keeps the largest code whose rising trip lies
above 150 °C, and the model runs it bit by bit as the logic does.

I_sw is the net leakage of one switch terminal on s. It is mostly the p+
drain of the switch's PMOS, whose n-well sits on vdd, so it flows into s
against the units. The s side of the five switches to s is on s at every
code, and each group steered to s adds the group side of both its
switches. Whatever the code, five of these terminals belong to switches
that are off, and I_off is their own leakage on top, a current that grows
steeply with vdd and little with temperature, as gate-induced drain leakage
does. K I_u is the
leakage of the mirror's own junctions on s and out, counted in units of
I_u at the output.

The unit current has the form of JUNCAP2 (the JUNCAP2 200.5 model that the
kit's PSP 103.6 models contain, its temperature scaling of the ideal and
Shockley-Read-Hall currents), and its generation term follows vdd through
the bias of s:

.. code-block:: text

   I_u(T, V) = I_diff ftd(T, Eg_area)^2 + I_gen (1 + γ y) ftd(T, Eg_gen)
   ftd(T)    = (T / Tr)^1.5 exp((Eg(Tr) / k Tr − Eg(T) / k T) / 2)
   Eg(T)     = Eg − 7.02e-4 T^2 / (1108 + T)
   x         = (T − 150 °C) / 50 °C
   y         = (V − 3.3 V) / 0.3 V

Tr is 150 °C, so I_diff and I_gen are each term's share at 150 °C and
3.3 V. Eg_area is 1.1984 V, PHIGBOT of the kit's hv NMOS. Eg_gen is fitted
and carries the generation and tunnelling currents of the area and the
combed edge together. G, ln R_L, VTH+, VTH−, ln I_sw and I_off are
quadratics in x with a term linear in y, and K is linear in y.

The ``model`` bench (``signoff sim signoff/gunlek.toml model --corner C``)
runs, at 3.0, 3.3 and 3.6 V and at 110 to 185 °C in 5 °C steps:

- the Schmitt trigger alone, its input swept up and down in 1 mV steps
  through 5 MΩ, for VTH+ and VTH−;
- mirror and bias with s sunk by a current source and out held at VTH+
  through an ammeter, and rload alone held at VTH+. The sink is set in
  three steps (one to the load current over the output current, then two
  secant steps) until out carries the load's current at VTH+, as at a
  trip, to within 0.001 %. This gives G, K, R_L and the bias of s at a
  trip;
- leak_dac alone with s and d held at that bias, at codes 0, 1, 2, 4, 8, 16
  and 31, for I_u, I_sw and I_off by least squares. The three currents
  leave less than 0.001 % of any DAC current unexplained.

Every block run thus sits at the current of a trip, 0.84 to 0.94 nA into
the mirror at tt over the whole range of temperature. s then lies at 1.39 V at 110 °C and
1.94 V at 185 °C (tt, 3.3 V), because vb rises with the leakage that makes
it. The bench fits the model, sweeps the whole circuit over temperature at
codes 0, 8, 16, 24 and 31 in 0.25 °C steps at the corner's vdd, and runs
.noise. Its figures at each corner come from ``make model-params`` on this
version (leak_dac, mirror and bias extracted, the three corners run side by
side), which wrote ``model/params/``; the trim bench's codes come from
``signoff sim signoff/gunlek.toml trim --corner C`` on the same version:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (3.3 V)
     - slow (3.0 V)
     - fast (3.6 V)
   * - trip_error_c, model minus transistors (°C)
     - −0.09 (code 24)
     - +0.07 (code 31)
     - −0.08 (code 0)
   * - Error at codes 0 / 8 / 16 / 24 / 31 (°C)
     - +0.06 / −0.08 / −0.02 / −0.09 / −0.07
     - −0.04 / −0.06 / +0.05 / +0.00 / +0.07
     - −0.08 / +0.02 / −0.03 / +0.07 / +0.04
   * - Trip of codes 0 and 31 on transistors (°C)
     - 173.88, 132.38
     - 171.12, 128.62
     - 177.88, 136.62
   * - Largest residual of the leakage fit (%)
     - 0.44
     - 0.44
     - 0.45
   * - Largest residual of the switch-current fit (%)
     - 1.63
     - 1.53
     - 1.91
   * - Code found by the trim bench, its trip (°C)
     - 8, 150.28
     - 6, 151.07
     - 11, 150.83

The fitted terms themselves (I_diff and I_gen, the switch and off-switch
currents, G, K, R_L and the thresholds with their supply terms) are in
``model/params/``. The rest of this section was written on the schematic
fit of the same front end (``make model-params`` with ``--schematic``) and
was not rerun on the extracted core.

The switch terms weigh most at the low codes. At code 0 and 150 °C the five
switch terminals take 28 % of what the two fixed units sink at tt (see
Design failures). I_sw
moves with the bias across its p+ junction (vdd less s), which is why ln
I_sw is fitted over temperature and vdd rather than in the JUNCAP2 form.
The I_off fit leaves up to 0.7 pA, less than 0.1 % of the 0.9 nA that s
carries at a trip. A single activation energy fitted at 135, 150 and 170 °C
puts the trip of code 0 1.11, 0.64 and 1.89 °C from the JUNCAP2 form at tt,
slow and fast.

Over 3.0 to 3.6 V, vb rises by 43, 70 and 30 mV at 150 °C (tt, slow, fast)
and s by 37, 58 and 25 mV. VTH+ moves by less than 0.3 mV and VTH− rises by
about 3 mV. The trimmed code's trip rises by
0.15, 0.17 and 0.34 °C from 3.0 to 3.6 V, mostly because I_sw grows with
vdd (by 0.41 in ln I_sw per volt) and takes more of the units' current. The
trim bench on the same schematics at tt (``signoff sim signoff/gunlek.toml
trim --corner tt --schematic``) finds code 8 at 150.19 °C, 150.12 °C at
3.0 V and 150.38 °C at 3.6 V, against 150.21, 150.14 and 150.30 °C from the
model.

The planted fault ``code_bits_swapped`` gives the shifters of code bits 3
and 4 each other's input at the analog top, so the DAC steers 18 units at
code 8 and 10 at code 16. The model takes the code as written, and
trip_error_c becomes −8.86, +9.21 and +8.89 °C at tt, slow and fast
(``signoff sim`` of the model bench with ``--schematic`` on a patched copy),
against the limit of ±2 °C.

Population
~~~~~~~~~~

``make model-population`` runs the bench's block runs at 150 °C over 100
fixed-seed mismatch samples at tt (``signoff sim -j 1 model/population.toml
model_blocks --samples 100``, on this version with leak_dac, mirror and bias
extracted; this run used ``-j 3``). Their spread, written to
``model/params/spread.json``, is 3.63 % in G, 0.05 % in R_L, 1.43 % in
VTH+ and 3.24 % in VTH−. The mismatch moves s by 11.2 mV (σ) and the unit
current by 0.27 %, which the population leaves out. Every die of
the population draws G, R_L, VTH+ and VTH− with their measured covariance,
a die-level leakage factor on I_u, I_sw and I_off that is an estimate (the
published 20 °C offset, see Mismatch, taken as three sigma of a log-normal
spread, σ(ln I) = 0.453), and its supply, uniform from 3.0 to 3.6 V. Each
unit of a die leaks alike, because no figure for the spread within an array
was found. Each die is trimmed at 150 °C at its own supply. The trimmed
trip of 10,000 dies (seed 1) at each corner's parameters (``make
model-params`` on this version, extracted core), at the supply of the trim
and then with the same code at each end of the range:

.. list-table::
   :header-rows: 1

   * - Figure
     - Supply
     - tt
     - slow
     - fast
   * - Mean, σ (°C)
     - drawn
     - 150.9, 0.76
     - 151.1, 0.89
     - 150.7, 0.73
   * - 
     - 3.0 V
     - 150.7, 0.72
     - 150.9, 0.85
     - 150.6, 0.71
   * - 
     - 3.6 V
     - 151.1, 0.82
     - 151.2, 0.96
     - 150.9, 0.78
   * - Within ±3 °C (%)
     - drawn
     - 97.8
     - 95.4
     - 98.5
   * - 
     - 3.0 V
     - 98.6
     - 96.8
     - 98.9
   * - 
     - 3.6 V
     - 96.6
     - 93.4
     - 97.9
   * - Within ±1.5 °C (%)
     - drawn
     - 82.5
     - 75.2
     - 89.6
   * - 
     - 3.0 V
     - 86.5
     - 79.0
     - 92.0
   * - 
     - 3.6 V
     - 77.2
     - 70.2
     - 85.0
   * - Range (°C)
     - drawn
     - 150.0 to 157.0
     - 147.1 to 155.5
     - 150.0 to 160.6
   * - Dies with no code above 150 °C
     - drawn
     - 0
     - 3
     - 0
   * - Leakage range for ±3 °C, relative to the typical die
     - corner's
     - 0.24 to 1.79
     - 0.20 to 1.44
     - 0.32 to 2.41
   * - Leakage range for ±1.5 °C
     - corner's
     - 0.27 to 1.02
     - 0.87 to 1.08
     - 0.72 to 1.35

A die trimmed and run at the same supply never trips below 150 °C unless
no code trips above it, and one run at 3.0 V after a trim at a higher
supply trips up to 0.9 °C lower. The leakage ranges hold
mismatch at zero at the corner's own vdd. Above the upper end the search
lands on code 1 or 0, whose steps are 4.5 and 5.2 °C at tt (review R17). Below the
lower end even code 31 trips above 153 °C. At slow the ±1.5 °C range of leakage is narrow, because the typical die
trims about 1 °C above 150 °C there. You
can draw dies of the population for a testbench with ``python3 -m
model.dies``, which gives each die its drawn supply and the trips there.

Chatter
~~~~~~~

The chatter risk is an estimate from .noise, because ngspice's devices are
silent in transient. The bench runs .noise from 0.1 Hz to 1 GHz on the sense
chain and the Schmitt trigger at the code that the model finds, 0.5 °C above
its rising trip, where the flag is high and only that state exists. The
noise at the Schmitt input is 2.16, 2.22 and 2.17 mV rms at tt, slow and
fast, or 24, 24 and 25 m°C against the slope of out over VTH+. The input
stack's two diodes and the sense cascode rank first among the devices, and
the load's rhigh gives 0.12 mV of thermal noise. No entry of the run is
negative or not a number, including the DAC's fully-on transmission gates.
A false release needs out to fall by VTH+ − VTH− (0.74 V at tt), about
340 σ, so Rice's rate with the spectrum's rms frequency gives a chance of
10^-25000 within ten years. The hysteresis, not the noise, sets the
release.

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
   power-up ramp and averages the current over the last millisecond of
   10 ms. That transient had not settled at 27 °C either. The bench now
   reaches 27 °C by a temperature sweep of operating points from 125 °C
   (see Supply current).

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
   trim bench ran it again with a print step of 150 ns and then 250 ns (no
   longer, see "Trim search stopped on a 2 ns logic edge"). The last stalls, on the supply node as blank fell,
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

Units extracted with no junction area
   Where a MOS has source and drain on one net, Magic gives one terminal
   the area and writes as=0 for the other, and the kit's model then
   computes its own small junctions for both sides, so the extracted units
   leaked far too little. Each unit's source-drain join is drawn as a
   Metal1.res marker, which Magic extracts as a resistor of 0.15 Ω and
   signoff's LVS takes for a wire, so both terminals keep their area.

Operating point lost to the metal joins
   With those 0.15 Ω joins in the extracted netlist, ngspice's operating
   point at 27 °C failed by every stepping method, still left a plot of its
   last iterate, and the block bench printed a unit current of 34 nA. The
   joins are now merged into wires by ``layout/join.py`` before simulation
   (``make extract``), and the block bench's post fails when any operating
   point gives up.

Ideal capacitors in a drawn cell
   The mirror's wire load estimates on the precharge nodes were ideal
   capacitors, which LVS refuses in a drawn cell. They were removed; the
   extraction gives those nodes 0.4 to 1.3 fF.

Wiring on s and d
   Tracks that ran the full width of the leak_dac array over every row gave
   s 139 fF and d 136 fF, mostly to the neighbouring tracks. Each track now
   spans only its own units, and s and d carry 42 and 33 fF.

Code 31 sweep started high
   At ff with wcs the combed units put code 31's trip near 128 °C, and the
   sweep from 115 °C started inside the hysteresis band, where the
   operating point settled with the flag high. Code 0 is now swept from 130
   to 215 °C and code 31 from 95 to 170 °C.

Fine trip sweep started high
   A fine sweep that started 0.75 °C below the trip settled with the flag
   high at every corner, because each DC sweep starts from a fresh
   operating point and inside the hysteresis band both states exist. A
   nodeset on the Schmitt trigger's nodes did not help. The fine sweep now
   starts 20 °C below the trip, beneath the falling trip.

A schematic fault that no longer reaches the simulation
   The planted fault that swapped group 4's select lines patched
   cells/leak_dac.spice. Since leak_dac is simulated as extracted, signoff
   refused the patched schematic against the drawn netlist and the fault
   gave an error instead of a catch. The DAC's slips are now planted in the
   layout script (``signoff/leak_dac.toml``), and the circuit fault of
   ``signoff/gunlek.toml`` wires the second segment of the load in parallel
   with the first, which code31_trip must catch.

Model block runs on the cascoded array
   When the array moved onto NMOS cascodes, the first model run at tt
   (schematic) stopped with the leakage fit leaving 5.83 % at a block run,
   above its limit of 4 %. At 170 °C the chain runs gave 334 pA per unit at
   code 0 and 400 pA at code 8. The switches' PMOS junctions, in an n-well
   on vdd, source current into s, and at code 0 the five terminals always
   on s take 28 % of what the two fixed units sink. The DAC now runs alone
   with s and d held at a trip's bias, at seven codes that separate I_u,
   I_sw and I_off, and the mirror runs with a current sink on s. The unit
   fit leaves 0.31 to 0.39 %, and its limit is now 1 %.

Mirror sink set by fixed-point steps
   Three steps of the sink times the load current over the output current
   left out 0.16 % off the load current at 180 °C at slow and 0.13 % at
   185 °C at fast, above the 0.1 % that the bench allows, because K I_u
   grows at hot. Two of the three steps are now secant steps, which leave
   at most 0.0005 %.

Switches that are off, at the fast corner
   At ff and 3.6 V, units and switch terminals alone left 0.55 % of the DAC
   current unexplained at 110 °C, above the 0.5 % that the bench allows.
   The five switches that are off source 2.9 pA into s there at any code,
   0.4 pA at 3.0 V. The DAC fit now carries I_off, and leaves less than
   0.001 %.

Model chain run at one code
   With the block runs at code 8, the mirror's output reached 3.2 V above
   165 °C and G fell to 28.5 there and to 14 at 175 °C, and the current per
   unit differed by about 3 % between codes 0 and 31 at one temperature.
   The block runs now hold out at VTH+ through an ammeter, run the load
   alone held at VTH+, and run each temperature at the code whose output
   current comes nearest the load's. The model's error fell from +0.74 and
   −0.58 °C to within ±0.46 °C.

One bandgap for both leakage terms
   With 1.1984 V for both terms the leakage fit left 9 to 11 % over 115 to
   175 °C, and a single activation energy 21 %. The generation term's
   bandgap is now fitted.

.noise would not start
   The noise run's operating point stopped with "Too many iterations without
   convergence" with the Schmitt trigger latched, and then with "ac input
   not found". On the whole circuit half a degree below the trip it settled
   with the flag high. The noise now runs on the sense chain and the Schmitt
   trigger alone, with itl1 of 1000 and ``ac 1`` on the supply, 0.5 °C above
   the trip.

Measured values lost between sweeps
   A value measured in one DC sweep is gone after the next sweep, so the
   model bench keeps each one in a string variable.

Mismatch samples on every core
   ``signoff sim --samples`` uses every core by default, so the population
   run passes ``-j 1``.

Detector lost on stepping up its reference
   In attempt 2 a rise detector that switched to a 0.8 µA reference when
   blank rose cleared hp before hp reached its plateau, so a slow ramp
   ended blank early. A separate slope detector that is never cleared, with
   its trip node on an rhigh, took its place.

Regulated precharge
   A variant of attempt 2 kept the precharge on while out stayed above a
   second comparator's level near 0.7 VTH+. Because out lags the mirror's
   current, it overshot into starvation (code 31 25 °C above its trip
   took 226 µs) and its toggling stopped the transient. It was dropped.

Code 31 sweep started inside the hysteresis
   The power-up bench's sweep for the trip of code 31 started at 115 °C and
   found the flag high at the slow corner, because the operating point there
   lies inside code 31's hysteresis band. It now starts at 95 °C, as the
   codes bench does for code 31.

Supply step run shortened
   The step bench was cut from 2 ms to 800 µs to save CI time. Two of its
   runs at tt (+0.3 V at 125 °C) then stopped on "timestep too small" at
   160 µs, and so did the 2 ms run with the fall folded into the same deck
   through a start_v parameter, although supply_step_quiet was met before.
   The step deck is back to the text that met the row, and the −0.6 V fall
   runs in a deck of its own (benches/supply_fall.sp) with literal values.

Power-up bench figures after a sweep
   In the overdrive case of powerup_drive the stop time, kept as a vector,
   was gone after the DC sweep, so the measure of the lowest flag after the
   ramp found no value. It is now read from a string variable. The time to
   a high flag after a 1 ms ramp came out negative where the flag rose
   during the ramp; it is now 0 when the flag is high from the ramp's end
   on, and the last rise after a low otherwise.

Gates in the idd transient
   About 1,500 kit MOS devices cost 25 ms per time point, mostly in loading
   the matrix, or four minutes per simulated millisecond at the 100 ns
   step of the idd transient. The gates now run in a short deck of their
   own, and the idd bench adds the two currents.

Gate deck stopped at the first point
   With vdd_core stepped from 0 V the gate deck stopped on "timestep too
   small" at the first point, and with a 10 µs ramp at 1.8 µs, at largest
   steps of 1 and 10 µs alike. The rail now ramps and the deck uses Gear
   integration, so 2 ms runs in about 50 s.
   At −40 and 0 °C the 10 µs ramp still stopped the deck at about 2 µs,
   so the rail and the tester's inputs now ramp over 100 µs and rst_n is
   released at 150 µs. The gate current at 27 and 125 °C did not change.

Flag constrained by a largest delay alone
   check_setup reported flag as an input without a delay and the first
   synchroniser stage as unconstrained. A zero input delay now gives it a
   clock, and the 100 ns largest delay stays, with no hold check.

Clock-tree dummy loads without parasitics
   Three dummy loads of the clock tree have outputs with no net, so OpenSTA
   reports them as unannotated. The flow script accepts an unannotated
   driver only where its pin has no net in the netlist.

Mapped cells without port directions
   Yosys's ``check -assert`` failed on the first synthesis, because without
   ``read_liberty -lib`` the mapped cells had no port directions. The
   Liberty is now read as a library first.

Mismatched trims at 27 °C
   The first ``make mismatch-trim`` on this design gave code 31 on all five
   mismatched dies and then failed in its sweeps. A run with samples drops
   the rows' temperature, so the search ran with the die at 27 °C, where
   the flag never rises. The make target now passes ``--at temp=150``, and
   the trim bench refuses any other die temperature with a message.

Two drawings at once
   In the clean-clone CI run of 855e940, the layout fault
   dac_unit_in_wrong_group failed to build instead of being caught: the
   kit's PCell library writes and then removes a file of fixed name in the
   temporary folder while it loads, and the two faults of
   ``signoff/leak_dac.toml`` were drawn side by side, so one drawing found
   the file gone. layout/draw.py now gives each run a temporary folder of its
   own. ``signoff run signoff/leak_dac.toml`` on a clean copy then caught
   both layout faults.

Trim search stopped on a 2 ns logic edge
   With the search clocked from a digital source, the trim bench at the fast
   corner stopped on "timestep too small" at 2.915 ms, at a clock edge after
   a 1 µs step, at every print step, largest step (0.5 to 2 µs), Gear
   integration and clock shift of 5 to 30 ns that was tried. The logic's
   outputs entered the 10 kΩ drivers with 2 ns edges. With 20 ns edges the
   search ran through at every corner and found the same codes and trips as
   before (``signoff sim signoff/gunlek.toml trim`` at tt, slow and fast:
   codes 7, 6 and 9, rising trips 151.41, 151.34 and 151.12 °C). The
   power-up benches, which share the bridge, gave the same figures as
   before at every corner. The trim bench no longer reruns a stopped search
   with another print step, since with the digital clock each of 150, 200
   and 250 ns stopped at the same edge.

Integration of the supply-transient benches
   Each transient bench stops now and then on "timestep too small" with
   trouble on vdd, where the start-up block's Schmitt stage switches at the
   end of a blanking. The supply_step deck held to 50 ns with the
   trapezoidal rule ran all 12 cases, and was tried with other settings to
   cut its four minutes a case. Over the 12 cases (``signoff sim
   signoff/gunlek.toml supply_step`` at tt, slow and fast), Gear's rule at a
   largest step of 1 µs stopped in 1 case, with abstol at 1e-13 in 2, with
   vntol at 10 µV in 4, at 200 ns in 2, and the trapezoidal rule at 1 µs
   stopped in 3 and at 250 ns in 2. The supply_step deck therefore keeps
   its 50 ns. On powerup_drive, Gear's rule at 1 µs stopped 4 of the 8 cases
   at tt, one of them a met row, so that deck keeps the trapezoidal rule at
   100 ns. Gear's rule at 1 µs ran every case of supply_fall (6 of 6) and
   17 of the 18 cases of supply_step_hold, against 15 of 18 before, in a
   third of the time or less, and those two decks now use it. The 1 ms
   ramp at −40 °C stopped under every setting that was tried.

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

Sense front end
~~~~~~~~~~~~~~~

The failures met while the sense front end was built, each with its cause
and fix. Unless it says otherwise, each was seen in ``signoff sim
signoff/gunlek.toml BENCH --corner C`` on the extracted leak_dac and mirror.

Solver stops at the flips of the start-up stage
   The new benches (code_change, supply_dip, supply_ripple) stopped with
   "timestep too small" on vdd at the flips of the start-up stage. Stage
   devices of 0.3/2 with 50 fF on the sense node and 20 fF on the taps keep
   the crossover current near 5 µA, and the new benches and the power-up
   benches run with trtol=1, seven times tighter than the default.

Restart latch tipped by a neighbouring edge
   The first restart latch of the code watch came up set in some runs and
   was tipped by the blank driver's edge. Two 2/2 gates now hold its nodes
   towards the idle state, several times its own load.

Early release on slow ramps
   On a 1 ms ramp the timer ran out while vdd was still near 2 V, and blank
   ended before the supply was in range. A switch in series with the timing
   resistor stays open until okv, the bias cell's supply-level flag, rises.

Operating point at 27 °C set by gmin
   With a source of about 0.1 pA at 27 °C the stack's operating point moved
   with gmin (row ``gmin_shift``). The leakage source was made ten times
   wider (20/0.5): 1 pA at 27 °C, ten times what gmin draws from the stack
   there.

Supply sensitivity of a five-diode stack
   With five 0.3/10 diodes, vb sat near 2.6 V and the source ran near the
   end of its headroom: ``vb_supply`` gave 70 mV at the slow corner against
   its 60 mV bar (``signoff sim signoff/bias.toml bias_supply``, extracted).
   Four diodes give 32.4, 48.0 and 24.4 mV at tt, slow and fast.

Two operating points of the transient benches
   The start-up nodes rc, pw, lost and armed have a second operating point
   with blank asserted, and some runs started there and judged a blanking
   instead of the step. ``benches/settled.cir`` sets them to vss with .ic in
   every bench that starts from an operating point, and the code drive deck
   has the matching .nodeset; each bench checks vb before its step.

Bias watch coupled at −40 °C
   At −40 °C a fast supply edge lifted lost through the watch's own
   capacitance and started a blanking on a ripple. An 8/2 gate from lost to
   vss (about 70 fF) now holds it.

Relaxation of the restart on a lost bias
   When lost pulsed the restart latch, a long dip cycled the timer: each
   restart ended, the bias was still low, and lost restarted it. lost now
   holds rc at vdd for as long as it is high (XPLOST), and the timer runs
   once after it falls.

Blanking held above 185 °C
   With the precharge level raised to lie above the settled vb up to 200 °C
   (the cells of commit cb696e9), the overdrive row's power-up at the slow
   corner went past 200 µs, because vb crept down for longer after the
   precharge. The precharge level of the first bias was kept, and the watch's
   threshold widened to about 0.26 V, so the blanking is held only above
   about 185 °C, outside the specified range.

Trim search stopped at a code change
   With the new front end the trim search at tt stopped with "timestep too
   small" at 11.56 ms, at a change of the trial code, on the trapezoidal rule.
   The search now runs with Gear's rule and trtol=1 at the same 1 µs largest
   step, and at tt, slow and fast it found codes 8, 6 and 11 with every trim
   row met.

Restart cut short when vdd_core arrives late, at slow
   In the clean-clone CI run of ce36c54, ``core_late_quiet`` failed at the
   slow corner: with vdd_core arriving 1 ms after vdd and the die 5 °C below
   the trip of code 7 (144.6 °C, 3.0 V), the flag that code 31 had raised
   stayed at 3.0 V. A run by hand of the CI deck with the start-up nodes
   saved showed edge_n pulsed to 10 mV and the restart latch set, but the
   latch was cleared when rc passed 1.72 V, 1.28 V below vdd, by the full
   detector (2/0.5 PMOS against 0.3/4 NMOS), before the start-up stage
   flipped; blank never rose. A clear on the stage's own
   output (sense) was tried: in one run of the start-up bench at slow and
   175 °C the restart did not come, and in a second run of the same cells
   (``--at temp=175``) it did, with rc reaching 1.81 V; the clear races the
   stage's regeneration, so it was not landed. The row stands in
   ``signoff/pending``; tt and fast are met.

Idd sweep lost below 70 °C
   On the sense front end the idd bench refuses its 27 °C point: the
   operating-point sweep from 125 °C holds the settled state to 70 °C at tt
   and then falls back to ngspice's transient operating point, which lands
   in the power-up state (blank, pre and lost high). See Supply current.

Power-up after a 1 µs ramp at 175 °C
   powerup_drive stopped with "timestep too small" on vdd at 90.5 µs at tt,
   at the flip of the Schmitt trigger, with the trapezoidal rule and
   trtol=1. With Gear's rule at the same 100 ns largest step and trtol=1 the
   run finished with the flag up 90.7 µs after the ramp (``signoff sim
   signoff/gunlek.toml powerup_drive --corner tt --at ramp=1u --at
   temp=175``). On the earlier front end Gear's rule had stopped runs of
   this deck (Integration of the supply-transient benches, above); the
   figures of every case on this version are in the CI run.
