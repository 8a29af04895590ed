Gunlek over-temperature detector
================================

Gunlek raises ``flag`` when the die passes a trip point that is trimmed to
150 °C. It senses the reverse leakage of n+ junctions, which grows about
7 % per kelvin, so it needs no bias current and its supply current follows the
leakage. The leakage of a binary-weighted array of units is mirrored up by 32
into an rhigh load, and a Schmitt trigger compares the load voltage with its
own thresholds. A successive-approximation search, run once by the tester
with the die held at 150 °C, picks the number of units on the sense node.
The block is built on IHP SG13G2 with sg13_hv devices for a 3.0 to 3.6 V
supply, and its search runs on the 1.2 V core supply.

Every figure below names its source: *extracted* means that leak_dac and
mirror were simulated from their drawn and extracted layout with the other
blocks as schematics, *schematic* that every block was a schematic, and
*model* that it comes from the Python model of errors and noise.

Operation
---------

In operation trim_en is low and the stored code is applied on code_in[4:0].
The sense node s carries the leakage of two fixed units and of the groups of
1, 2, 4, 8 and 16 units that the code selects. The other groups are steered
to the dump node d. An NMOS sense cascode between the mirror's input and s,
and a dump cascode from vdd to d, both with their gates on vb, hold s and d
one gate voltage below vb. vb is a bias made from leakage and held against
vss, so every unit keeps its reverse voltage whichever way it is steered and
whatever vdd does. The mirror copies the current of s 32 times into the load
resistor, and ``flag`` rises when the
load voltage passes VTH+ of the Schmitt trigger. It falls again at VTH−,
which lies 13 to 14 °C lower. A lower code puts fewer units on s, so a lower
code trips hotter.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - Analog supply and ground
   * - vdd_core
     - supply
     - 1.08 to 1.32 V
     - Search logic and the low side of the level shifters
   * - flag
     - output
     - vdd
     - High above the trip point, drives up to 1 pF
   * - flag_core
     - output
     - vdd_core
     - ``flag`` for core logic
   * - trim_en
     - input
     - vdd_core
     - High runs the search
   * - clk
     - input
     - vdd_core
     - Search clock, 100 kHz, stopped in operation
   * - rst_n
     - input
     - vdd_core
     - Asynchronous reset of the search and of code_out
   * - code_in[4:0]
     - input
     - vdd_core
     - Stored trim code, applied while trim_en is low
   * - code_out[4:0]
     - output
     - vdd_core
     - Code found by the last search
   * - done
     - output
     - vdd_core
     - High once the search has finished, until trim_en falls

Trim procedure
--------------

The trip point depends on the leakage of the units, which varies from die to
die, so every die is trimmed once at test. Hold the die at 150 °C, and then:

1. Apply vdd_core no later than vdd, and wait at least 5 ms after
   the later of the two, so that the power-up blanking has ended and the
   bias has settled.
2. Pulse rst_n low, or hold trim_en low for at least one clock period.
3. Raise trim_en with clk stopped, then run clk at 100 kHz.
4. Wait for done, 1,729 clock cycles (17.3 ms) after the first rising edge.
5. Read code_out[4:0] and drive code_in[4:0] with it, then store it in the
   chip's non-volatile memory.
6. Lower trim_en and stop clk. From then on drive code_in[4:0] with the
   stored code, before vdd_core reaches the core at every later power-up.

Any change of the code applied to the DAC, whether by the search, by
lowering trim_en with another code on code_in, or by vdd_core arriving after
vdd, restarts the blanking for T_b, so the flag is judged afresh on the
rising threshold. The trim bench follows steps 2 to 6 and judges the flag
after trim_en falls (row ``trim_exit_quiet``).

The search tries the bits from the most significant down. Each trial takes
288 cycles: for 224 cycles the search holds the Schmitt input low through
the trial reset, so that every decision is taken on the rising threshold,
and it samples the flag 64 cycles after the release. A bit is kept when the
flag stays low, so the search ends on the largest code whose rising trip
lies above 150 °C. A sixth trial with no bit under test settles the kept
code before done rises.

