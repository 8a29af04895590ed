Gunlek trip points at codes 0 and 31

.include "$ROOT/cells/gunlek.spice"
.param code=0
.include "$ROOT/benches/supplies.cir"
.include "$ROOT/benches/code_drive.cir"

.control
set wr_singlescale
set wr_vecnames
save flag vdd_source

* sweep up at code 0, from 130 to 215 degC
dc temp 130 215 0.25
wrdata code0.dat v(flag)
let supply = v(vdd_source)[0]
echo "vdd_v = $&supply"

* sweep up at code 31, from 95 to 170 degC
alterparam code = 31
reset
dc temp 95 170 0.25
wrdata code31.dat v(flag)
.endc
.end
