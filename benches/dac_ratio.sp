Gunlek leak_dac: current of the 16-unit group against the fixed base

* The supply is held at the bias of s and d, not at the corner's vdd. The
* switches' PMOS sit in wells on vdd, and at 3.3 V each of the five on s feeds
* leakage into it at 150 degC, which would read as less than two units.
.param code=0 hold=1.75

* code drive from vdd through 10 kohm, as a shifter output would
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vsup vdd 0 {hold}
vs4 s4 0 {hold*b4}
vs3 s3 0 {hold*b3}
vs2 s2 0 {hold*b2}
vs1 s1 0 {hold*b1}
vs0 s0 0 {hold*b0}
vb4 sb4 0 {hold*(1-b4)}
vb3 sb3 0 {hold*(1-b3)}
vb2 sb2 0 {hold*(1-b2)}
vb1 sb1 0 {hold*(1-b1)}
vb0 sb0 0 {hold*(1-b0)}
rs4 s4 sel4 10k
rs3 s3 sel3 10k
rs2 s2 sel2 10k
rs1 s1 sel1 10k
rs0 s0 sel0 10k
rb4 sb4 selb4 10k
rb3 sb3 selb3 10k
rb2 sb2 selb2 10k
rb1 sb1 selb1 10k
rb0 sb0 selb0 10k

* s and d held at the mirror's bias through ammeters
vhold bias 0 {hold}
vis bias s 0
vid bias d 0
xdac s d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd 0 leak_dac

.control
* base alone on s at code 0, then the base and group 4 at code 16
op
let base = vis#branch
set base = $&base
alterparam code = 16
reset
op
let group = vis#branch - $base
let value = $base * 1e12
echo "base_current_pa = $&value"
let value = group * 1e12
echo "group16_current_pa = $&value"
let value = group / $base
echo "group16_ratio = $&value"
.endc
.end
