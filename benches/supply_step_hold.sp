Gunlek supply step with the flag high

.include "$ROOT/cells/gunlek.spice"

* vdd settles at 3.0 V, or at 3.6 V for a fall, then moves by step_v in 10 us
* through 100 ohm. The DC value serves the temperature sweep.
.param start_v={step_v < 0 ? 3.6 : 3.0}
vsupply vdd_source 0 dc {start_v} pwl(0 {start_v} 100u {start_v} 110u {start_v + step_v})
.include "$ROOT/benches/rails.cir"

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

* die temperature, the row's own unless above_trip_c is set
.param above_trip_c=0
.csparam above_trip = {above_trip_c}

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag high, as a die above its trip holds it
.ic v(flag)={start_v} v(xdut.xschmitt.tripn)=0 v(xdut.xschmitt.trip)={start_v}
+ v(xdut.xschmitt.cmp)=0

.control
save flag vdd xdut.vb xdut.out

* find the rising trip at the starting supply and run the die above it
if above_trip gt 0
  dc temp 130 175 0.5
  let last = length(v(flag)) - 1
  if last lt 90
    echo "ERROR: the temperature sweep stopped early"
    quit 1
  end
  let half = 0.5 * v(vdd)[last]
  if v(flag)[0] gt half
    echo "ERROR: the flag is high at the start of the sweep"
    quit 1
  end
  if v(flag)[last] lt half
    echo "ERROR: the flag never rose in the sweep"
    quit 1
  end
  meas dc trip_rise when v(flag)=$&half rise=last
  let die = trip_rise + above_trip
  echo "trip_rise_c = $&trip_rise"
  echo "die_c = $&die"
  set temp = $&die
end

* The run covers the starved mirror after a fall, about 0.6 ms at the trip.
* Gear integration, with the largest step at 1 us: three times faster than
* the trapezoidal rule at 100 ns, which also stopped on a too-small time step
* on the +0.3 V step at the slow and fast corners.
option method=gear
tran 100n 1m 0 1u
let last = length(time) - 1
if time[last] lt 0.9999m
  echo "ERROR: the transient stopped early"
  quit 1
end
* the bias must hold its operating point up to the step
meas tran vb_start find v(xdut.vb) at=0
meas tran vb_before find v(xdut.vb) at=99u
if abs(vb_before - vb_start) gt 2m
  echo "ERROR: the bias node vb has not settled before the step"
  quit 1
end
meas tran flag_before find v(flag) at=99u
if flag_before lt 0.9 * v(vdd)[0]
  echo "ERROR: the flag is not high before the step"
  quit 1
end

* lowest flag voltage against half the supply, from the step on
let margin = v(flag) - 0.5 * v(vdd)
meas tran flag_margin min margin from=100u
echo "flag_margin_v = $&flag_margin"

* out before the step and its lowest level after it, for the record
meas tran out_before find v(xdut.out) at=99u
meas tran out_min min v(xdut.out) from=100u
echo "out_before_v = $&out_before"
echo "out_min_v = $&out_min"
.endc
.end
