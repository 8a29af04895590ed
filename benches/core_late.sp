Gunlek power-up with vdd_core arriving 1 ms after vdd

.include "$ROOT/cells/gunlek.spice"

* vdd ramps in 10 us from the start, vdd_core in 10 us from 1 ms, each
* through 100 ohm and the host chip's rail decoupling. The DC values serve
* the temperature sweep.
vsupply vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_source vdd 100
crail vdd 0 100p
vcore core_source 0 dc {vdd_core} pwl(0 0 1m 0 1.01m {vdd_core})
rcore core_source vdd_core 100
crail_core vdd_core 0 10p

* detector, flag loaded as specified
xdut vdd vdd_core 0 code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst flag flag_core gunlek
cflag flag 0 1p

* The logic, on vdd_core, applies the stored code 7 from code_in with
* trim_en low. Its outputs are the inverted code through 10 kohm, and follow
* the core rail, so they are low until vdd_core arrives.
ecode4 drive4 0 vdd_core 0 1
ecode3 drive3 0 vdd_core 0 1
ecode2 drive2 0 vdd_core 0 0
ecode1 drive1 0 vdd_core 0 0
ecode0 drive0 0 vdd_core 0 0
rcode4 drive4 code_n4 10k
rcode3 drive3 code_n3 10k
rcode2 drive2 code_n2 10k
rcode1 drive1 code_n1 10k
rcode0 drive0 code_n0 10k
rtrial trial_rst 0 10k

.control
save flag vdd vdd_core

* find the rising trip of code 7 with both supplies present, and put the die
* 5 degC below it, between the falling and rising trips
dc temp 130 175 0.25
let last = length(v(flag)) - 1
if last lt 180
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
let die = trip_rise - 5
echo "trip_rise_c = $&trip_rise"
echo "die_c = $&die"
set temp = $&die

* power-up from zero, Gear integration with the largest step at 1 us.
* trtol=1 holds the truncation error seven times tighter than the default:
* with the default, the shifters' switch on the core ramp stopped the solver
* at fast.
option method=gear trtol=1
tran 100n 2.5m 0 1u uic
let last = length(time) - 1
if time[last] lt 2.4999m
  echo "ERROR: the transient stopped early"
  quit 1
end

* Without vdd_core the shifters apply code 31, whose trip lies below the die,
* so the flag rises. Once vdd_core brings code 7 it must fall and stay low.
meas tran flag_core_absent max v(flag) from=500u to=1m
meas tran flag_max max v(flag) from=1.02m
echo "flag_core_absent_v = $&flag_core_absent"
echo "flag_max_v = $&flag_max"
.endc
.end
