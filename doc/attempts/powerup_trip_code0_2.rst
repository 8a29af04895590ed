Power-up at code 0, attempt 2: a precharge that ends with the rise of vdd
=========================================================================

Row: powerup_trip_code0 (time from the start of a 10 µs ramp to a high flag,
175 °C, code 0, at most 200 µs).

Circuit: the earlier front end with attempt 2 of the supply-transient fix: a
filter node driving the output stage, a slope detector on an rhigh that held
the start-up timer while vdd rose, a join of s to d during the blanking, and
the mirror's precharge only while the slope detector held.

Figures: ``signoff sim`` of its own benches at tt (extracted leak_dac and
mirror): code 0 at 175 °C raised the flag in 97.2 µs, and every other
power-up row at tt was met.

Outcome: not landed. A 0.3 V supply step at 125 and 140 °C raised the flag
to vdd (supply_step_quiet), because such a step did not reach the slope
detector's threshold and the precharge never acted. The fast answer at code
0 came from a release with s near its final level, which is also what
raises a false flag for a die just below its trip. Recorded in the design
notes, section "Supply transients".