::

   trim_en ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
   clk     _____|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_______________
   trial   _____| bit 4: 288 | bit 3: 288 | ... | bit 0 | settle |___________
   reset   _____/‾‾‾224‾‾‾\64/‾‾‾224‾‾‾\64/ ...                 ____________
   done    ____________________________________________________/‾‾‾‾‾\____
   code_out ==== previous =============================X== found ==========

Keep trim_en stable while clk runs. Lowering trim_en clears the search and
done at once, and the code on the DAC returns to code_in. A search can be
restarted by stopping clk and toggling trim_en. code_out keeps its value
until the next search ends or rst_n is pulsed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd_core
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - −40
     -
     - 175
     - °C
   * - Load on flag
     -
     -
     - 1
     - pF
   * - clk during the search
     -
     - 100
     -
     - kHz
   * - vdd ramp at power-up
     - 10
     -
     -
     - µs

Electrical characteristics
--------------------------

vdd = 3.0 to 3.6 V, vdd_core = 1.08 to 1.32 V and 1 pF on flag unless a
condition says otherwise. Min and max are the extremes over the sign-off
corners tt (3.3 V), slow (ss, 3.0 V, resistors and capacitors worst case)
and fast (ff, 3.6 V, best case), and typ is the tt figure.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Rising trip point after trim
     - die trimmed at 150 °C
     - 150.3
     - 150.3
     - 151.1
     - °C
     - extracted [1]
   * - Rising trip point after trim, over supply
     - vdd 3.0 and 3.6 V
     - 150.1
     -
     - 151.4
     - °C
     - extracted [1]
   * - Falling trip point after trim
     -
     - 136.4
     - 136.4
     - 137.6
     - °C
     - extracted [1]
   * - Hysteresis
     - trimmed code
     - 13.2
     - 13.9
     - 14.2
     - °C
     - extracted [1]
   * - Rising trip point, code 0
     -
     - 171.1
     - 173.9
     - 177.9
     - °C
     - extracted [1]
   * - Rising trip point, code 31
     -
     - 128.6
     - 132.4
     - 136.6
     - °C
     - extracted [1]
   * - Mid-code trip point, σ over mismatch
     - code 16, 40 samples, tt
     -
     - 0.72
     -
     - °C
     - extracted [1]
   * - Trimmed trip point, σ over the population
     - 10,000 dies
     - 0.73
     - 0.76
     - 0.89
     - °C
     - model [2], estimate
   * - Dies trimmed within ±3 °C
     - 10,000 dies
     - 95.4
     - 97.8
     - 98.5
     - %
     - model [2], estimate
   * - Dies trimmed within ±1.5 °C
     - 10,000 dies
     - 75.2
     - 82.5
     - 89.6
     - %
     - model [2], estimate
   * - Model minus transistors, rising trip
     - codes 0, 8, 16, 24, 31
     - −0.09
     - −0.09
     - +0.07
     - °C
     - model and extracted [3]
   * - Supply current, flag low
     - 125 °C, tt, 3.3 V
     -
     - 756
     -
     - nA
     - extracted [1]
   * - Supply current, flag low
     - 27 °C, tt, 3.3 V
     -
     -
     -
     - nA
     - not measured on this version (see Known limitations)
   * - Flag at power-up
     - −40 and 125 °C, 10 µs ramp
     -
     -
     - 3.5
     - mV
     - extracted [1]
   * - Time to flag at power-up
     - 175 °C, 10 µs ramp, from 0 V, code 16
     - 80.5
     - 95.4
     - 107.4
     - µs
     - extracted [1]
   * - Time to flag at power-up, vdd_core absent
     - 175 °C
     - 73.6
     - 87.7
     - 99.3
     - µs
     - extracted [1]
   * - Blanking time
     - 125 °C
     - 67.8
     - 82.8
     - 95.2
     - µs
     - schematic [1]
   * - Blanking time
     - 175 °C
     - 61.8
     - 75.6
     - 87.1
     - µs
     - schematic [1]
   * - Schmitt VTH+
     - 150 °C
     - 1.162
     - 1.214
     - 1.279
     - V
     - extracted core [3]
   * - Schmitt VTH−
     - 150 °C
     - 0.466
     - 0.475
     - 0.492
     - V
     - extracted core [3]
   * - Load R_L
     - 150 °C
     - 30.4
     - 40.5
     - 50.6
     - MΩ
     - extracted core [3]
   * - Mirror gain
     - 150 °C
     - 31.63
     - 31.89
     - 32.00
     -
     - extracted [3]
   * - Noise at the Schmitt input
     - 0.1 Hz to 1 GHz, 0.5 °C above the trip
     - 2.05
     - 2.05
     - 2.10
     - mV rms
     - model [3], estimate from .noise
   * - Search time
     - clk 100 kHz
     -
     - 17.3
     -
     - ms
     - extracted [1]

