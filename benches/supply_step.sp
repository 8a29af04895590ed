Gunlek supply step with the flag low

.include "$ROOT/cells/gunlek.spice"

* vdd settles at 3.0 V, then rises by step_v in 10 us through 100 ohm
vsupply vdd_source 0 pwl(0 3.0 100u 3.0 110u {3.0 + step_v})
.include "$ROOT/benches/rails.cir"

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

* start-up block settled
.include "$ROOT/benches/settled.cir"

* start with the flag low, as power-up blanking leaves it
* At 140 degC the Schmitt input sits between the two thresholds, and the
* operating point can otherwise settle with the flag high.
.ic v(flag)=0 v(xdut.xschmitt.tripn)=3.0 v(xdut.xschmitt.trip)=0 v(xdut.xschmitt.cmp)=3.0

.control
save flag xdut.out vdd xdut.vb
* The largest step stays at the 50 ns with which the row was first met.
tran 50n 2m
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
meas tran flag_max max v(flag)
meas tran out_before find v(xdut.out) at=99u
meas tran out_max max v(xdut.out) from=100u
echo "flag_max_v = $&flag_max"
echo "out_before_v = $&out_before"
echo "out_max_v = $&out_max"
.endc
.end
