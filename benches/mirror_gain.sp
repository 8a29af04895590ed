Gunlek mirror: gain at the trip current

* input near the trip current, drawn from s as the leakage units draw it,
* and the dump side loaded at the code 8 share (23 units against 10)
vsup vdd 0 {vdd}
iin s 0 1n
idump d 0 2.3n

* cascode gates at the settled bias of 150 degC
vbias vb 0 2.3

* out held near the trip voltage through an ammeter
vhold bias 0 1.2
vio out bias 0
xmir vdd 0 s d out vb mirror

.control
op
echo "s_v = $&v(s)"
echo "d_v = $&v(d)"
let value = vio#branch * 1e9
echo "out_current_na = $&value"
let value = vio#branch / 1e-9
echo "gain = $&value"
.endc
.end