Sources:

1. The clean-clone CI run of ce36c54 (``signoff run signoff/gunlek.toml``,
   every bench at tt, slow and fast), with leak_dac, mirror and bias
   extracted and the other blocks as schematics; the trim figures come from the trim bench, the supply
   current from the idd bench with the routed search as standard cells, and the
   blanking times from the startup bench, which runs the start-up block
   alone.
2. ``make model-population`` on this version: the model's population of 10,000 dies
   (seed 1) at the parameters of each corner, with the mismatch of 100
   fixed-seed samples at tt and the estimated leakage spread.
3. ``signoff sim signoff/gunlek.toml model`` at tt, slow and fast, run by
   ``make model-params`` on this version (extracted core): the
   model's block runs, its fit, its .noise run and its comparison with code
   sweeps on transistors.

Power-up
--------

At power-up the start-up block asserts blank for a time T_b set by an rhigh
resistor and a MOS capacitor, and the timer starts only once vdd is near
the bottom of its range. During blank the Schmitt input is held low, the
comparator is reset, the bias vb is precharged and s is held slightly above
its level, so the flag is judged on the rising threshold once blank ends.
The blanking also restarts after a collapse of vdd, when the bias has lost
its level after a dip, and on a change of the applied code; no step or
ripple of vdd inside 3.0 to 3.6 V starts it. With vdd_core absent, the level shifters steer every group to s
(code 31), which trips earliest, so a hot die still raises the flag. The
search's logic needs no reset for the flag to work.

The power-up figures at every corner (time to a high flag at 175 °C at
codes 16 and 31, with vdd_core absent, and 25 °C above the trip of code 31;
the flag during 1 µs and 1 ms ramps at −40 and 125 °C; the end of the
blanking) are in the results table of the README, from the CI run of
``signoff run signoff/gunlek.toml`` (extracted leak_dac, mirror and bias).
A die at a lower code, such as code 8, which the search keeps on a typical
die, raises the flag later than at code 16, because fewer units charge the
load once the blanking ends.
The plot shows a power-up at 175 °C at tt.

.. image:: powerup.png

Production figures
------------------

The Python model in ``model/`` predicts the trip of every code from block
runs at each corner, and agrees with the transistors within 0.094 °C
over codes 0, 8, 16, 24 and 31 (row model_agreement, ``make model-params``
on this version [3]). Its population of
10,000 dies carries the measured mismatch of the mirror, the load and the
Schmitt trigger, and a die-to-die spread of the unit leakage with σ(ln I) of
0.453. That leakage spread is an estimate, taken from a published 20 °C
offset between measured and simulated diode leakage, because the PDK does
not vary junction leakage in its mismatch models.

The search keeps the largest code whose rising trip lies above 150 °C, so
a trimmed die trips between 150 °C and the next code's step above it. The
steps are about 1 to 2.4 °C near the typical code, but 5.2 °C from code 0 to
1 and 4.5 °C from code 1 to 2 (model at tt [3]). A die that leaks more than
about twice the typical die is trimmed to code 0 or 1 and can trip more than
3 °C high. The trimmed trip holds ±3 °C for a die leakage of 0.24 to 1.79
times the typical die at tt (0.20 to 1.44 at slow, 0.32 to 2.41 at fast),
and ±1.5 °C for 0.27 to 1.02 times at tt (model, no mismatch, ``make
model-population`` [2]). A die that leaks less than the lower end trips
above 153 °C even at code 31.

The plot gives the rising trip of every code from the model beside the
five codes swept on transistors.

