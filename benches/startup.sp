Power-on blanking time

* ramp the supply through 100 ohm, switch it off for 1 ms and ramp it again
vramp src 0 dc {vdd} pwl(0 0 10u {vdd} 500u {vdd} 510u 0 1.51m 0 1.52m {vdd} 2.1m {vdd})
rsrc src vdd 100

* load blank with two reset gates and pre_n with the precharge switch
xdut blank pre_n vdd 0 startup
cblank blank 0 10f
cpre pre_n 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
set failed = 0

* run both ramps at the corner temperature
echo "startup: two supply ramps"
tran 0.1u 2.1m
let blank_rel = v(blank) - 0.5 * v(vdd)
let pre_rel = v(pre_n) - 0.5 * v(vdd)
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
  meas tran tpre when pre_rel=0 rise=1 from=$&tup
end
if tb < 0
  echo "startup: blank never fell"
  set failed = 1
end
if tpre < 0
  echo "startup: pre_n never rose"
  set failed = 1
else
  if tpre < tb
    echo "startup: pre_n rose before blank fell"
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
  let droop_max = -1
  let pre_max = -1
  let tend = tb - 2u
  meas tran droop_max max blank_droop from=$&t1v to=$&tend
  meas tran pre_max max v(pre_n) from=$&t1v to=$&tend
  if droop_max < -0.5
    echo "startup: blank level not measured"
    set failed = 1
  end
  if pre_max < 0
    echo "startup: pre_n level not measured"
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
  echo "pre_n_max_v = $pre_max"
  echo "idd_settled_27_na = $idd27"
  echo "idd_settled_125_na = $idd125"
else
  echo "startup: FAILED, no figures printed"
end
.endc
.end
