Gunlek code change with the die between the stored code's trips

.include "$ROOT/cells/gunlek.spice"

* steady supplies through their source resistance
.include "$ROOT/benches/supplies.cir"

* detector, flag loaded as specified
xdut vdd vdd_core 0 code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst flag flag_core gunlek
cflag flag 0 1p

* The search leaves code 7 applied. At 100 us trim_en falls while code_in
* still holds code_from, and at 1.1 ms the tester writes code 7 to code_in.
* The logic's outputs are the inverted code, through 10 kohm with 20 ns edges.
* The DC values, code 7, serve the temperature sweep.
.param code_from=31
.param f4={floor(code_from/16)-2*floor(code_from/32)} f3={floor(code_from/8)-2*floor(code_from/16)}
.param f2={floor(code_from/4)-2*floor(code_from/8)} f1={floor(code_from/2)-2*floor(code_from/4)}
.param f0={code_from-2*floor(code_from/2)}
.param b4=0 b3=0 b2=1 b1=1 b0=1
vcode4 drive4 0 dc {vdd_core*(1-b4)} pwl(0 {vdd_core*(1-b4)} 100u {vdd_core*(1-b4)} 100.02u {vdd_core*(1-f4)}
+ 1.1m {vdd_core*(1-f4)} 1.10002m {vdd_core*(1-b4)})
vcode3 drive3 0 dc {vdd_core*(1-b3)} pwl(0 {vdd_core*(1-b3)} 100u {vdd_core*(1-b3)} 100.02u {vdd_core*(1-f3)}
+ 1.1m {vdd_core*(1-f3)} 1.10002m {vdd_core*(1-b3)})
vcode2 drive2 0 dc {vdd_core*(1-b2)} pwl(0 {vdd_core*(1-b2)} 100u {vdd_core*(1-b2)} 100.02u {vdd_core*(1-f2)}
+ 1.1m {vdd_core*(1-f2)} 1.10002m {vdd_core*(1-b2)})
vcode1 drive1 0 dc {vdd_core*(1-b1)} pwl(0 {vdd_core*(1-b1)} 100u {vdd_core*(1-b1)} 100.02u {vdd_core*(1-f1)}
+ 1.1m {vdd_core*(1-f1)} 1.10002m {vdd_core*(1-b1)})
vcode0 drive0 0 dc {vdd_core*(1-b0)} pwl(0 {vdd_core*(1-b0)} 100u {vdd_core*(1-b0)} 100.02u {vdd_core*(1-f0)}
+ 1.1m {vdd_core*(1-f0)} 1.10002m {vdd_core*(1-b0)})
rcode4 drive4 code_n4 10k
rcode3 drive3 code_n3 10k
rcode2 drive2 code_n2 10k
rcode1 drive1 code_n1 10k
rcode0 drive0 code_n0 10k
rtrial trial_rst 0 10k

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag low, as the search leaves it
.ic v(flag)=0 v(xdut.xschmitt.tripn)={vdd} v(xdut.xschmitt.trip)=0 v(xdut.xschmitt.cmp)={vdd}

.control
save flag vdd xdut.vb

* find the rising trip of code 7 and put the die 5 degC below it, between
* the falling and rising trips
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

* Gear integration with the largest step at 1 us, as the supply benches.
* trtol=1 holds the truncation error seven times tighter than the default:
* with the default, a restart of the blanking stopped the solver at fast.
option method=gear trtol=1
tran 100n 2.6m 0 1u
let last = length(time) - 1
if time[last] lt 2.5999m
  echo "ERROR: the transient stopped early"
  quit 1
end

* the bias must hold its operating point up to the first change
meas tran vb_start find v(xdut.vb) at=0
meas tran vb_before find v(xdut.vb) at=99u
if abs(vb_before - vb_start) gt 2m
  echo "ERROR: the bias node vb has not settled before the code change"
  quit 1
end
meas tran flag_start find v(flag) at=99u
if flag_start gt 0.3
  echo "ERROR: the flag is high before the code change"
  quit 1
end

* flag while code_from is applied, then after code 7 returns
meas tran flag_from max v(flag) from=200u to=1.1m
meas tran flag_max max v(flag) from=1.105m
echo "flag_from_max_v = $&flag_from"
echo "flag_max_v = $&flag_max"
.endc
.end
