* steady supplies through their source resistance

vsupply vdd_source 0 {vdd}
.include "$ROOT/benches/rails.cir"

