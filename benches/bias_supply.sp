Gunlek bias: settled vb against the supply

* precharge over, lift off, s held at the sense node's level
.param supply=3.0
vsup vdd 0 {supply}
vblank_n blank_n vdd 0
vpre pre 0 0
vpre_n pre_n vdd 0
vs s 0 1.75
xbias vb s blank_n pre pre_n okv lost vdd 0 bias

* a second bias with the precharge held on, for the precharge level
vpre_on pre_on vdd 0
vpre_n_on pre_n_on 0 0
vs_on s_on 0 1.75
xbias_on vb_on s_on blank_n pre_on pre_n_on okv_on lost_on vdd 0 bias

.control
set num_threads=1

* settle at 3.0 V, then at 3.6 V
op
let low = v(vb)
set low = $&low
alterparam supply = 3.6
reset
op
let value = $low
echo "vb_3v0_v = $&value"
let value = v(vb)
echo "vb_3v6_v = $&value"
let value = (v(vb) - $low) * 1000
echo "vb_change_mv = $&value"
let value = v(okv)
echo "okv_3v6_v = $&value"

* settled vb and precharge level against temperature at 3.3 V
alterparam supply = 3.3
reset
foreach degc 27 125 150 175
  set temp = $degc
  op
  let value = v(vb)
  echo "vb_{$degc}c_v = $&value"
  let value = v(vb_on)
  echo "vb_pre_{$degc}c_v = $&value"
end
.endc
.end
