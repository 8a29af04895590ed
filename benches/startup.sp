Power-on blanking time

* ramp the supply through 100 ohm, switch it off for 1 ms and ramp it again
vramp src 0 dc {vdd} pwl(0 0 10u {vdd} 500u {vdd} 510u 0 1.51m 0 1.52m {vdd} 2.1m {vdd})
rsrc src vdd 100

* restart the timer 300 us after the second ramp, as a code change does, with
* a 10 ns low pulse on edge_n through the watcher's pull-up
vedge edge_drive 0 dc {vdd} pwl(0 0 10u {vdd} 500u {vdd} 510u 0 1.51m 0 1.52m {vdd} 1.82m {vdd}
+ 1.82001m 0 1.82002m 0 1.82003m {vdd})
redge edge_drive edge_n 10k

* load blank with the Schmitt trigger's resets, blank_n with the lift
* switches and pre and pre_n with the precharge switch
xdut blank blank_n pre pre_n edge_n okv lost vdd 0 startup
* bias held
rlost lost 0 100k
* supply level present, as in the top once the bias cell has seen vdd in range
vokv okv_drive 0 dc {vdd} pwl(0 0 10u {vdd} 500u {vdd} 510u 0 1.51m 0 1.52m {vdd} 2.1m {vdd})
rokv okv_drive okv 100k
cblank blank 0 10f
cblank_n blank_n 0 10f
cpre pre 0 10f
cpre_n pre_n 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
set failed = 0

* run both ramps at the corner temperature
echo "startup: two supply ramps"
tran 0.1u 2.1m
let blank_rel = v(blank) - 0.5 * v(vdd)
let pre_rel = v(pre) - 0.5 * v(vdd)
let tup = -1
let tb = -1
let tpre = -1
let t1v = -1
let tb2 = -1
meas tran tup when blank_rel=0 rise=1
meas tran t1v when v(vdd)=1.0 rise=1
if tup < 0
  echo "startup: blank never rose"
  set failed = 1
else
  meas tran tb when blank_rel=0 fall=1 from=$&tup
  meas tran tpre when pre_rel=0 fall=1 from=$&tup
end
if tb < 0
  echo "startup: blank never fell"
  set failed = 1
end
if tpre < 0
  echo "startup: pre never fell"
  set failed = 1
else
  if tpre < tb - 1u
    echo "startup: pre fell before blank"
    set failed = 1
  end
end
if tup > t1v
  echo "startup: blank late on the ramp"
  set failed = 1
end

* A second rising edge of blank before the power cycle would be chatter.
let tagain = -1
if tb > 0
  meas tran tagain when blank_rel=0 rise=1 from=$&tb to=490u
end
if tagain > 0
  echo "startup: blank rose again after the release"
  set failed = 1
end

* Check the levels from vdd = 1 V up to just before the release.
if $failed = 0
  let blank_droop = v(vdd) - v(blank)
  let pre_droop = v(vdd) - v(pre)
  let droop_max = -1
  let pre_max = -1
  let tend = tb - 2u
  meas tran droop_max max blank_droop from=$&t1v to=$&tend
  meas tran pre_max max pre_droop from=$&t1v to=$&tend
  if droop_max < -0.5
    echo "startup: blank level not measured"
    set failed = 1
  end
  if pre_max < -0.5
    echo "startup: pre level not measured"
    set failed = 1
  end
  set droop_max = "$&droop_max"
  set pre_max = "$&pre_max"
  set tb_us = "$&tb"
end

* time the second ramp
meas tran tb2 when blank_rel=0 fall=1 from=1.51m
if tb2 < 0
  echo "startup: no blanking after the power cycle"
  set failed = 1
end
set tb2 = "$&tb2"

* time the restart, which must blank without the precharge
let tr_up = -1
let tr_down = -1
meas tran tr_up when blank_rel=0 rise=1 from=1.8m
if tr_up < 0
  echo "startup: blank did not rise on the restart"
  set failed = 1
else
  meas tran tr_down when blank_rel=0 fall=1 from=$&tr_up
end
if tr_down < 0
  echo "startup: blank did not fall after the restart"
  set failed = 1
end
meas tran pre_restart max v(pre) from=1.8m
set tr_up = "$&tr_up"
set tr_down = "$&tr_down"
set pre_restart = "$&pre_restart"

* measure the settled supply current at 27 and 125 degC
echo "startup: settled supply current"
* A failed op leaves the transient plot current, so check for a single point.
set temp = 27
op
let idd27 = -i(vramp) * 1e9
if length(idd27) > 1
  echo "startup: operating point at 27 degC failed"
  set failed = 1
end
set idd27 = "$&idd27"
set temp = 125
op
let idd125 = -i(vramp) * 1e9
if length(idd125) > 1
  echo "startup: operating point at 125 degC failed"
  set failed = 1
end
set idd125 = "$&idd125"

* print figures only when every measure passed
if $failed = 0
  let value = $tb_us * 1e6
  echo "tb_us = $&value"
  let value = ($tb2 - 1.51m) * 1e6
  echo "tb_rearm_us = $&value"
  echo "blank_droop_max_v = $droop_max"
  echo "pre_droop_max_v = $pre_max"
  let value = ($tr_down - 1.82m) * 1e6
  echo "tb_restart_us = $&value"
  let value = ($tr_up - 1.82m) * 1e6
  echo "restart_delay_us = $&value"
  echo "pre_restart_max_v = $pre_restart"
  echo "idd_settled_27_na = $idd27"
  echo "idd_settled_125_na = $idd125"
else
  echo "startup: FAILED, no figures printed"
end
.endc
.end