.. image:: trip_vs_code.png

.. image:: flag_vs_temp.png

The chatter estimate comes from a .noise run, because the simulator's
devices are silent in transient, and it is labelled as an estimate. The
noise at the Schmitt input is 2.05 to 2.10 mV rms over the corners, or
about 0.03 °C ([3]). A release needs the input to fall through the whole
hysteresis, about 350 σ, so the estimated chance of a false release within
ten years is negligible. The hysteresis, not the noise, sets the release.

Supply current
--------------

With the flag low, the block draws only leakage. At tt and 3.3 V it is
298 nA at 100 °C, 756 nA at 125 °C and 1.49 µA at 140 °C, and the search's
standard cells draw most of it (294, 725 and 1228 nA). The figures are
settled operating points from ``make idd-sweep`` on this version (extracted
leak_dac, mirror and bias, the search as the 144 cells of its routed
netlist); the 125 °C figure is also the CI run's idd_125. Below 70 °C the
bench's operating-point sweep does not hold the settled state on this
version, so no figure is given there (see Known limitations). At 140 °C the
flag is still low, but the Schmitt trigger's input lies above VTH− and its
branches draw 223 nA. The plot below is of the earlier front end, from 27
to 140 °C.

.. image:: idd_vs_temp.png

Layout
------

leak_dac, mirror and bias are drawn by ``layout/draw.py``. In leak_dac the
two fixed units and the groups of 1, 2, 4, 8 and 16 units are interleaved in
common centroid on a 5 by 7 core so that every group's centroid lies on the
array's centre, inside a ring of dummy units tied off. The mirror's input,
its 32 output devices and their cascodes are interleaved about a common
centre with dummies at the ends, and its sense and dump cascodes sit in the
substrate beside the well. In bias, vb runs along the top of the hold
capacitor and meets the PMOS well only at the leakage source's drain and the
precharge switch. Its extracted wiring (``make extract``) gives vb 1.9 fF
to vdd. Every cell passes the PDK's DRC and LVS, and the project's own
measurement of LU.b and of the wide-metal spacing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - leak_dac
     - 290.4 × 89.4
     - 25,959
   * - mirror
     - 93.7 × 18.1
     - 1,697
   * - bias
     - 64.6 × 35.6
     - 2,300

The areas are CELL.area_um2 of ``signoff run signoff/leak_dac.toml``,
``signoff run signoff/mirror.toml`` and ``signoff run signoff/bias.toml``.
The other blocks are not drawn yet.

.. image:: leak_dac.png

.. image:: mirror.png

.. image:: bias.png

Known limitations
-----------------

The following cases are not met by this version and stand in
``signoff/pending`` with their figures.

- At 175 °C a die at code 0 has little overdrive, because code 0 trips at
  171 to 178 °C on a typical die (extracted core, codes bench), and the
  flag rises 466 and 392 µs after power-up at tt and slow instead of within
  200 µs, and not at all at fast, where code 0 trips above 175 °C
  (``signoff sim signoff/gunlek.toml powerup_drive``, extracted core). A die that is trimmed to code 0 leaks
  more than the typical die and has about 25 °C of overdrive there.
- Above about 185 °C the settled bias lies above its precharge level by
  more than the bias watch's threshold, so a power-up or a dip of vdd there
  holds the blanking, with the flag low, until the die cools below that.
  This lies above the specified range.
- Without vdd_core the level shifters apply code 31, the lowest trip, so a
  missing core supply can raise the flag early but never holds it off.
- The idd bench gives no figure at 27 °C on this version: its operating-point
  sweep from 125 °C loses the settled state at 65 °C and lands in the
  power-up state, so the supply current below 100 °C is not characterised.
  The earlier front end drew 22.3 nA at 27 °C.
- With vdd_core arriving after vdd at the slow corner, 3.0 V and a die
  between the falling and rising trips of the stored code, the flag raised
  by code 31 stays high after the stored code arrives (``core_late_quiet``,
  pending): the restart of the blanking is cut short there. Apply vdd_core
  no later than vdd.
- The leakage spread between dies is an estimate from a published figure,
  and the spread between the units of one die is not known.
