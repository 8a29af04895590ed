Gunlek power-up with the core pins driven

.include "$ROOT/cells/gunlek.spice"

* vdd ramps from 0 V over the ramp time through 100 ohm. The DC value serves
* the temperature sweep.
.param ramp=10u
.csparam ramp_end = {ramp}
vsupply vdd_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include "$ROOT/benches/rails.cir"

* detector at code, as the logic drives it with trim_en low
.param code=16
.include "$ROOT/benches/code_drive.cir"

* die temperature, the row's own unless above_trip_c is set
.param above_trip_c=0
.csparam above_trip = {above_trip_c}

* time run after the ramp
.param window=400u
.csparam window_time = {window}

.control
save flag vdd

* find the rising trip at the code and run the die above it, or below it
* where negative. The sweep starts at 95 degC, because code 31 trips near
* 128 degC at the slow corner.
if above_trip ne 0
  dc temp 95 210 0.25
  let last = length(v(flag)) - 1
  if last lt 460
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

* ramp, then the window
let stop_time = ramp_end + window_time
set stop_time = "$&stop_time"
* trtol=1 holds the truncation error seven times tighter than the default.
* With the default, the end of the blanking stopped the solver at 125 degC.
* Gear integration damps the trapezoidal rule's ringing at the flip of the
* Schmitt trigger, which stopped the solver after a 1 us ramp at 175 degC.
option method=gear trtol=1
tran 100n $stop_time uic
let last = length(time) - 1
if time[last] lt $stop_time - 0.1u
  echo "ERROR: the transient stopped early"
  quit 1
end

* highest flag voltage, and the first rise through half the supply
meas tran flag_max max v(flag)
echo "flag_max_v = $&flag_max"
let half = 0.5 * v(vdd)[last]
let flag_rise = -1
meas tran flag_rise when v(flag)=$&half rise=1
if flag_rise gt 0
  let rise_us = flag_rise * 1e6
  echo "flag_rise_us = $&rise_us"
end

* time from the ramp's end to a high flag, zero if the flag is high as the
* ramp ends and stays so
meas tran flag_min_after min v(flag) from=$&ramp_end to=$stop_time
if flag_min_after gt half
  echo "flag_rise_after_ramp_us = 0"
else
  let flag_rise_late = -1
  meas tran flag_rise_late when v(flag)=$&half rise=last
  if flag_rise_late gt 0
    if v(flag)[last] gt half
      let after_us = (flag_rise_late - ramp_end) * 1e6
      echo "flag_rise_after_ramp_us = $&after_us"
    end
  end
end
.endc
.end
