Power-up at code 0, attempt 3: the sense front end held against vss
===================================================================

Row: powerup_trip_code0 (time from the start of a 10 µs ramp to a high flag,
175 °C, code 0, at most 200 µs).

Circuit: the units hang from NMOS sense and dump cascodes whose gates sit on
vb, a leakage bias held against vss and precharged at power-up; during the
blanking a follower lifts s about 0.1 V above its level, so out starts from
below at the release.

Figures: ``signoff sim signoff/gunlek.toml powerup_drive --corner C`` on
this version (extracted leak_dac, mirror and bias): the flag rose 466 and
392 µs after the start of the ramp at tt and slow, and not at all at fast,
where code 0 trips at 177.9 °C, above the die. Code 0 trips at 173.9 and
171.1 °C at tt and slow (codes bench), 1.1 and 3.9 °C of overdrive.

Outcome: unmet, out of reach. Every other power-up row is met on this
version. With out starting from below, the time to cross VTH+ is about
τ ln(1 / (1 − e^(−k ΔT))) after the release, with an effective time
constant τ of about 150 µs (the settling of s, of out and of vb after the
precharge), which needs about 9 °C of overdrive for 200 µs, while the
corners leave 1.1, 3.9 and −2.9 °C at 175 °C. The analysis is in
the design notes, section "Power-up at the extreme codes and slow ramps".
