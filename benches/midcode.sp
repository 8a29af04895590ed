Gunlek trip point at code 16

.include "$ROOT/cells/gunlek.spice"
.param code=16
.include "$ROOT/benches/supplies.cir"
.include "$ROOT/benches/code_drive.cir"

.control
set wr_singlescale
set wr_vecnames
save flag vdd_source

* sweep up from the low state
dc temp 115 200 0.25
wrdata up.dat v(flag)
let supply = v(vdd_source)[0]
echo "vdd_v = $&supply"
.endc
.end
