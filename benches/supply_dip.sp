Gunlek supply dip below the range with the die just below its trip

.include "$ROOT/cells/gunlek.spice"

* vdd settles at 3.3 V, falls to dip_v in 10 us, stays there for 1 ms and
* returns in 10 us, through 100 ohm. The DC value serves the temperature
* sweep.
.param dip_v=1.5
vsupply vdd_source 0 dc 3.3 pwl(0 3.3 100u 3.3 110u {dip_v} 1.11m {dip_v} 1.12m 3.3)
.include "$ROOT/benches/rails.cir"

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag low, as below its trip
.ic v(flag)=0 v(xdut.xschmitt.tripn)=3.3 v(xdut.xschmitt.trip)=0 v(xdut.xschmitt.cmp)=3.3

.control
save flag vdd xdut.vb xdut.blank

* find the rising trip at 3.3 V and put the die 3 degC below it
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
let die = trip_rise - 3
echo "trip_rise_c = $&trip_rise"
echo "die_c = $&die"
set temp = $&die

* Gear integration with the largest step at 1 us, as the supply benches.
* trtol=1 holds the truncation error seven times tighter than the default.
option method=gear trtol=1
tran 100n 3m 0 1u
let last = length(time) - 1
if time[last] lt 2.9999m
  echo "ERROR: the transient stopped early"
  quit 1
end

* the bias must hold its operating point up to the dip
meas tran vb_start find v(xdut.vb) at=0
meas tran vb_before find v(xdut.vb) at=99u
if abs(vb_before - vb_start) gt 2m
  echo "ERROR: the bias node vb has not settled before the dip"
  quit 1
end
meas tran flag_before find v(flag) at=99u
if flag_before gt 0.3
  echo "ERROR: the flag is high before the dip"
  quit 1
end

* highest flag from the return of vdd on, and the bias and blanking then
meas tran flag_max max v(flag) from=1.12m
meas tran vb_low min v(xdut.vb) from=100u to=1.12m
meas tran blank_after max v(xdut.blank) from=1.12m
echo "flag_max_v = $&flag_max"
echo "vb_low_v = $&vb_low"
echo "blank_after_v = $&blank_after"
.endc
.end
