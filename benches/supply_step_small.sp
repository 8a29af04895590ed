Gunlek small supply steps with the die just below its trip

.include "$ROOT/cells/gunlek.spice"

* vdd settles at 3.0 V, then rises by step_v in 10 us through 100 ohm. The
* DC value serves the temperature sweep.
.param step_v=0.05
vsupply vdd_source 0 dc 3.0 pwl(0 3.0 100u 3.0 110u {3.0 + step_v})
.include "$ROOT/benches/rails.cir"

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

* die below_trip_c below the rising trip
.param below_trip_c=1
.csparam below_trip = {below_trip_c}

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag low, as below its trip
.ic v(flag)=0 v(xdut.xschmitt.tripn)=3.0 v(xdut.xschmitt.trip)=0 v(xdut.xschmitt.cmp)=3.0

.control
save flag vdd xdut.vb xdut.out

* find the rising trip at 3.0 V and put the die below it
dc temp 120 185 0.5
let last = length(v(flag)) - 1
if last lt 130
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
let die = trip_rise - below_trip
echo "trip_rise_c = $&trip_rise"
echo "die_c = $&die"
set temp = $&die

* Gear integration with the largest step at 1 us, as the supply benches.
* trtol=1 holds the truncation error seven times tighter than the default.
option method=gear trtol=1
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
if flag_before gt 0.3
  echo "ERROR: the flag is high before the step"
  quit 1
end

* highest flag, and the rise of out over its level before the step
meas tran flag_max max v(flag) from=100u
meas tran out_before find v(xdut.out) at=99u
meas tran out_max max v(xdut.out) from=100u
let out_rise = 100 * (out_max - out_before) / out_before
echo "flag_max_v = $&flag_max"
echo "out_rise_pct = $&out_rise"
.endc
.end
