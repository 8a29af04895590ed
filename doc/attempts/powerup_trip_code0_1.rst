Power-up at code 0, attempt 1: the landed front end before the cascodes
=======================================================================

Row: powerup_trip_code0 (time from the start of a 10 µs ramp to a high flag,
175 °C, code 0, at most 200 µs).

Circuit: the junction units hung directly from the PMOS input stack of the
mirror, so s sat at vdd less two stack voltages; a rise detector and a timed
precharge (an output copy of the input stack) ran for the whole of the
blanking.

Figures: ``signoff sim signoff/gunlek.toml powerup_drive --corner C`` on that
version (extracted leak_dac and mirror): the flag rose 444, 464 and 628 µs
after the start of the ramp at tt, slow and fast. Code 0 tripped at 172.1,
170.4 and 174.9 °C there, 2.9, 4.6 and 0.1 °C of overdrive.

Outcome: unmet. The precharge left the input stack a sixteenth of the
leakage when the blanking ended, and the small overdrive left out to settle
with τ_s at code 0. The analysis is in the design notes, section "Power-up
at the extreme codes and slow ramps".
