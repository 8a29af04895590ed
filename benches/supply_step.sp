Gunlek supply step with the flag low

.include "$ROOT/cells/gunlek.spice"

* vdd settles at 3.0 V, then rises by step_v in 10 us through 100 ohm
vsupply vdd_source 0 pwl(0 3.0 100u 3.0 110u {3.0 + step_v})
rsupply vdd_source vdd 100
vcore core_source 0 {vdd_core}
rcore core_source vdd_core 100

* detector at the typical trimmed code
.param code=7
.include "$ROOT/benches/code_drive.cir"

.control
save flag xdut.out vdd
tran 1u 2m
meas tran flag_max max v(flag)
meas tran out_before find v(xdut.out) at=99u
meas tran out_max max v(xdut.out) from=100u
echo "flag_max_v = $&flag_max"
echo "out_before_v = $&out_before"
echo "out_max_v = $&out_max"
.endc
.end
