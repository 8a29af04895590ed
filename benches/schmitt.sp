Schmitt trigger thresholds at 150 degC

* drive in through 5 Mohm into a small node capacitance
* The thresholds are read on src, because in takes a small kick from the
* input gate when the stage switches.
vsup vdd 0 {vdd}
vramp src 0 dc 0 pwl(0 0 5m 2 5.5m 2 10.5m 0)
rsrc src in 5meg
cin in 0 0.2p

* release the resets and load flag
vblank blank 0 0
vtrial trial 0 0
xdut in flag blank trial vdd 0 schmitt
cflag flag 0 1p

.control
set num_threads=1
option method=gear reltol=1e-4
set failed = 0

* ramp in up and down at the corner supply
echo "schmitt: ramp at the corner supply"
tran 1u 11m
let half = v(vdd)[0] / 2
set half = "$&half"
let rise = -1
let fall = -1
let rise2 = -1
let fall2 = -1
meas tran rise find v(src) when v(flag)=$half rise=1
meas tran fall find v(src) when v(flag)=$half fall=1
meas tran rise2 when v(flag)=$half rise=2
meas tran fall2 when v(flag)=$half fall=2
if rise < 0
  echo "schmitt: no rising edge of flag"
  set failed = 1
end
if fall < 0
  echo "schmitt: no falling edge of flag"
  set failed = 1
end
* Check for a second edge, which would mean chatter while in crawls through a threshold.
if rise2 > 0
  echo "schmitt: flag rose twice"
  set failed = 1
end
if fall2 > 0
  echo "schmitt: flag fell twice"
  set failed = 1
end
set vth_rise = "$&rise"
set vth_fall = "$&fall"

* sweep in slowly at 3.0 V
echo "schmitt: sweep at 3.0 V"
alter vsup dc=3.0
dc vramp 0.3 1.8 0.1m
let rise = -1
meas dc rise when v(flag)=1.5 rise=1
if rise < 0
  echo "schmitt: no rising edge at 3.0 V"
  set failed = 1
end
set vth_3v0 = "$&rise"

* sweep in slowly at 3.6 V
echo "schmitt: sweep at 3.6 V"
alter vsup dc=3.6
dc vramp 0.3 1.8 0.1m
let rise = -1
meas dc rise when v(flag)=1.8 rise=1
if rise < 0
  echo "schmitt: no rising edge at 3.6 V"
  set failed = 1
end
set vth_3v6 = "$&rise"

* print figures only when every measure passed
if $failed = 0
  echo "vth_rise_v = $vth_rise"
  echo "vth_fall_v = $vth_fall"
  let ratio = $vth_rise / $vth_fall
  echo "vth_ratio = $&ratio"
  echo "vth_rise_3v0_v = $vth_3v0"
  echo "vth_rise_3v6_v = $vth_3v6"
  let pct = 200 * ($vth_3v6 - $vth_3v0) / ($vth_3v6 + $vth_3v0)
  echo "vth_rise_supply_pct = $&pct"
else
  echo "schmitt: FAILED, no figures printed"
end
.endc
.end
