Gunlek mirror: gain at the trip current

* input near the trip current, drawn from s as the leakage units draw it,
* and the dump side loaded at the code 8 share (23 units against 10)
vsup vdd 0 {vdd}
iin s 0 1.5n
idump d 0 3.45n

* precharge off, pre_n pulled to vdd through a driver's resistance
rpre vdd pre_n 10k

* out held near the trip voltage through an ammeter
vhold bias 0 1.2
vio out bias 0
xmir vdd s d out pre_n mirror

.control
op
echo "s_v = $&v(s)"
echo "d_v = $&v(d)"
let value = vio#branch * 1e9
echo "out_current_na = $&value"
let value = vio#branch / 1.5e-9
echo "gain = $&value"
.endc
.end
