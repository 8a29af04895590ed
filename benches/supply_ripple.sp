Gunlek square ripple on vdd with the die near its trip

.include "$ROOT/cells/gunlek.spice"

* vdd steps between 3.3 V less and plus half of ripple_v, with 1 us edges,
* through 100 ohm. The DC value, the low level, serves the temperature sweep.
.param ripple_v=0.3 ripple_hz=1000
.param low_v={3.3 - ripple_v/2}
.csparam period_s = {1/ripple_hz}
vsupply vdd_source 0 dc {low_v} pulse({low_v} {3.3 + ripple_v/2} 100u 1u 1u {0.5/ripple_hz - 1u} {1/ripple_hz})
.include "$ROOT/benches/rails.cir"

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

* die above_trip_c above the rising trip, or below it where negative
.param above_trip_c=5
.csparam above_trip = {above_trip_c}

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag high above the trip and low below it
.ic v(flag)={above_trip_c > 0 ? low_v : 0} v(xdut.xschmitt.tripn)={above_trip_c > 0 ? 0 : low_v}
+ v(xdut.xschmitt.trip)={above_trip_c > 0 ? low_v : 0} v(xdut.xschmitt.cmp)={above_trip_c > 0 ? 0 : low_v}

.control
save flag vdd xdut.vb

* find the rising trip at the low level and set the die from it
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
let die = trip_rise + above_trip
echo "trip_rise_c = $&trip_rise"
echo "die_c = $&die"
set temp = $&die

* three periods, and at least 1 ms
let stop_time = 100u + 3 * period_s
if stop_time lt 1.1m
  let stop_time = 1.1m
end
set stop_time = "$&stop_time"

* Gear integration with the largest step at 1 us, as the supply benches.
* trtol=1 holds the truncation error seven times tighter than the default.
option method=gear trtol=1
tran 100n $stop_time 0 1u
let last = length(time) - 1
if time[last] lt $stop_time - 0.1u
  echo "ERROR: the transient stopped early"
  quit 1
end

* the bias must hold its operating point up to the first edge
meas tran vb_start find v(xdut.vb) at=0
meas tran vb_before find v(xdut.vb) at=99u
if abs(vb_before - vb_start) gt 2m
  echo "ERROR: the bias node vb has not settled before the ripple"
  quit 1
end

* the flag must keep its state from the first edge on
meas tran flag_before find v(flag) at=99u
let margin = v(flag) - 0.5 * v(vdd)
if above_trip gt 0
  if flag_before lt 0.9 * v(vdd)[0]
    echo "ERROR: the flag is not high before the ripple"
    quit 1
  end
  meas tran flag_margin min margin from=100u
  echo "flag_margin_v = $&flag_margin"
else
  if flag_before gt 0.3
    echo "ERROR: the flag is high before the ripple"
    quit 1
  end
  meas tran flag_max max v(flag) from=100u
  echo "flag_max_v = $&flag_max"
end
.endc
.end
