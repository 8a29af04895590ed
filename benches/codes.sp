Gunlek trip points at codes 0 and 31

.include "$ROOT/cells/gunlek.spice"
.param code=0
.include "$ROOT/benches/supplies.cir"
.include "$ROOT/benches/code_drive.cir"

.control
set wr_singlescale
set wr_vecnames
save flag vdd_source

* sweep up at code 0, from 115 to 210 degC
dc temp 115 210 0.25
wrdata code0.dat v(flag)
let supply = v(vdd_source)[0]
echo "vdd_v = $&supply"

* sweep up at code 31
alterparam code = 31
reset
dc temp 115 210 0.25
wrdata code31.dat v(flag)
.endc
.end
